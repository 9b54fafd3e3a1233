"""Common frame of the post scripts: read the bench's record from the run folder and print its figures."""

import os
import sys

from . import waves


def report(found):
    for name, value in found.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")


def main(bench, figures, records=None):
    """Print figures(record, ..., vdd) from $SIGNOFF_DIR/NAME.dat for each name in records (BENCH alone by default),
    or exit non-zero with the reason."""
    try:
        folder, vdd = os.environ["SIGNOFF_DIR"], float(os.environ["SIGNOFF_VDD"])
        loaded = [waves.load(os.path.join(folder, f"{name}.dat")) for name in records or (bench,)]
        report(figures(*loaded, vdd))
    except (waves.WaveError, KeyError, ValueError) as error:
        sys.exit(f"{bench}: {error}")

#!/usr/bin/env python3
"""Collect the per-sample figures of a sampled signoff sim run and write them as CSV."""

import argparse
import csv
import re
import sys
from pathlib import Path

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(-?[0-9.]+(?:e[-+]?\d+)?)\s*$", re.I)


def samples(folder, bench):
    """{sample number: {figure: value}} from each sample's run.log and post.log."""
    found = {}
    for path in sorted((folder / "spec" / bench).glob("*_sample_*")):
        number = int(path.name.rsplit("_", 1)[1])
        values = {}
        for log in ("run.log", "post.log", "command.log"):
            if (path / log).is_file():
                for line in (path / log).read_text(errors="replace").splitlines():
                    match = FIGURE.match(line)
                    if match:
                        values[match[1].lower()] = float(match[2])
        found[number] = values
    if not found:
        raise SystemExit(f"no samples of {bench} under {folder}")
    return found


def write_csv(path, rows, names):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["sample", *names])
        for number in sorted(rows):
            missing = [name for name in names if name not in rows[number]]
            if missing:
                raise SystemExit(f"sample {number} has no {', '.join(missing)}")
            writer.writerow([number, *(f"{rows[number][name]:.4f}" for name in names)])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=Path, help="the --out folder of signoff sim")
    parser.add_argument("--record", type=Path, required=True, help="folder for the CSV files")
    args = parser.parse_args(argv)
    args.record.mkdir(parents=True, exist_ok=True)
    reference = samples(args.folder, "reference")
    offset = samples(args.folder, "offset")
    write_csv(args.record / "reference.csv", reference, ["trimmed_error_mv", "untrimmed_error_mv", "trimmed_signed_mv"])
    write_csv(args.record / "offset.csv", offset, ["latch_offset_mv"])
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""Collect the per-sample figures of a sampled signoff sim run, write them as CSV and plot their histograms."""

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


def plot(path, columns):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(1, len(columns), figsize=(3.2 * len(columns), 2.6), dpi=100)
    for axis, (label, values, limit) in zip(axes, columns):
        axis.hist(values, bins=20, color="0.4")
        if limit is not None:
            axis.axvline(limit, color="k", linestyle="--", linewidth=1)
        axis.set_xlabel(label)
        axis.set_ylabel("samples")
    figure.tight_layout()
    figure.savefig(path)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=Path, help="the --out folder of signoff sim")
    parser.add_argument("--record", type=Path, required=True, help="folder for the CSV files")
    parser.add_argument("--plot", type=Path, required=True)
    args = parser.parse_args(argv)
    args.record.mkdir(parents=True, exist_ok=True)
    reference = samples(args.folder, "reference")
    offset = samples(args.folder, "offset")
    write_csv(args.record / "reference.csv", reference, ["trimmed_error_mv", "untrimmed_error_mv", "trimmed_signed_mv"])
    write_csv(args.record / "offset.csv", offset, ["latch_offset_mv"])
    plot(args.plot, [("reference error after trim (mV)", [row["trimmed_error_mv"] for row in reference.values()], 15),
                     ("reference error at code 8 (mV)", [row["untrimmed_error_mv"] for row in reference.values()], None),
                     ("latch offset (mV)", [row["latch_offset_mv"] for row in offset.values()], None)])
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""Per-sample records of the start-up search from a signoff sim run of the reference or trim bench.

Reads each run folder's post.log figures and calibration_reads.csv and writes one CSV line a run,
with the searched code, the judged and later reads, and the voters' centre and spread at the
calibration level fitted on the row-0 reads.
"""

import argparse
import csv
import math
import re
import sys
from pathlib import Path

import numpy as np

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(-?[0-9.]+(?:e[-+]?\d+)?)\s*$", re.I)
RUN = re.compile(r"^(?P<corner>[a-z0-9_]+?)(?:_sample_(?P<sample>\d+))?$")


class RecordError(Exception):
    pass


def figures(folder):
    path = folder / "post.log"
    if not path.is_file():
        raise RecordError(f"{path}: no such file")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if match:
            found[match[1].lower()] = float(match[2])
    if not found:
        raise RecordError(f"{path}: no figures")
    return found


def calibration_reads(folder):
    """[(read, row, code, bit, input_mv, line_mv, vote)] from the run's calibration_reads.csv."""
    path = folder / "calibration_reads.csv"
    if not path.is_file():
        raise RecordError(f"{path}: no such file")
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise RecordError(f"{path}: no reads")
    try:
        return [(int(row["read"]), int(row["row"]), int(row["code"]), int(row["bit"]), float(row["input_mv"]),
                 float(row["line_mv"]), int(row["vote"])) for row in rows]
    except (KeyError, ValueError, TypeError) as error:
        raise RecordError(f"{path}: {error}") from None


def offset_bounds(reads_found, row=0):
    """{bit: (lower, upper)} of each amplifier's threshold from the reads of one row.

    An amplifier votes when its input exceeds its threshold, so its threshold lies above every input
    at which it did not vote and below every input at which it did. A bound never reached is infinite.
    """
    bounds = {}
    for _, read_row, _, bit, value, _, vote in reads_found:
        if read_row != row:
            continue
        lower, upper = bounds.get(bit, (-math.inf, math.inf))
        bounds[bit] = (lower, min(upper, value)) if vote else (max(lower, value), upper)
    if not bounds:
        raise RecordError(f"no reads of row {row}")
    return bounds


def normal_cdf(values):
    return 0.5 * (1 + np.vectorize(math.erf)(values / math.sqrt(2)))


def fit_voters(bounds, centres=np.arange(-40, 40.01, 0.1), spreads=np.arange(1.0, 40.01, 0.25)):
    """Centre and spread (mV) of a normal that best explains the thresholds' bounds, by maximum likelihood.

    Bounds that cross (a vote against a later read's order) are taken as an interval the other way round.
    Returns (centre, spread, crossed bounds).
    """
    lower = np.array([min(pair) for pair in bounds.values()])
    upper = np.array([max(pair) for pair in bounds.values()])
    crossed = sum(1 for pair in bounds.values() if pair[0] > pair[1])
    best = (-math.inf, None, None)
    for spread in spreads:
        top = normal_cdf((upper[None, :] - centres[:, None]) / spread) if np.isfinite(upper).any() else None
        high = np.where(np.isfinite(upper)[None, :], top, 1.0) if top is not None else np.ones((centres.size, lower.size))
        low = np.where(np.isfinite(lower)[None, :],
                       normal_cdf((np.where(np.isfinite(lower), lower, 0)[None, :] - centres[:, None]) / spread), 0.0)
        likelihood = np.sum(np.log(np.clip(high - low, 1e-300, None)), axis=1)
        index = int(np.argmax(likelihood))
        if likelihood[index] > best[0]:
            best = (likelihood[index], float(centres[index]), float(spread))
    return best[1], best[2], crossed


def estimated_best(untrimmed_mv, step_mv, codes=16):
    """The code whose normal read would lie closest to the midpoint, from the reset code's error and a uniform step."""
    errors = [abs(untrimmed_mv + (code - 8) * step_mv) for code in range(codes)]
    return errors.index(min(errors))


def run_record(folder, step_mv=None):
    """One CSV line of a run folder.

    A bench without a sweep (the reference bench) gets its best code estimated from its reset-code
    read when step_mv is given.
    """
    match = RUN.match(folder.name)
    if not match:
        raise RecordError(f"{folder}: not a corner or sample folder")
    found = figures(folder)
    reads_found = calibration_reads(folder)
    centre, spread, crossed = fit_voters(offset_bounds(reads_found))
    row1 = [line for _, row, _, _, _, line, _ in reads_found if row == 1]
    line = {"corner": match["corner"], "sample": int(match["sample"] or 0),
            "searched_code": int(found["searched_code"]), "voters_centre_mv": centre, "voters_spread_mv": spread,
            "crossed_bounds": crossed, "row1_line_mean_mv": float(np.mean(row1)),
            "row1_line_sigma_mv": float(np.std(row1, ddof=1))}
    for name in ("trimmed_signed_mv", "later_signed_mv", "untrimmed_signed_mv", "searched_error_mv",
                 "held_error_mv", "best_error_mv"):
        if name in found:
            line[name] = found[name]
    if "best_code" in found:
        line["best_code"] = int(found["best_code"])
    elif step_mv is not None and "untrimmed_signed_mv" in found:
        line["best_code"] = estimated_best(found["untrimmed_signed_mv"], step_mv)
    for name, value in found.items():
        if re.fullmatch(r"cal\d+_(code|votes)", name):
            line[name] = int(value)
        elif re.fullmatch(r"cal\d+_(error_mv|input_mean_mv|line_mean_mv|d_mv)", name):
            line[name] = value
    return line


def records(folder, bench, step_mv=None):
    runs = sorted((path for path in (Path(folder) / "spec" / bench).glob("*") if path.is_dir()),
                  key=lambda path: (RUN.match(path.name)["corner"], int(RUN.match(path.name)["sample"] or 0)))
    if not runs:
        raise RecordError(f"no runs of {bench} under {folder}")
    return [run_record(path, step_mv) for path in runs]


def write_csv(path, lines, note=None):
    names = []
    for line in lines:
        names += [name for name in line if name not in names]
    with open(path, "w", newline="") as handle:
        if note:
            handle.write(f"# {note}\n")
        writer = csv.writer(handle)
        writer.writerow(names)
        for line in lines:
            writer.writerow([f"{line[name]:.4f}" if isinstance(line.get(name), float) else line.get(name, "")
                             for name in names])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=Path, help="the --out folder of signoff sim")
    parser.add_argument("--bench", default="reference")
    parser.add_argument("--output", type=Path, required=True)
    parser.add_argument("--step-mv", type=float, help="trim step for estimating the best code of a bench without a sweep")
    parser.add_argument("--note", help="first line of the CSV, saying which run it was written from")
    parser.add_argument("--samples-only", action="store_true", help="leave out the runs on nominal devices")
    args = parser.parse_args(argv)
    try:
        lines = records(args.folder, args.bench, args.step_mv)
    except RecordError as error:
        sys.exit(f"search_records: {error}")
    if args.samples_only:
        lines = [line for line in lines if line["sample"]]
        if not lines:
            sys.exit("search_records: no mismatch samples")
    args.output.parent.mkdir(parents=True, exist_ok=True)
    write_csv(args.output, lines, args.note)
    for line in lines:
        print(f"{line['corner']} {line['sample']}: code {line['searched_code']}, voters {line['voters_centre_mv']:+.1f} mV"
              f" centre, {line['voters_spread_mv']:.2f} mV spread")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Monte Carlo of the start-up search: the control logic and candidate detectors against the behavioural core.

`run` draws the samples from the terms of records/search_terms.toml, runs model/clire_search_tb.sv in
Icarus once for each corner, and writes the record (doc/search_model.rst and its CSV). `infer` derives a
CSV of transistor samples from the mismatch record, whose searched codes are not printed.
"""

import argparse
import csv
import math
import re
import resource
import statistics
import subprocess
import sys
import time
import tomllib
from collections import Counter
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["rtl/clire_ctrl.sv", "model/clire_core.sv", "model/clire_model.sv", "model/clire_search_tb.sv"]
CORNERS = ("tt", "ss_cold", "ff_hot", "sf_cold", "fs_hot")
TERMS = {
    "step_mv": "trim step",
    "half_step_mv": "REF drop of the half-step capacitor alone",
    "d_mv": "d = e_norm - e_cal at code 8",
    "d_slope_mv": "change of d for each code above 8",
    "offset_shift_mv": "amplifiers' systematic offset at the calibration level",
    "offset_sigma_mv": "each amplifier's own offset spread at the calibration level",
    "line_shift_mv": "stored-1 data line minus the halves' midpoint at the share, nominal",
    "line_sigma_mv": "the same, spread of each data line",
    "line_shared_sigma_mv": "the same, spread shared by the row's 16 lines",
    "first_cal_mv": "first calibration read after the writes against a later one",
    "judged_mean_mv": "judged read (first normal read after a write) against a later read, mean",
    "judged_sigma_mv": "the same, spread over samples",
    "untrimmed_mean_mv": "reference error at code 8, mean over samples",
    "untrimmed_sigma_mv": "the same, spread over samples",
    "swap_shift_mv": "residual asymmetry of a swapped-input read, shared",
    "swap_sigma_mv": "the same, spread of each amplifier",
}
NON_NEGATIVE = ("offset_sigma_mv", "line_sigma_mv", "line_shared_sigma_mv", "judged_sigma_mv",
                "untrimmed_sigma_mv", "swap_sigma_mv")
COLUMNS = 16
CODES = 16
LIMIT_MV = 15.0
SETTLE_LIMIT = 64
GROUP = 30
SEED = 20
JOBS = 2
PRESENT = "present"
COPY = "present_copy"

# Round cell values near tt. Rows 0 and 1 sit at one level with their replicas,
# so they do not enter a decision, and leakage is left out because a node moves
# well under 0.1 mV in a search.
CELL_PARAMETERS = {
    "vdd": 1.8, "c_node": 5.6e-15, "c_bitline": 30e-15, "v_written1": 1.15, "v_written0": -0.05,
    "i_leak1_wbl0": 0, "i_leak1_wbl1": 0, "i_leak0_wbl0": 0, "i_leak0_wbl1": 0,
    "v_leak1_wbl0": 1.3, "v_leak1_wbl1": 700, "v_leak0_wbl0": 0.032, "v_leak0_wbl1": 0.031,
    "i_read_a": 2.5e-5, "i_read_b": 1.6, "i_read_vt": 0.5, "t_develop": 1.0e-9, "latch_delay": 12e-9,
    "ref_error": 0, "offset_sigma": 0, "offset_seed": 1,
}

LENGTH = re.compile(r"^length (\w+) (\d+)$")
RESULT = re.compile(r"^result (\d+) (\w+) (\d+) (\S+) (\S+)$")
SUMMARY = re.compile(r"^summary samples (\d+) detectors (\d+)$")


class SearchModelError(Exception):
    pass


# terms file
def read_terms(path):
    """{corner: {term: value in mV}} and {corner: {term: (estimate, source)}} from the terms file."""
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SearchModelError(f"cannot read {path}: {error}") from error
    values, notes = {}, {}
    for corner in CORNERS:
        table = data.get(corner)
        if not isinstance(table, dict):
            raise SearchModelError(f"{path} has no table for {corner}")
        unknown = sorted(set(table) - set(TERMS))
        if unknown:
            raise SearchModelError(f"{path} [{corner}] names unknown terms: {', '.join(unknown)}")
        values[corner], notes[corner] = {}, {}
        for name in TERMS:
            entry = table.get(name)
            if not isinstance(entry, dict):
                raise SearchModelError(f"{path} [{corner}] lacks {name}")
            value, estimate, source = entry.get("value"), entry.get("estimate"), entry.get("source")
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise SearchModelError(f"{path} [{corner}] {name} has no numeric value: {value!r}")
            if not isinstance(estimate, bool):
                raise SearchModelError(f"{path} [{corner}] {name} does not say whether it is an estimate")
            if not isinstance(source, str) or not source.strip():
                raise SearchModelError(f"{path} [{corner}] {name} has no source")
            if name in NON_NEGATIVE and value < 0:
                raise SearchModelError(f"{path} [{corner}] {name} is negative")
            values[corner][name] = float(value)
            notes[corner][name] = (estimate, source.strip())
        if values[corner]["step_mv"] <= 0:
            raise SearchModelError(f"{path} [{corner}] step_mv must be positive")
    extra = sorted(set(data) - set(CORNERS))
    if extra:
        raise SearchModelError(f"{path} has tables for unknown corners: {', '.join(extra)}")
    return values, notes


# detectors
def detectors(terms, corner):
    """(name, procedure, d at code 8 in mV, slope of d in mV a code, conditioning) of every detector at a corner.

    A resized half step moves d by the change of the capacitor. Sized at tt, the capacitor's drop follows the
    step at the other corners."""
    own = terms[corner]
    step, d, slope, shift = own["step_mv"], own["d_mv"], own["d_slope_mv"], own["offset_shift_mv"]
    typical = terms["tt"]
    scale = step / typical["step_mv"]
    to_half = step / 2
    to_centre = step / 2 - shift
    at_tt_half = d + scale * (typical["step_mv"] / 2 - typical["d_mv"])
    at_tt_centre = d + scale * (typical["step_mv"] / 2 - typical["offset_shift_mv"] - typical["d_mv"])
    return [
        (PRESENT, "rtl", d, slope, 0),
        (COPY, "stored0", d, slope, 0),
        ("rows01", "rows01", d, slope, 0),
        ("condition", "stored0", d, slope, 1),
        ("halfstep_d", "rtl", to_half, slope, 0),
        ("halfstep_centre", "rtl", to_centre, slope, 0),
        ("halfstep_centre_tt", "rtl", at_tt_centre, slope, 0),
        ("halfstep_centre_condition", "stored0", to_centre, slope, 1),
        ("swap", "swap", d, slope, 0),
        ("swap_d", "swap", to_half, slope, 0),
        ("swap_d_tt", "swap", at_tt_half, slope, 0),
        ("swap_d_condition", "swap", to_half, slope, 1),
    ]


DESCRIPTIONS = {
    PRESENT: "control logic as built: row 0 alone, more than 8 of 16 clears the bit, a tie keeps it",
    COPY: "behavioural copy of the present detector, which must agree with it in every sample",
    "rows01": "the former detector: 32 votes of a read of row 0 and one of row 1, a tie keeps the bit",
    "condition": "present detector after a read that decides nothing",
    "halfstep_d": "control logic, half step resized so that d is half a step",
    "halfstep_centre": "control logic, half step resized so that d plus the systematic offset is half a step",
    "halfstep_centre_tt": "as halfstep_centre with the capacitor sized at tt",
    "halfstep_centre_condition": "halfstep_centre after a read that decides nothing",
    "swap": "row 0 and row 0 with every amplifier's inputs swapped, more than 16 of 32 clears the bit",
    "swap_d": "swap, half step resized so that d is half a step",
    "swap_d_tt": "as swap_d with the capacitor sized at tt",
    "swap_d_condition": "swap_d after a read that decides nothing",
}


# samples
def normals(samples, seed=SEED):
    """Standard normal draws of every sample, shared by every corner and detector."""
    generator = numpy.random.default_rng(seed)
    return {
        "untrimmed": generator.standard_normal(samples),
        "judged": generator.standard_normal(samples),
        "offset": generator.standard_normal((samples, COLUMNS)),
        "line": generator.standard_normal((samples, COLUMNS)),
        "line_shared": generator.standard_normal(samples),
        "swap": generator.standard_normal((samples, COLUMNS)),
    }


def corner_samples(own, draws):
    """Per-sample terms at one corner in mV: untrimmed error, judged-read term, and 16 offsets, line and
    swap errors."""
    count = len(draws["untrimmed"])
    rows = []
    for index in range(count):
        rows.append({
            "untrimmed": own["untrimmed_mean_mv"] + own["untrimmed_sigma_mv"] * draws["untrimmed"][index],
            "judged": own["judged_mean_mv"] + own["judged_sigma_mv"] * draws["judged"][index],
            "offset": own["offset_sigma_mv"] * draws["offset"][index],
            "line": (own["line_shift_mv"] + own["line_shared_sigma_mv"] * draws["line_shared"][index]
                     + own["line_sigma_mv"] * draws["line"][index]),
            "swap": own["swap_shift_mv"] + own["swap_sigma_mv"] * draws["swap"][index],
        })
    return rows


def best_code(untrimmed_mv, step_mv):
    """The code whose normal read lies closest to the midpoint, the lower one on a tie."""
    errors = [abs((code - 8) * step_mv + untrimmed_mv) for code in range(CODES)]
    return errors.index(min(errors))


# Icarus files
def volts(value_mv):
    return f"{value_mv * 1e-3:.9e}"


def format_plan(detector_list, rows):
    lines = [f"detectors {len(detector_list)}"]
    for name, procedure, drop, slope, conditioning in detector_list:
        lines.append(f"detector {name} {procedure} {volts(drop)} {volts(slope)} {conditioning}")
    lines.append(f"samples {len(rows)}")
    for index, row in enumerate(rows, 1):
        fields = [volts(row["untrimmed"]), volts(row["judged"])]
        for key in ("offset", "line", "swap"):
            fields += [volts(value) for value in row[key]]
        lines.append(f"sample {index} {' '.join(fields)}")
    return "\n".join(lines) + "\n"


def format_parameters(own, corner):
    values = dict(CELL_PARAMETERS)
    values.update({
        "trim_step": own["step_mv"] * 1e-3,
        "cal_drop": own["d_mv"] * 1e-3,
        "cal_drop_slope": own["d_slope_mv"] * 1e-3,
        "offset_shift": own["offset_shift_mv"] * 1e-3,
        "first_cal_error": own["first_cal_mv"] * 1e-3,
    })
    lines = [f"# clire model parameters for the search's Monte Carlo at {corner}, written by clire_meas.search_model"]
    lines += [f"{name} {value:.9g}" for name, value in values.items()]
    return "\n".join(lines) + "\n"


def parse_output(lines, detector_list, count):
    """{detector: [(code, judged mV, later mV)] in sample order} and {detector: cycles}; any other line fails."""
    names = [entry[0] for entry in detector_list]
    results = {name: [] for name in names}
    lengths = {}
    summary = None
    expected = iter([(sample, name) for sample in range(1, count + 1) for name in names])
    for line in lines:
        if summary is not None:
            raise SearchModelError(f"line after the summary: {line!r}")
        if found := LENGTH.match(line):
            if found[1] not in results or found[1] in lengths:
                raise SearchModelError(f"unexpected length line: {line!r}")
            lengths[found[1]] = int(found[2])
        elif found := RESULT.match(line):
            sample, name = int(found[1]), found[2]
            if (sample, name) != next(expected, None):
                raise SearchModelError(f"result out of order: {line!r}")
            try:
                judged, later = float(found[4]) * 1e3, float(found[5]) * 1e3
            except ValueError as error:
                raise SearchModelError(f"garbled result: {line!r}") from error
            code = int(found[3])
            if code >= CODES:
                raise SearchModelError(f"code out of range: {line!r}")
            results[name].append((code, judged, later))
        elif found := SUMMARY.match(line):
            summary = int(found[1]), int(found[2])
        else:
            raise SearchModelError(f"unparsed line: {line!r}")
    if summary != (count, len(names)):
        raise SearchModelError(f"summary {summary} where {count} samples of {len(names)} detectors were planned")
    short = [name for name in names if len(results[name]) != count or name not in lengths]
    if short:
        raise SearchModelError(f"results or length missing for {', '.join(short)}")
    return results, lengths


# statistics
def distance_counts(distances):
    return dict(sorted(Counter(distances).items()))


def percentile(values, fraction):
    """Linear interpolation between the order statistics."""
    ordered = sorted(values)
    if not ordered:
        raise SearchModelError("percentile of no values")
    place = fraction * (len(ordered) - 1)
    low = math.floor(place)
    high = min(low + 1, len(ordered) - 1)
    return ordered[low] + (ordered[high] - ordered[low]) * (place - low)


def group_worsts(errors, size=GROUP):
    """Largest magnitude of each consecutive group of `size`; a last, shorter group is left out."""
    groups = len(errors) // size
    if groups == 0:
        raise SearchModelError(f"fewer than {size} samples")
    return [max(abs(value) for value in errors[index * size:(index + 1) * size]) for index in range(groups)]


def error_statistics(errors, limit=LIMIT_MV, size=GROUP):
    magnitudes = [abs(value) for value in errors]
    worsts = group_worsts(errors, size)
    return {
        "p50": percentile(magnitudes, 0.50), "p90": percentile(magnitudes, 0.90),
        "p99": percentile(magnitudes, 0.99), "max": max(magnitudes),
        "above": sum(value > limit for value in magnitudes),
        "groups": len(worsts), "group_median": statistics.median(worsts), "group_worst": max(worsts),
        "groups_failing": sum(value > limit for value in worsts) / len(worsts),
    }


def summarize(corner, own, rows, detector_list, results, lengths):
    """One summary a detector, after checking the copy against the control logic and the core's arithmetic."""
    step = own["step_mv"]
    best = [best_code(row["untrimmed"], step) for row in rows]
    copy = [entry[0] for entry in results[COPY]]
    present = [entry[0] for entry in results[PRESENT]]
    differing = [index + 1 for index, (a, b) in enumerate(zip(present, copy)) if a != b]
    if differing:
        raise SearchModelError(f"{corner}: the behavioural copy differs from the control logic in samples "
                               f"{differing[:10]}")
    summaries = []
    for name, procedure, drop, slope, conditioning in detector_list:
        if lengths[name] > SETTLE_LIMIT:
            raise SearchModelError(f"{corner} {name} takes {lengths[name]} cycles, more than {SETTLE_LIMIT}")
        codes, judged, later = zip(*results[name])
        for index, code in enumerate(codes):
            expected = (code - 8) * step + rows[index]["untrimmed"]
            if abs(later[index] - expected) > 1e-3 or abs(judged[index] - expected - rows[index]["judged"]) > 1e-3:
                raise SearchModelError(f"{corner} {name} sample {index + 1}: the core's read errs "
                                       f"{later[index]:.4f} mV where {expected:.4f} mV belongs")
        summaries.append({
            "corner": corner, "detector": name, "procedure": procedure, "d_mv": drop, "d_slope_mv": slope,
            "conditioning": conditioning, "cycles": lengths[name], "samples": len(codes),
            "distances": distance_counts([code - reference for code, reference in zip(codes, best)]),
            "codes": distance_counts(list(codes)),
            "best_codes": distance_counts(best),
            "normal": error_statistics(list(later)), "judged": error_statistics(list(judged)),
        })
    return summaries


# runs
def compile_image(image):
    paths = [ROOT / source for source in SOURCES]
    missing = [str(path) for path in paths if not path.is_file()]
    if missing:
        raise SearchModelError(f"missing source {', '.join(missing)}")
    done = subprocess.run(["iverilog", "-g2012", "-Wall", "-I", str(ROOT / "model"), "-s", "clire_search_tb",
                           "-o", str(image), *map(str, paths)], capture_output=True, text=True)
    if done.returncode or not Path(image).is_file():
        raise SearchModelError(f"iverilog failed:\n{done.stdout}{done.stderr}")


def run_corners(terms, samples, work, corners=CORNERS, seed=SEED, jobs=JOBS):
    """Summaries of every detector at every corner, at most `jobs` Icarus runs at once."""
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    image = work / "clire_search_tb.vvp"
    compile_image(image)
    draws = normals(samples, seed)
    planned = {}
    for corner in corners:
        rows = corner_samples(terms[corner], draws)
        detector_list = detectors(terms, corner)
        for name, _, _, _, _ in detector_list:
            if not re.fullmatch(r"\w+", name):
                raise SearchModelError(f"detector name {name!r}")
        (work / f"{corner}.plan").write_text(format_plan(detector_list, rows))
        (work / f"{corner}.params").write_text(format_parameters(terms[corner], corner))
        planned[corner] = rows, detector_list

    summaries = []
    waiting = list(corners)
    running = {}
    while waiting or running:
        while waiting and len(running) < jobs:
            corner = waiting.pop(0)
            log = open(work / f"{corner}.log", "w")
            running[corner] = (subprocess.Popen(["vvp", "-n", str(image), f"+params={work / f'{corner}.params'}",
                                                 f"+plan={work / f'{corner}.plan'}"],
                                                stdout=log, stderr=subprocess.STDOUT), log)
        for corner, (process, log) in list(running.items()):
            if process.poll() is None:
                continue
            log.close()
            del running[corner]
            text = (work / f"{corner}.log").read_text()
            if process.returncode:
                raise SearchModelError(f"vvp exited {process.returncode} at {corner}:\n{text[-2000:]}")
            rows, detector_list = planned[corner]
            results, lengths = parse_output(text.splitlines(), detector_list, len(rows))
            summaries += summarize(corner, terms[corner], rows, detector_list, results, lengths)
        time.sleep(0.05)
    order = {corner: index for index, corner in enumerate(corners)}
    summaries.sort(key=lambda entry: order[entry["corner"]])
    return summaries


# transistor samples
TRANSISTOR_COLUMNS = ("sample", "corner", "searched_code", "best_code", "trimmed_signed_mv", "untrimmed_signed_mv")


def read_transistor_samples(path):
    with open(path, newline="") as handle:
        lines = [line for line in handle if not line.startswith("#")]
    reader = csv.DictReader(lines)
    missing = [name for name in TRANSISTOR_COLUMNS if name not in (reader.fieldnames or [])]
    if missing:
        raise SearchModelError(f"{path} lacks the columns {', '.join(missing)}")
    rows = []
    for number, row in enumerate(reader, 2):
        try:
            entry = {"sample": int(row["sample"]), "corner": row["corner"].strip(),
                     "searched_code": int(row["searched_code"]), "best_code": int(row["best_code"]),
                     "trimmed_signed_mv": float(row["trimmed_signed_mv"]),
                     "untrimmed_signed_mv": float(row["untrimmed_signed_mv"])}
        except (TypeError, ValueError) as error:
            raise SearchModelError(f"{path} line {number} is garbled: {error}") from error
        if entry["corner"] not in CORNERS:
            raise SearchModelError(f"{path} line {number} names the corner {entry['corner']!r}")
        if not (0 <= entry["searched_code"] < CODES and 0 <= entry["best_code"] < CODES):
            raise SearchModelError(f"{path} line {number} holds a code out of range")
        rows.append(entry)
    if not rows:
        raise SearchModelError(f"{path} holds no samples")
    return rows


def disagreement(observed, expected_fraction, total):
    """Whether a count lies more than two binomial sigma and more than 1.5 samples from the model's count."""
    expected = expected_fraction * total
    sigma = math.sqrt(max(total * expected_fraction * (1 - expected_fraction), 0.0))
    return abs(observed - expected) > max(2 * sigma, 1.5)


def compare(transistor_rows, summaries, detector=PRESENT):
    """Rows of (corner, quantity, bin, transistor count, model count for as many samples, disagrees)."""
    model = {entry["corner"]: entry for entry in summaries if entry["detector"] == detector}
    table = []
    for corner in CORNERS:
        rows = [row for row in transistor_rows if row["corner"] == corner]
        if not rows:
            continue
        if corner not in model:
            raise SearchModelError(f"no model run at {corner} to compare with")
        entry, total = model[corner], len(rows)
        for quantity, observed, predicted in (
                ("searched minus best", Counter(row["searched_code"] - row["best_code"] for row in rows),
                 entry["distances"]),
                ("searched code", Counter(row["searched_code"] for row in rows), entry["codes"])):
            for key in sorted(set(observed) | set(predicted)):
                fraction = predicted.get(key, 0) / entry["samples"]
                count = observed.get(key, 0)
                table.append((corner, quantity, key, count, fraction * total, disagreement(count, fraction, total)))
    return table


def comparison_statements(table):
    lines = []
    for corner, quantity, key, count, expected, disagrees in table:
        if disagrees:
            lines.append(f"At {corner} the transistors put {count} samples at {quantity} {key:+d} where the "
                         f"model predicts {expected:.1f}." if quantity != "searched code" else
                         f"At {corner} the transistors put {count} samples at searched code {key} where the "
                         f"model predicts {expected:.1f}.")
    return lines


def infer_from_mismatch(path, step_mv, corner="tt"):
    """Transistor samples from the mismatch record, whose searched code is inferred from the trimmed error.

    untrimmed_error_mv is a magnitude there and is taken as positive."""
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        needed = ("sample", "untrimmed_error_mv", "trimmed_signed_mv")
        missing = [name for name in needed if name not in (reader.fieldnames or [])]
        if missing:
            raise SearchModelError(f"{path} lacks the columns {', '.join(missing)}")
        rows = []
        for row in reader:
            try:
                untrimmed, trimmed = float(row["untrimmed_error_mv"]), float(row["trimmed_signed_mv"])
                sample = int(row["sample"])
            except ValueError as error:
                raise SearchModelError(f"{path} sample {row.get('sample')!r} is garbled: {error}") from error
            best = best_code(untrimmed, step_mv)
            distance = round((trimmed - untrimmed - (best - 8) * step_mv) / step_mv)
            searched = best + distance
            if not 0 <= searched < CODES:
                raise SearchModelError(f"{path} sample {sample}: inferred code {searched} is out of range")
            rows.append({"sample": sample, "corner": corner, "searched_code": searched, "best_code": best,
                         "trimmed_signed_mv": trimmed, "untrimmed_signed_mv": untrimmed})
    if not rows:
        raise SearchModelError(f"{path} holds no samples")
    return rows


def write_transistor_samples(path, rows, note):
    with open(path, "w", newline="") as handle:
        handle.write(f"# {note}\n")
        writer = csv.writer(handle)
        writer.writerow(TRANSISTOR_COLUMNS)
        for row in rows:
            writer.writerow([row["sample"], row["corner"], row["searched_code"], row["best_code"],
                             f"{row['trimmed_signed_mv']:.4f}", f"{row['untrimmed_signed_mv']:.4f}"])


# record
GENERATED = "generated by python3 -m clire_meas.search_model run (make search-model); do not edit"
DISTANCE_RANGE = range(-3, 4)
CSV_FIELDS = (["corner", "detector", "procedure", "d_mv", "d_slope_mv", "conditioning", "cycles", "samples"]
              + [f"searched_minus_best_{key:+d}" for key in DISTANCE_RANGE] + ["searched_minus_best_beyond"]
              + [f"{read}_{name}" for read in ("normal", "judged")
                 for name in ("p50_mv", "p90_mv", "p99_mv", "max_mv", "above_15mv", "groups", "group_median_mv",
                              "group_worst_mv", "groups_failing")])


def csv_row(entry):
    row = [entry["corner"], entry["detector"], entry["procedure"], f"{entry['d_mv']:.3f}",
           f"{entry['d_slope_mv']:.3f}", entry["conditioning"], entry["cycles"], entry["samples"]]
    row += [entry["distances"].get(key, 0) for key in DISTANCE_RANGE]
    row.append(sum(count for key, count in entry["distances"].items() if key not in DISTANCE_RANGE))
    for read in ("normal", "judged"):
        found = entry[read]
        row += [f"{found['p50']:.3f}", f"{found['p90']:.3f}", f"{found['p99']:.3f}", f"{found['max']:.3f}",
                found["above"], found["groups"], f"{found['group_median']:.3f}", f"{found['group_worst']:.3f}",
                f"{found['groups_failing']:.3f}"]
    return row


def write_csv(path, summaries):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        handle.write(f"# {GENERATED}\n")
        writer = csv.writer(handle)
        writer.writerow(CSV_FIELDS)
        for entry in summaries:
            writer.writerow(csv_row(entry))


def counts_text(counts):
    return ", ".join(f"{key:+d}: {count}" for key, count in counts.items())


def list_table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header, *rows]:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines + [""]


def format_record(summaries, terms, notes, meta, comparison=None):
    samples = summaries[0]["samples"]
    groups = summaries[0]["normal"]["groups"]
    lines = [f".. {GENERATED}", "", "Search model record", "===================", ""]
    lines += [
        f"These figures come from the behavioural model, not from transistors. The control logic "
        f"``rtl/clire_ctrl.sv`` and the candidate detectors of ``model/clire_search_tb.sv`` ran against the "
        f"behavioural core in Icarus over {samples} samples at each corner, drawn with seed {meta['seed']} from "
        f"the terms of ``{meta['terms']}``, every detector on the same draws. The run was "
        f"``{meta['command']}`` and took {meta['cpu_s']:.0f} CPU seconds. The candidates other than the present "
        f"detector are behavioural models of detectors, not product logic. The behavioural copy of the present "
        f"detector agreed with the control logic in every sample.",
        "",
        f"The best code is the one whose later normal read lies closest to the replica midpoint. The error after "
        f"the trim is that later read at the searched code (e_norm). The judged read, the first normal read after "
        f"a write, is the read that reference_error takes, and it errs by the judged-read term more. The worst of "
        f"30 splits the samples into {groups} consecutive groups of 30 (the last {samples - 30 * groups} samples "
        f"are left out) and takes each group's largest magnitude.",
        "",
        "Terms",
        "-----",
        "",
        "Every figure is in mV. An asterisk marks an estimate. The sources are given in the terms file.",
        "",
    ]
    header = ["term", *CORNERS]
    rows = []
    for name in TERMS:
        cells = [f"{terms[corner][name]:.2f}{' *' if notes[corner][name][0] else ''}" for corner in CORNERS]
        rows.append([f"{name} ({TERMS[name]})", *cells])
    lines += list_table(header, rows)

    lines += ["Detectors", "---------", ""]
    rows = []
    for entry in summaries:
        if entry["corner"] == "tt":
            rows.append([entry["detector"], DESCRIPTIONS[entry["detector"]], entry["cycles"]])
    lines += list_table(["detector", "search", "cycles to READY"], rows)

    lines += ["Results", "-------", ""]
    lines += [f"Each table gives, for every detector, the searched minus the best code over the {samples} samples, "
              f"the magnitude of the error after the trim in mV (percentiles and the count above "
              f"{LIMIT_MV:g} mV), the median and the worst of the {groups} groups' largest magnitudes, and the "
              f"share of groups above {LIMIT_MV:g} mV. The last three columns repeat the count and the worst of "
              f"30 for the judged read.", ""]
    header = ["detector", "searched minus best", "p50", "p90", "p99", "max", "above 15 mV", "worst of 30, median",
              "worst of 30, worst", "groups failing", "judged, above 15 mV", "judged, worst of 30",
              "judged, groups failing"]
    seen = [corner for corner in CORNERS if any(entry["corner"] == corner for entry in summaries)]
    for corner in seen:
        lines += [corner, "~" * len(corner), ""]
        rows = []
        for entry in summaries:
            if entry["corner"] != corner:
                continue
            found, judged = entry["normal"], entry["judged"]
            rows.append([entry["detector"], counts_text(entry["distances"]), f"{found['p50']:.1f}",
                         f"{found['p90']:.1f}", f"{found['p99']:.1f}", f"{found['max']:.1f}", found["above"],
                         f"{found['group_median']:.1f}", f"{found['group_worst']:.1f}",
                         f"{found['groups_failing']:.2f}", judged["above"], f"{judged['group_worst']:.1f}",
                         f"{judged['groups_failing']:.2f}"])
        lines += list_table(header, rows)

    if comparison is not None:
        table, source = comparison
        lines += ["Transistor samples", "------------------", ""]
        lines += [f"The transistor samples were read from ``{source['path']}``. {source['note']} Each count of the "
                  f"model is its share of its own samples times the number of transistor samples at that corner, "
                  f"for the present detector. A count disagrees where it lies more than two binomial sigma and more "
                  f"than 1.5 samples from the model's.", ""]
        header = ["corner", "quantity", "value", "transistor samples", "model", "agrees"]
        rows = [[corner, quantity, f"{key:+d}" if quantity != "searched code" else key, count, f"{expected:.1f}",
                 "no" if disagrees else "yes"] for corner, quantity, key, count, expected, disagrees in table]
        lines += list_table(header, rows)
        statements = comparison_statements(table)
        lines += (statements and [" ".join(statements), ""]) or ["The model and the transistor samples agree in "
                                                                  "every bin.", ""]
    return "\n".join(lines)


def relative(path):
    """A path as the record names it, from the project's root where it lies inside it."""
    path = Path(path).resolve()
    try:
        return str(path.relative_to(ROOT))
    except ValueError:
        return str(path)


def run_command(args):
    started = time.process_time()
    terms, notes = read_terms(args.terms)
    summaries = run_corners(terms, args.samples, args.work, seed=args.seed, jobs=args.jobs)
    comparison = None
    if args.transistor:
        first = Path(args.transistor).read_text().splitlines()[0]
        note = first[1:].strip() if first.startswith("#") else "The file carries no note of its origin."
        if note and not note.endswith("."):
            note += "."
        table = compare(read_transistor_samples(args.transistor), summaries)
        comparison = table, {"path": args.transistor, "note": note}
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = time.process_time() - started + children.ru_utime + children.ru_stime
    terms_name = relative(args.terms)
    meta = {"seed": args.seed, "cpu_s": cpu, "terms": terms_name,
            "command": f"python3 -m clire_meas.search_model run --samples {args.samples} --terms {terms_name}"}
    Path(args.record).write_text(format_record(summaries, terms, notes, meta, comparison))
    write_csv(args.csv, summaries)
    for entry in summaries:
        found = entry["normal"]
        print(f"{entry['corner']} {entry['detector']}: cycles {entry['cycles']}, searched minus best "
              f"{counts_text(entry['distances'])}; |e| p50 {found['p50']:.1f} p99 {found['p99']:.1f} max "
              f"{found['max']:.1f} mV, {found['above']} above 15 mV; worst of 30 median "
              f"{found['group_median']:.1f} worst {found['group_worst']:.1f} mV, groups failing "
              f"{found['groups_failing']:.2f}")
    if comparison:
        for corner, quantity, key, count, expected, disagrees in comparison[0]:
            print(f"compare {corner} {quantity} {key}: transistors {count}, model {expected:.1f}"
                  f"{' DISAGREE' if disagrees else ''}")
    print(f"search model: {len(summaries)} detector runs, {cpu:.1f} CPU s")


def infer_command(args):
    terms, _ = read_terms(args.terms)
    step = terms[args.corner]["step_mv"]
    rows = infer_from_mismatch(args.mismatch, step, args.corner)
    rest = [row["trimmed_signed_mv"] - row["untrimmed_signed_mv"] - (row["searched_code"] - 8) * step for row in rows]
    note = (f"Derived by python3 -m clire_meas.search_model infer from {args.mismatch}, whose searched codes are "
            f"not printed. The best and searched codes were inferred from the untrimmed and trimmed errors at the "
            f"{args.corner} step of {step:g} mV, the untrimmed errors taken as positive magnitudes. The trimmed "
            f"errors then lie {min(rest):.1f} to {max(rest):+.1f} mV from the later read at the inferred code, "
            f"so a sample near half a step from it may be placed one code off.")
    write_transistor_samples(args.out, rows, note)
    print(f"{len(rows)} samples written to {args.out}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    run = commands.add_parser("run", help="run the Monte Carlo and write the record")
    run.add_argument("--terms", type=Path, default=ROOT / "records/search_terms.toml")
    run.add_argument("--samples", type=int, default=1000)
    run.add_argument("--seed", type=int, default=SEED)
    run.add_argument("--jobs", type=int, default=JOBS)
    run.add_argument("--work", type=Path, default=ROOT / "build/search_model")
    run.add_argument("--record", type=Path, default=ROOT / "doc/search_model.rst")
    run.add_argument("--csv", type=Path, default=ROOT / "doc/search/search_model.csv")
    run.add_argument("--transistor", type=Path, help="CSV of transistor samples to compare with")
    run.set_defaults(handler=run_command)
    infer = commands.add_parser("infer", help="transistor samples from the mismatch record")
    infer.add_argument("mismatch", type=Path)
    infer.add_argument("--terms", type=Path, default=ROOT / "records/search_terms.toml")
    infer.add_argument("--corner", default="tt", choices=CORNERS)
    infer.add_argument("--out", type=Path, required=True)
    infer.set_defaults(handler=infer_command)
    args = parser.parse_args(argv)
    if getattr(args, "samples", GROUP) < GROUP:
        parser.error(f"at least {GROUP} samples")
    try:
        args.handler(args)
    except SearchModelError as error:
        print(f"search model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

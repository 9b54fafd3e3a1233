"""Trim figures: the start-up search on transistors, its calibration reads, and the reads at the 16 forced codes."""

import os

from . import post, reads, stimulus, waves

# DNL of the sweep is judged on the steps between these codes, where the search lands
DNL_CODES = (4, 12)


def forced_error(record, schedule, tag, code, vdd):
    """Reference error of the forced read tagged tag, which must show code on TC and read the written word."""
    times = reads.tagged_read(record, schedule, tag, vdd)
    shown = reads.code_at(record, times["sae"], vdd)
    if shown != code:
        raise waves.WaveError(f"trim_code shows {shown} in the read forced to code {code}")
    reads.require_word(record, times, vdd, stimulus.WORD, f"the read at code {code}")
    return reads.reference_error_mv(record, times)


def sweep(record, schedule, vdd):
    """{code: reference error in mV} over the 16 forced-code reads."""
    return {code: forced_error(record, schedule, f"code{code}", code, vdd) for code in range(16)}


def best_code(errors):
    """The swept code whose reference error is smallest in magnitude."""
    return min(errors, key=lambda index: abs(errors[index]))


def dnl_lsb(errors, first=DNL_CODES[0], last=DNL_CODES[1]):
    """Largest departure of a code step between first and last from the sweep's mean step, in mean steps."""
    mean = (errors[15] - errors[0]) / 15
    if mean == 0:
        raise waves.WaveError("the sweep has no mean step")
    return max(abs((errors[code + 1] - errors[code]) / mean - 1) for code in range(first, last))


def settle_cycles(record, schedule, before, vdd):
    """Edges from the reset release to the last change of TC, read 2 ns after each edge."""
    release = schedule.release()
    edges = [rise for rise in schedule.rises if release < rise < before]
    codes = [reads.code_at(record, rise + 2e-9, vdd) for rise in edges]
    changes = [index for index in range(1, len(codes)) if codes[index] != codes[index - 1]]
    return changes[-1] + 1 if changes else 1


def figures(record, schedule, vdd, folder=None):
    reads.require_ready(record, schedule, vdd)
    times = reads.tagged_read(record, schedule, "searched", vdd)
    held = reads.tagged_read(record, schedule, "held", vdd)
    code = reads.code_at(record, times["sae"], vdd)
    if reads.code_at(record, held["sae"], vdd) != code:
        raise waves.WaveError("the code moved between the two reads at the searched code")
    reads.require_word(record, times, vdd, stimulus.WORD, "the searched read")
    reads.require_word(record, held, vdd, stimulus.WORD, "the second read at the searched code")

    errors = sweep(record, schedule, vdd)
    best = best_code(errors)
    searched_error = reads.reference_error_mv(record, times)
    found = {"settle_cycles": settle_cycles(record, schedule, times["start"], vdd), "searched_code": code,
             "best_code": best, "code_distance": abs(code - best), "searched_error_mv": searched_error,
             "held_error_mv": reads.reference_error_mv(record, held),
             "halves_apart_mv": reads.halves_apart_mv(record, times),
             "best_error_mv": errors[best], "step_mv": (errors[15] - errors[0]) / 15, "dnl_lsb": dnl_lsb(errors),
             "span_low_mv": errors[0] - errors[8], "span_high_mv": errors[15] - errors[8]}
    found |= {f"sweep{index}_mv": errors[index] for index in range(16)}

    # reads at one held code, apart in time, agree when the integration is converged
    for repeated in stimulus.REPEATED_CODES:
        again = forced_error(record, schedule, f"again{repeated}", repeated, vdd)
        found[f"repeat{repeated}_mv"] = again - errors[repeated]

    # d at each code that a row-0 calibration read visits: e_norm(c) - e_cal(c)
    calibration = reads.calibration_record(record, schedule, vdd)
    found |= reads.calibration_figures(calibration)
    for number, read in enumerate(calibration, start=1):
        if read["row"] == 0:
            found[f"cal{number}_d_mv"] = errors[read["code"]] - read["error_mv"]
    if folder is not None:
        reads.write_calibration_csv(os.path.join(folder, "calibration_reads.csv"), calibration)
    return found


if __name__ == "__main__":
    post.main("trim", lambda record, vdd: figures(record, stimulus.trim(), vdd, os.environ["SIGNOFF_DIR"]))

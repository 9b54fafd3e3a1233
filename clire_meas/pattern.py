"""bits_correct of the pattern bench: every read word sampled just before the next rising edge."""

import os
from pathlib import Path

from . import post, reads, stimulus, timing, waves

SAMPLE_BEFORE_EDGE = 0.5e-9


def bits_correct(record, schedule, vdd):
    """Correct bits over all checked reads, and the cycle at which READY was first high."""
    time = waves.signal(record, "time")
    dout = [waves.signal(record, f"dout{bit}") for bit in range(16)]
    checked = [read for read in schedule.reads() if schedule.cycles[read[0]].tag == "check"]
    if not checked:
        raise waves.WaveError("the schedule has no checked reads")
    reads.require_ready(record, schedule, vdd)
    correct = 0
    for cycle, _, expected in checked:
        when = schedule.rises[cycle + 1] - SAMPLE_BEFORE_EDGE
        word = sum((waves.value_at(time, line, when) > vdd / 2) << bit for bit, line in enumerate(dout))
        correct += 16 - bin((word ^ expected) & 0xFFFF).count("1")
    return correct, ready_cycles(record, schedule, vdd)


def ready_cycles(record, schedule, vdd):
    """Rising edges from the last reset release up to READY's rise."""
    release = schedule.release()
    ready_at = waves.crossing(waves.signal(record, "time"), waves.signal(record, "ready"), vdd / 2, "rise", after=release)
    return sum(release < rise <= ready_at for rise in schedule.rises)


def fresh_swings(record, schedule, vdd):
    """Lowest and highest fall of a read bitline holding 1 at latch enable, over every checked read."""
    swings = []
    for cycle, row, expected in schedule.reads():
        if schedule.cycles[cycle].tag != "check":
            continue
        times = reads.events(record, schedule, cycle, row, vdd)
        swings += [reads.swing_mv(record, times, bit) for bit in range(16) if expected >> bit & 1]
    if not swings:
        raise waves.WaveError("no checked read holds a 1")
    return min(swings), max(swings)


def midpoint_margins(record, schedule, vdd):
    """Each checked bit's line against its row's replica midpoint, as (cycle, row, bit, stored, read, margin_mv).

    The margin is the midpoint of REF_A and REF_B as the cells left them, before the share, minus the
    read bitline as the isolation switches begin to open, for a stored 1, and the opposite for a stored 0,
    so it is positive on the side of the stored bit. No trim code reads a bit whose margin is negative.
    """
    found = []
    for cycle, row, expected in schedule.reads():
        if schedule.cycles[cycle].tag != "check":
            continue
        times = reads.events(record, schedule, cycle, row, vdd)
        middle = reads.midpoint(record, times)
        word = reads.word(record, times, vdd)
        for bit in range(16):
            stored = expected >> bit & 1
            line = reads.level(record, f"xdut.rbl{bit}", times["freeze"])
            margin = (middle - line) if stored else (line - middle)
            found.append((cycle, row, bit, stored, word >> bit & 1, margin * 1e3))
    return found


def trimmed_reference(record, schedule, vdd):
    """Code in use at the first access, and the shared REF minus its row's replica midpoint in the checked
    reads, lowest and highest in mV.

    REF is the mean of the halves as the isolation switches begin to open, the midpoint that of the halves
    as the cells left them, before the share.
    """
    first = reads.require_ready(record, schedule, vdd)
    code = reads.code_at(record, schedule.rises[first], vdd)
    errors = []
    for cycle, row, _ in schedule.reads():
        if schedule.cycles[cycle].tag != "check":
            continue
        times = reads.events(record, schedule, cycle, row, vdd)
        shared = (reads.level(record, "xdut.ref_a", times["freeze"]) + reads.level(record, "xdut.ref_b", times["freeze"])) / 2
        errors.append((shared - reads.midpoint(record, times)) * 1e3)
    return code, min(errors), max(errors)


def worst_margins(found):
    """Worst margin of a stored 1 and of a stored 0, in mV."""
    ones = [margin for *_, stored, _, margin in found if stored]
    zeros = [margin for *_, stored, _, margin in found if not stored]
    if not ones or not zeros:
        raise waves.WaveError("the checked reads do not hold both levels")
    return min(ones), min(zeros)


def write_bits_csv(path, found):
    lines = ["cycle,row,bit,stored,read,margin_mv"]
    lines += [f"{cycle},{row},{bit},{stored},{read},{margin:.4f}" for cycle, row, bit, stored, read, margin in found]
    Path(path).write_text("\n".join(lines) + "\n")


def figures(record, schedule, vdd, folder=None):
    correct, ready = bits_correct(record, schedule, vdd)
    swing_low, swing_high = fresh_swings(record, schedule, vdd)
    edge_margin, bitline_gap = timing.write_timing(record, schedule, vdd)
    found = midpoint_margins(record, schedule, vdd)
    one_margin, zero_margin = worst_margins(found)
    code, ref_low, ref_high = trimmed_reference(record, schedule, vdd)
    if folder:
        write_bits_csv(os.path.join(folder, "pattern_bits.csv"), found)
    return {"bits_correct": correct, "ready_cycles": ready, "write_edge_margin_ns": edge_margin,
            "wbl_after_wwl_ns": bitline_gap, "swing1_low_mv": swing_low, "swing1_high_mv": swing_high,
            "one_midpoint_margin_mv": one_margin, "zero_midpoint_margin_mv": zero_margin,
            "searched_code": code, "ref_error_low_mv": ref_low, "ref_error_high_mv": ref_high}


if __name__ == "__main__":
    post.main("pattern", lambda record, vdd: figures(record, stimulus.pattern(), vdd, os.environ.get("SIGNOFF_DIR")))

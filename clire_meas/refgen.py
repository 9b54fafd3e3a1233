"""Figures of the reference generator bench: trim step and span, half step, share error and settling."""

import sys
from dataclasses import dataclass

import numpy as np

from . import post, waves

# read timing, mirrored by benches/refgen.sp
PERIOD = 10e-9
EDGE = 100e-12
CODE_AT = 1e-9
DEVELOP_START = 5.3e-9
DEVELOP_END = 7.5e-9
SWING = 0.4

# the halves are taken as the develop ends, REF once the share and the plates have settled.
# The macro isolates its amplifiers 0.76 ns after the share closes at ss_cold, so the halves
# must have met 0.7 ns after it.
SETTLE_AFTER = 0.7e-9
SAMPLE_AFTER = 1.0e-9

# a half must start the share within this of its intended level, or the bench did not develop it
LEVEL_TOLERANCE = 0.025

STACK_NODES = [f"xdut.n{bit}_{index}" for bit in range(4) for index in range(2 ** bit)] + ["xdut.nh"]


@dataclass(frozen=True)
class Read:
    code: int
    cal: bool
    low_a: bool
    low_b: bool


def schedule():
    """Every read of the bench in order: the 16 codes on a split share, a calibration read, then both halves high and low."""
    reads = [Read(code, False, False, True) for code in range(16)]
    reads += [Read(8, True, False, True), Read(8, False, False, False), Read(8, False, True, True)]
    return reads


def start(index):
    """Rising clock edge of a read; the first period only brings the bench up."""
    return (index + 1) * PERIOD


def pwl():
    """The code, calibration and develop sources of the deck, each the inverse of its signal."""
    reads = schedule()
    signals = {f"t{bit}": [bool(read.code >> bit & 1) for read in reads] for bit in range(4)}
    signals["cal"] = [read.cal for read in reads]
    lines = []
    for name, levels in signals.items():
        points = [(0.0, True)]
        for index, level in enumerate(levels):
            if points[-1][1] == level:
                points += [(start(index) + CODE_AT, level), (start(index) + CODE_AT + EDGE, not level)]
        lines.append(source(name, points))
    for half in ("a", "b"):
        points = [(0.0, False)]
        for index, read in enumerate(reads):
            if getattr(read, f"low_{half}"):
                points += [(start(index) + DEVELOP_START, False), (start(index) + DEVELOP_START + EDGE, True),
                           (start(index) + DEVELOP_END, True), (start(index) + DEVELOP_END + EDGE, False)]
        lines.append(source(f"develop_{half}", points))
    return "\n".join(lines)


def source(name, points):
    words = [f"{time * 1e9:.4g}n {{vdd}}" if high else f"{time * 1e9:.4g}n 0" for time, high in points]
    rows = [" ".join(words[first:first + 8]) for first in range(0, len(words), 8)]
    return f"v{name} {name}_s 0 pwl(\n" + "\n".join(f"+ {row}" for row in rows) + "\n+ )"


def shares(record, vdd):
    """For every read: the halves before the share, REF after it, and REF_A minus REF_B as the switch settles."""
    time = waves.signal(record, "time")
    ref_a, ref_b = waves.signal(record, "ref_a"), waves.signal(record, "ref_b")
    found = []
    for index, read in enumerate(schedule()):
        low = start(index) + PERIOD / 2
        done = waves.crossing(time, waves.signal(record, "done"), vdd / 2, "rise", after=low, before=low + PERIOD / 2)
        closed = waves.crossing(time, waves.signal(record, "share_n"), vdd / 2, "fall", after=done,
                                before=low + PERIOD / 2)
        before = [waves.value_at(time, line, done) for line in (ref_a, ref_b)]
        for level, developed, half in zip(before, (read.low_a, read.low_b), "AB"):
            intended = vdd - SWING if developed else vdd
            if abs(level - intended) > LEVEL_TOLERANCE:
                raise waves.WaveError(f"read {index}: REF_{half} starts the share at {level:.3f} V, not {intended:.3f} V")
        after = [waves.value_at(time, line, closed + SAMPLE_AFTER) for line in (ref_a, ref_b)]
        settling = waves.value_at(time, ref_a - ref_b, closed + SETTLE_AFTER)
        found.append({"error_mv": 1000 * (sum(after) - sum(before)) / 2, "settle_mv": 1000 * settling})
    return found


def figures(record, vdd):
    found = shares(record, vdd)
    errors = [share["error_mv"] for share in found]
    codes = errors[:16]
    steps = np.diff(codes)
    step = (codes[15] - codes[0]) / 15
    if abs(step) < 1e-3:
        raise waves.WaveError("the trim codes do not move REF")
    levels = {"share_split_mv": codes[8], "share_high_mv": errors[17], "share_low_mv": errors[18]}
    time = waves.signal(record, "time")
    running = time >= start(0)
    nodes = [waves.signal(record, node)[running] for node in STACK_NODES]
    return {"step_mv": step, "step_min_mv": float(steps.min()), "step_max_mv": float(steps.max()),
            "span_low_mv": codes[0] - codes[8], "span_high_mv": codes[15] - codes[8],
            "span_mv": min(codes[8] - codes[0], codes[15] - codes[8]),
            "half_step": (codes[8] - errors[16]) / step,
            **levels, "share_spread_mv": max(levels.values()) - min(levels.values()),
            "settle_mv": max(abs(found[index]["settle_mv"]) for index in (8, 17, 18)),
            "settle_trim_mv": max(abs(share["settle_mv"]) for share in found),
            "node_min_v": float(min(node.min() for node in nodes)), "node_max_v": float(max(node.max() for node in nodes))}


if __name__ == "__main__":
    if sys.argv[1:] == ["--pwl"]:
        print(pwl())
    else:
        post.main("refgen", figures)

"""Offset and resolution of the column sense latch at three common levels, from staircases of 1 mV steps on RBL against REF."""

import sys

import numpy as np

from . import post, waves

# slot timing, mirrored by benches/offset.sp
PERIOD = 5e-9
EDGE = 100e-12

# common levels in the order the deck runs them, each named by its deck parameter level_NAME.
# A mismatch sample runs the first alone, which gives the latch offset row its figure.
LEVELS = ("fresh", "vdd", "low")
SAMPLED_LEVELS = 1
TOP = "vdd"

# slot 0 measures the input capacitance at the top level, then one decision a slot
CAP_STEP_MV = 100.0
CHECKS_MV = (100.0, -5.0, 5.0)
FIRST_MV = -40.0
STEP_MV = 1.0
STEPS = 81
RESOLUTION_MV = 5.0

# a decision near the threshold can stay metastable through SAE, so Q is read once the SR latch has settled
READ_AFTER_FALL = 1.5e-9

# The lines float from before isolation, and each one drifts by up to a few mV while the amplifier
# recovers from its last decision, so the staircase is checked step by step.
STEP_TOLERANCE_MV = 0.25
DRIFT_TOLERANCE_MV = 5.0


class OutsideStaircase(waves.WaveError):
    pass


def levels_mv():
    """RBL minus REF at the source for every decision slot of one common level."""
    return list(CHECKS_MV) + [FIRST_MV + STEP_MV * step for step in range(STEPS)]


def section_start(index):
    """Time at which the decision slots of common level LEVELS[index] begin."""
    return (1 + index * len(levels_mv())) * PERIOD


def continued(words):
    return "\n".join("+ " + " ".join(words[start:start + 6]) for start in range(0, len(words), 6))


def stop_time(levels):
    """End of the run that holds the first 'levels' common levels, just after the last read."""
    return section_start(levels) + 2e-9


def pwl():
    """The RBL and REF sources of the deck, as continuation lines."""
    rbl = [(0.0, TOP, -CAP_STEP_MV), (1e-9, TOP, -CAP_STEP_MV), (1e-9 + EDGE, TOP, 0.0)]
    ref = [(0.0, TOP)]
    for index, name in enumerate(LEVELS):
        start = section_start(index)
        before = LEVELS[index - 1] if index else TOP
        if before != name:
            ref += [(start, before), (start + EDGE, name)]
        for slot, level in enumerate(levels_mv()):
            rbl += [(start + slot * PERIOD, rbl[-1][1], rbl[-1][2]), (start + slot * PERIOD + EDGE, name, level)]
    rbl_words = [f"{round(time * 1e9, 3):g}n {{level_{name}{level / 1000:+.3f}}}" for time, name, level in rbl]
    ref_words = [f"{round(time * 1e9, 3):g}n {{level_{name}}}" for time, name in ref]
    return continued(rbl_words), continued(ref_words)


def decisions(record, vdd):
    """(RBL minus REF in mV before ISO opens, Q) for every SAE pulse; a latch left undecided is an error."""
    time = waves.signal(record, "time")
    rbl, ref = waves.signal(record, "rbl"), waves.signal(record, "ref")
    iso, sae = waves.signal(record, "iso"), waves.signal(record, "sae")
    q, qb = waves.signal(record, "q"), waves.signal(record, "qb")
    found, after = [], 0.0
    while True:
        try:
            rise = waves.crossing(time, sae, vdd / 2, "rise", after=after)
        except waves.WaveError:
            break
        fall = waves.crossing(time, sae, vdd / 2, "fall", after=rise)
        # read the inputs one edge before ISO moves, since its kick reaches RBL and REF too
        opened = waves.crossing(time, iso, 0.1 * vdd, "rise", after=rise - PERIOD / 2, before=rise) - EDGE
        difference = 1000 * (waves.value_at(time, rbl, opened) - waves.value_at(time, ref, opened))
        read = fall + READ_AFTER_FALL
        high, low = waves.value_at(time, q, read), waves.value_at(time, qb, read)
        if min(high, low) > 0.2 * vdd or max(high, low) < 0.8 * vdd:
            raise waves.WaveError(f"Q {high:.3f} V and QB {low:.3f} V at {read:.4g} s are not a decision")
        found.append((difference, high > low))
        after = fall
    return found


def offset_mv(found):
    """Middle of the band where the decisions of one staircase turn from Q = 1 to Q = 0, and whether every
    decision at least RESOLUTION_MV away from it is right, both on RBL minus REF as the lines stood at isolation."""
    if len(found) != len(levels_mv()):
        raise waves.WaveError(f"{len(found)} decisions, not {len(levels_mv())}")
    checks, staircase = found[:len(CHECKS_MV)], found[len(CHECKS_MV):]
    if checks[0][1]:
        raise waves.WaveError(f"RBL {checks[0][0]:.1f} mV above REF gave Q = 1")
    for (difference, _), level in zip(found, levels_mv()):
        if abs(difference - level) > DRIFT_TOLERANCE_MV:
            raise waves.WaveError(f"an input difference of {difference:.3f} mV where the staircase has {level:.3f} mV")
    for (before, _), (after, _) in zip(staircase, staircase[1:]):
        if abs(after - before - STEP_MV) > STEP_TOLERANCE_MV:
            raise waves.WaveError(f"a staircase step of {after - before:.3f} mV from {before:.3f} mV")
    if not staircase[0][1] and staircase[-1][1]:
        raise waves.WaveError("the staircase starts at Q = 0 and ends at Q = 1, the wrong way round")
    if staircase[0][1] == staircase[-1][1]:
        raise OutsideStaircase(f"the whole staircase gives Q = {int(staircase[0][1])}, so the offset lies outside it")
    first_zero = min(difference for difference, bit in staircase if not bit)
    last_one = max(difference for difference, bit in staircase if bit)
    offset = (first_zero + last_one) / 2
    resolved = all(bit == (difference < offset) for difference, bit in staircase
                   if abs(difference - offset) >= RESOLUTION_MV)
    return offset, resolved


def kicks_mv(record, vdd, index):
    """Rise of the RBL-side and REF-side amplifier inputs from their lines just before isolation to just before SAE,
    in the first decision of one level."""
    time = waves.signal(record, "time")
    iso, sae = waves.signal(record, "iso"), waves.signal(record, "sae")
    rise = waves.crossing(time, sae, vdd / 2, "rise", after=section_start(index))
    opened = waves.crossing(time, iso, 0.1 * vdd, "rise", after=rise - PERIOD / 2, before=rise) - EDGE
    # SAE's rise drags the gates down, so they are read as it starts
    settled = waves.crossing(time, sae, 0.05 * vdd, "rise", after=opened, before=rise)
    found = []
    for line, gate in (("rbl", "xdut.gp"), ("ref", "xdut.gn")):
        before = waves.value_at(time, waves.signal(record, line), opened)
        found.append(1000 * (waves.value_at(time, waves.signal(record, gate), settled) - before))
    return found


def enable_to_q_ns(record, vdd, index):
    """SAE rise to Q rise for -5 mV after +100 mV, and to QB rise for +5 mV after that, the slower of the two,
    or None when either decision went the same way as the one before it."""
    time = waves.signal(record, "time")
    sae = waves.signal(record, "sae")
    delays = []
    for slot, output in ((1, "q"), (2, "qb")):
        start = section_start(index) + slot * PERIOD
        rise = waves.crossing(time, sae, vdd / 2, "rise", after=start, before=start + PERIOD)
        try:
            latched = waves.crossing(time, waves.signal(record, output), vdd / 2, "rise", after=rise,
                                     before=start + PERIOD)
        except waves.WaveError:
            return None
        delays.append(1e9 * (latched - rise))
    return max(delays)


def levels_run(record):
    """The common levels that the run holds: the first alone in a mismatch sample, else all three."""
    sampled = waves.signal(record, "sampled")
    if np.all(sampled > 0.5):
        return LEVELS[:SAMPLED_LEVELS]
    if np.all(sampled < 0.5):
        return LEVELS
    raise waves.WaveError("the sample flag of the deck changes during the run")


def figures(record, vdd):
    found = decisions(record, vdd)
    levels = levels_run(record)
    size = len(levels_mv())
    if len(found) != size * len(levels):
        raise waves.WaveError(f"{len(found)} decisions, not {size * len(levels)}")
    result = {}
    for index, name in enumerate(levels):
        # a mismatch sample can put one level's offset beyond the staircase and leave the others inside it
        try:
            offset, resolved = offset_mv(found[index * size:(index + 1) * size])
            result[f"offset_{name}_mv"] = offset
            result[f"resolves_{name}"] = int(resolved)
        except OutsideStaircase:
            pass
        result[f"kick_rbl_{name}_mv"], result[f"kick_ref_{name}_mv"] = kicks_mv(record, vdd, index)
        delay = enable_to_q_ns(record, vdd, index)
        if delay is not None:
            result[f"sae_to_q_{name}_ns"] = delay
    # a sample whose offset exceeds 5 mV resolves a 5 mV step the other way and has no delay to print
    delays = [result.get(f"sae_to_q_{name}_ns") for name in levels]
    if None not in delays and levels == LEVELS:
        result["sae_to_q_ns"] = max(delays)
    if "offset_fresh_mv" in result:
        result["latch_offset_mv"] = result["offset_fresh_mv"]
    return result


if __name__ == "__main__":
    if sys.argv[1:] == ["--pwl"]:
        print("\n\n".join(pwl()))
    else:
        post.main("offset", figures)

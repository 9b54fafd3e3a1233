"""Offset and resolution of the column sense latches, eight amplifiers on one REF half with the macro's loads,
at three common levels. A first run steps every line together in coarse steps, and a second run steps each line
in 1 mV steps around the threshold that the first run found for its own amplifier."""

import sys

import numpy as np

from . import post, waves

# slot timing, mirrored by benches/offset.sp
PERIOD = 4e-9
EDGE = 100e-12

# common levels in the order the deck runs them, each named by its deck parameter level_NAME.
# A mismatch sample runs the first two alone. The top level is the calibration level of the search.
LEVELS = ("fresh", "vdd", "low")
SAMPLED_LEVELS = 2
TOP = "vdd"
AMPLIFIERS = 8
# prefixes of the figures taken over all eight amplifiers
SPREADS = {"vdd": "cal", "fresh": "fresh"}

# slot 0 measures the input capacitance at the top level, then one decision a slot
CAP_STEP_MV = 100.0
CAP_WINDOW = (0.9e-9, 1.8e-9)
CHECKS_MV = (100.0, -5.0, 5.0)
STEPS = 16
COARSE_FIRST_MV = -68.0
COARSE_STEP_MV = 8.0
FINE_STEP_MV = 1.0
# a fine staircase starts this far below the first coarse step that gave Q = 0
FINE_BELOW_MV = 12.0
RESOLUTION_MV = 5.0

# a decision near the threshold can stay metastable through SAE, so Q is read once the SR latch has settled
READ_AFTER_FALL = 1.5e-9
# the deck places the fine staircases from Q at this time after the start of the slot that follows a decision
DECK_READ = 1.2e-9

# The lines float from before isolation, and each one drifts by up to a few mV while the amplifier
# recovers from its last decision, by an amount that follows that decision, so the staircase is checked
# step by step, each step to a quarter of its size.
STEP_TOLERANCE = 0.25
DRIFT_TOLERANCE_MV = 5.0


class OutsideStaircase(waves.WaveError):
    pass


def slots():
    """Decision slots of one common level."""
    return len(CHECKS_MV) + STEPS


def coarse_mv():
    """RBL minus REF at the source for every decision slot of one common level in the first run, whose section holds
    the first check alone, so that every step follows a decision as in the second run."""
    return [CHECKS_MV[0]] + [COARSE_FIRST_MV + COARSE_STEP_MV * step for step in range(slots() - 1)]


def fine_mv(start):
    """The same in the second run, for a line whose fine staircase starts at 'start' mV."""
    return list(CHECKS_MV) + [start + FINE_STEP_MV * step for step in range(STEPS)]


def fine_start_mv(bits):
    """First step of a line's fine staircase from its coarse decisions (Q of each coarse step), as the deck places it.
    With no Q = 0 the staircase goes past the top, where the coarse decisions already put the offset outside."""
    zeros = [step for step, bit in enumerate(bits) if not bit]
    return COARSE_FIRST_MV + COARSE_STEP_MV * (zeros[0] if zeros else len(bits)) - FINE_BELOW_MV


def section_start(index):
    """Time at which the decision slots of common level LEVELS[index] begin."""
    return (1 + index * slots()) * PERIOD


def continued(words):
    return "\n".join("+ " + " ".join(words[start:start + 6]) for start in range(0, len(words), 6))


def stop_time(levels):
    """End of a run that holds the first 'levels' common levels, just after the last read."""
    return section_start(levels) + 1.9e-9


def pwl():
    """The sources of the deck as continuation lines: the coarse staircase of every line, REF, and each
    line's fine staircase, whose steps start at its deck parameter startKNAME (in volts)."""
    coarse = [(0.0, TOP, f"{-CAP_STEP_MV / 1000:+.3f}"), (1e-9, TOP, f"{-CAP_STEP_MV / 1000:+.3f}"),
              (1e-9 + EDGE, TOP, "+0.000")]
    fines = [list(coarse) for _ in range(AMPLIFIERS)]
    ref = [(0.0, TOP)]
    for index, name in enumerate(LEVELS):
        start = section_start(index)
        before = LEVELS[index - 1] if index else TOP
        if before != name:
            ref += [(start, before), (start + EDGE, name)]
        for slot, (level, check) in enumerate(zip(coarse_mv(), fine_mv(0.0))):
            when = start + slot * PERIOD
            coarse += [(when, coarse[-1][1], coarse[-1][2]), (when + EDGE, name, f"{level / 1000:+.3f}")]
            for amplifier, fine in enumerate(fines):
                if slot < len(CHECKS_MV):
                    step = f"{check / 1000:+.3f}"
                else:
                    step = f"+start{amplifier}{name}{check / 1000:+.3f}"
                fine += [(when, fine[-1][1], fine[-1][2]), (when + EDGE, name, step)]

    def words(points):
        return [f"{round(time * 1e9, 3):g}n {{level_{name}{step}}}" for time, name, step in points]

    return (continued(words(coarse)), continued([f"{round(time * 1e9, 3):g}n {{level_{name}}}" for time, name in ref]),
            [continued(words(fine)) for fine in fines])


def decisions(record, vdd, amplifier):
    """(RBL minus REF in mV before ISO opens, Q) of one amplifier for every SAE pulse; a latch left undecided is an error."""
    time = waves.signal(record, "time")
    rbl, ref = waves.signal(record, f"rbl{amplifier}"), waves.signal(record, "ref")
    iso, sae = waves.signal(record, "iso"), waves.signal(record, "sae")
    q, qb = waves.signal(record, f"q{amplifier}"), waves.signal(record, f"qb{amplifier}")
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
            raise waves.WaveError(f"Q{amplifier} {high:.3f} V and QB{amplifier} {low:.3f} V at {read:.4g} s "
                                  "are not a decision")
        found.append((difference, high > low))
        after = fall
    return found


def checked(found, levels, step, checks=0):
    """The staircase decisions of one common level, after checking the section against the levels it should hold
    (RBL minus REF at the source), its first 'checks' slots against CHECKS_MV, and the staircase against its step."""
    if len(found) != len(levels):
        raise waves.WaveError(f"{len(found)} decisions, not {len(levels)}")
    if checks and found[0][1]:
        raise waves.WaveError(f"RBL {found[0][0]:.1f} mV above REF gave Q = 1")
    for (difference, _), level in zip(found, levels):
        if abs(difference - level) > DRIFT_TOLERANCE_MV:
            raise waves.WaveError(f"an input difference of {difference:.3f} mV where the staircase has {level:.3f} mV")
    staircase = found[checks:]
    for (before, _), (after, _) in zip(staircase, staircase[1:]):
        if abs(after - before - step) > STEP_TOLERANCE * step:
            raise waves.WaveError(f"a staircase step of {after - before:.3f} mV from {before:.3f} mV")
    if not staircase[0][1] and staircase[-1][1]:
        raise waves.WaveError("the staircase starts at Q = 0 and ends at Q = 1, the wrong way round")
    return staircase


def offset_mv(staircase):
    """Middle of the band where the decisions of one staircase turn from Q = 1 to Q = 0, on RBL minus REF
    as the lines stood at isolation."""
    bits = {bit for _, bit in staircase}
    if len(bits) == 1:
        raise OutsideStaircase(f"the whole staircase gives Q = {int(bits.pop())}, so the offset lies outside it")
    first_zero = min(difference for difference, bit in staircase if not bit)
    last_one = max(difference for difference, bit in staircase if bit)
    return (first_zero + last_one) / 2


def resolves(offset, decided):
    """Whether every decision at least RESOLUTION_MV from the offset went the right way."""
    return all(bit == (difference < offset) for difference, bit in decided if abs(difference - offset) >= RESOLUTION_MV)


def level_offset(coarse, fine, index, amplifier):
    """Offset and resolution of one amplifier at common level LEVELS[index] from the decisions of both runs."""
    size = slots()
    coarse, fine = coarse[index * size:(index + 1) * size], fine[index * size:(index + 1) * size]
    rough = checked(coarse, coarse_mv(), COARSE_STEP_MV, checks=1)
    start = fine_start_mv([bit for _, bit in rough])
    steps = checked(fine, fine_mv(start), FINE_STEP_MV, checks=len(CHECKS_MV))
    if len({bit for _, bit in rough}) == 1:
        raise OutsideStaircase(f"the coarse staircase gives Q = {int(rough[0][1])} throughout")
    try:
        offset = offset_mv(steps)
    except OutsideStaircase as error:
        raise waves.WaveError(f"amplifier {amplifier} at {LEVELS[index]}: {error}, against its coarse decisions") \
            from None
    return offset, resolves(offset, rough + steps)


def kicks_mv(record, vdd, index):
    """Rise of the RBL-side and REF-side inputs of amplifier 0 from their lines just before isolation to just before
    SAE, in the first decision of one level."""
    time = waves.signal(record, "time")
    iso, sae = waves.signal(record, "iso"), waves.signal(record, "sae")
    rise = waves.crossing(time, sae, vdd / 2, "rise", after=section_start(index))
    opened = waves.crossing(time, iso, 0.1 * vdd, "rise", after=rise - PERIOD / 2, before=rise) - EDGE
    # SAE's rise drags the gates down, so they are read as it starts
    settled = waves.crossing(time, sae, 0.05 * vdd, "rise", after=opened, before=rise)
    found = []
    for line, gate in (("rbl0", "xsense0.gp"), ("ref", "xsense0.gn")):
        before = waves.value_at(time, waves.signal(record, line), opened)
        found.append(1000 * (waves.value_at(time, waves.signal(record, gate), settled) - before))
    return found


def enable_to_q_ns(record, vdd, index):
    """SAE rise to Q0 rise for -5 mV after +100 mV, and to QB0 rise for +5 mV after that, the slower of the two,
    or None when either decision went the same way as the one before it."""
    time = waves.signal(record, "time")
    sae = waves.signal(record, "sae")
    delays = []
    for slot, output in ((1, "q0"), (2, "qb0")):
        start = section_start(index) + slot * PERIOD
        rise = waves.crossing(time, sae, vdd / 2, "rise", after=start, before=start + PERIOD)
        try:
            latched = waves.crossing(time, waves.signal(record, output), vdd / 2, "rise", after=rise,
                                     before=start + PERIOD)
        except waves.WaveError:
            return None
        delays.append(1e9 * (latched - rise))
    return max(delays)


def input_cap_ff(record):
    """Charge into the RBL input of amplifier 0 over the 100 mV step of slot 0, over the step."""
    time = waves.signal(record, "time")
    current, line = waves.signal(record, "i(vinput)"), waves.signal(record, "rbl0")
    begin, end = CAP_WINDOW
    inside = (time > begin) & (time < end)
    points = np.concatenate(([begin], time[inside], [end]))
    values = np.interp(points, time, current)
    charge = float(np.sum(np.diff(points) * (values[1:] + values[:-1]) / 2))
    swing = waves.value_at(time, line, end) - waves.value_at(time, line, begin)
    if swing < 0.5 * CAP_STEP_MV / 1000:
        raise waves.WaveError(f"RBL0 rose {1000 * swing:.1f} mV over the capacitance step, not {CAP_STEP_MV:.0f} mV")
    return 1e15 * charge / swing


def levels_run(record):
    """The common levels that the run holds: the first SAMPLED_LEVELS in a mismatch sample, else all three."""
    sampled = waves.signal(record, "sampled")
    if np.all(sampled > 0.5):
        return LEVELS[:SAMPLED_LEVELS]
    if np.all(sampled < 0.5):
        return LEVELS
    raise waves.WaveError("the sample flag of the deck changes during the run")


def figures(coarse_record, record, vdd):
    levels = levels_run(record)
    if levels_run(coarse_record) != levels:
        raise waves.WaveError("the two runs hold different common levels")
    result = {"input_cap_ff": input_cap_ff(record)}
    offsets = {}
    for amplifier in range(AMPLIFIERS):
        coarse, fine = decisions(coarse_record, vdd, amplifier), decisions(record, vdd, amplifier)
        for found in (coarse, fine):
            if len(found) != slots() * len(levels):
                raise waves.WaveError(f"{len(found)} decisions of amplifier {amplifier}, not {slots() * len(levels)}")
        for index, name in enumerate(levels):
            # a mismatch sample can put one offset beyond the staircase and leave the others inside it
            try:
                offsets[amplifier, name], resolved = level_offset(coarse, fine, index, amplifier)
            except OutsideStaircase:
                continue
            if amplifier == 0:
                result[f"offset_{name}_mv"] = offsets[0, name]
                result[f"resolves_{name}"] = int(resolved)
    for index, name in enumerate(levels):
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
    if "offset_vdd_mv" in result:
        result["latch_offset_cal_mv"] = result["offset_vdd_mv"]
    for name, prefix in SPREADS.items():
        found = [offsets[amplifier, name] for amplifier in range(AMPLIFIERS) if (amplifier, name) in offsets]
        for amplifier in range(AMPLIFIERS):
            if (amplifier, name) in offsets:
                result[f"{prefix}_offset{amplifier}_mv"] = offsets[amplifier, name]
        # the mean and spread stand for all eight or for none
        if len(found) == AMPLIFIERS:
            result[f"{prefix}_offset_mean_mv"] = float(np.mean(found))
            result[f"{prefix}_offset_sigma_mv"] = float(np.std(found, ddof=1))
    return result


if __name__ == "__main__":
    if sys.argv[1:] == ["--pwl"]:
        coarse, ref, fines = pwl()
        print("\n\n".join([coarse, ref, *fines]))
    else:
        post.main("offset", figures, records=("offset_coarse", "offset"))

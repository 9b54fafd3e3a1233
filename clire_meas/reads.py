"""Events and levels of one read in the macro benches."""

from . import waves

SHARE_CLOSING = 0.9
FREEZE = 0.1
LATCH = 0.1


def events(record, schedule, cycle, row, vdd):
    """Times of one read's RWL rise and fall, share closing, SAE rise and the next clock edge."""
    time = waves.signal(record, "time")
    start = schedule.rises[cycle]
    if cycle + 1 >= len(schedule.rises):
        raise waves.WaveError(f"read in cycle {cycle} has no next edge")
    edge = schedule.rises[cycle + 1]
    wordline = waves.signal(record, f"xdut.rwl{row}")
    found = {"start": start, "edge": edge}
    found["rwl_rise"] = waves.crossing(time, wordline, vdd / 2, "rise", after=start, before=edge)
    found["rwl_fall"] = waves.crossing(time, wordline, vdd / 2, "fall", after=found["rwl_rise"], before=edge)
    found["share"] = waves.crossing(time, waves.signal(record, "xdut.share_n"), SHARE_CLOSING * vdd, "fall",
                                    after=found["rwl_rise"], before=edge)
    # the amplifier inputs freeze as the isolation switches start to open, before SAE rises
    found["freeze"] = waves.crossing(time, waves.signal(record, "xdut.iso"), FREEZE * vdd, "rise", after=found["share"], before=edge)
    # the inputs are sampled as SAE starts to rise, isolated and kicked but not yet driven by the latch
    found["latch"] = waves.crossing(time, waves.signal(record, "xdut.sae"), LATCH * vdd, "rise", after=found["freeze"], before=edge)
    found["sae"] = waves.crossing(time, waves.signal(record, "xdut.sae"), vdd / 2, "rise", after=found["share"], before=edge)
    if not found["rwl_fall"] < found["share"] < found["freeze"] < found["latch"] < found["sae"]:
        raise waves.WaveError(f"read in cycle {cycle}: RWL fall, share, isolation and SAE are out of order")
    return found


def level(record, name, when):
    return waves.value_at(waves.signal(record, "time"), waves.signal(record, name), when)


def midpoint(record, times):
    """Mean of the two halves after RWL fell and before the share closed."""
    return (level(record, "xdut.ref_a", times["share"]) + level(record, "xdut.ref_b", times["share"])) / 2


def sampled_reference(record, times, bit):
    """The bitline level at which amplifier bit would see no input.

    That is its bitline as the cells left it (RWL fallen, share not yet closed) plus its REF input
    over its RBL input at latch enable. Lag, share error and the isolation switches' turn-off kicks
    are all in it, and a kick common to both inputs cancels.
    """
    when = times["latch"]
    inputs = level(record, f"xdut.xsense{bit}.gn", when) - level(record, f"xdut.xsense{bit}.gp", when)
    return level(record, f"xdut.rbl{bit}", times["share"]) + inputs


def reference_error_mv(record, times):
    """Mean over the 16 amplifiers of the reference that each samples, minus the midpoint."""
    sampled = [sampled_reference(record, times, bit) for bit in range(16)]
    return (sum(sampled) / len(sampled) - midpoint(record, times)) * 1e3


def reference_spread_mv(record, times):
    """Largest minus smallest sampled reference over the 16 amplifiers."""
    sampled = [sampled_reference(record, times, bit) for bit in range(16)]
    return (max(sampled) - min(sampled)) * 1e3


def halves_apart_mv(record, times):
    """REF_A minus REF_B as the isolation switches begin to open."""
    return (level(record, "xdut.ref_a", times["freeze"]) - level(record, "xdut.ref_b", times["freeze"])) * 1e3


def margin_mv(record, times, word):
    """Worst input difference of the 16 amplifiers at latch enable, positive on the side of the stored bit."""
    worst = None
    for bit in range(16):
        when = times["latch"]
        inputs = level(record, f"xdut.xsense{bit}.gn", when) - level(record, f"xdut.xsense{bit}.gp", when)
        margin = inputs if word >> bit & 1 else -inputs
        worst = margin if worst is None else min(worst, margin)
    return worst * 1e3


def swing_mv(record, times, bit, before=0.1e-9):
    """Fall of RBL bit from its precharged level, taken just before RWL rises, to latch enable."""
    precharged = level(record, f"xdut.rbl{bit}", times["rwl_rise"] - before)
    return (precharged - level(record, f"xdut.rbl{bit}", times["latch"])) * 1e3


def word(record, times, vdd, before=0.5e-9):
    """DOUT just before the next rising edge."""
    return sum((level(record, f"dout{bit}", times["edge"] - before) > vdd / 2) << bit for bit in range(16))


def bits_correct(found, expected):
    return 16 - bin((found ^ expected) & 0xFFFF).count("1")

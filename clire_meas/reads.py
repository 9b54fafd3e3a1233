"""Events and levels of one read in the macro benches."""

from pathlib import Path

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


def tagged_read(record, schedule, tag, vdd):
    """Events of the one read tagged tag in the schedule."""
    found = schedule.index(tag)
    if len(found) != 1 or schedule.cycles[found[0]].op != "read":
        raise waves.WaveError(f"the schedule has no single read tagged {tag}")
    cycle = found[0]
    return events(record, schedule, cycle, schedule.cycles[cycle].addr, vdd)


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


def require_ready(record, schedule, vdd):
    """Fail unless READY is high at the rising edge that takes the schedule's first access."""
    first = schedule.first_access()
    if level(record, "ready", schedule.rises[first]) < vdd / 2:
        raise waves.WaveError(f"READY is low at the first access (cycle {first})")
    return first


def require_word(record, times, vdd, expected, what):
    found = word(record, times, vdd)
    if found != expected:
        raise waves.WaveError(f"{what} read 0x{found:04X} where 0x{expected:04X} was written")
    return found


CODE_PINS = [f"tc{bit}" for bit in range(4)]


def code_at(record, when, vdd):
    return sum((level(record, pin, when) > vdd / 2) << bit for bit, pin in enumerate(CODE_PINS))


def inputs_mv(record, times):
    """REF input minus RBL input of each of the 16 amplifiers at latch enable."""
    when = times["latch"]
    return [(level(record, f"xdut.xsense{bit}.gn", when) - level(record, f"xdut.xsense{bit}.gp", when)) * 1e3
            for bit in range(16)]


def calibration_reads(record, schedule, vdd, rows=(0, 1)):
    """(cycle, row) of every read of the search, from the reset release until READY rises.

    A cycle counts as a calibration read when the read wordline of one of the search's rows rises in it.
    """
    time = waves.signal(record, "time")
    release = schedule.release()
    ready = waves.crossing(time, waves.signal(record, "ready"), vdd / 2, "rise", after=release)
    found = []
    for cycle, start in enumerate(schedule.rises[:-1]):
        if not release < start < ready:
            continue
        edge = schedule.rises[cycle + 1]
        risen = []
        for row in rows:
            try:
                waves.crossing(time, waves.signal(record, f"xdut.rwl{row}"), vdd / 2, "rise", after=start, before=edge)
                risen.append(row)
            except waves.WaveError:
                pass
        if len(risen) > 1:
            raise waves.WaveError(f"rows {risen} are read together in cycle {cycle}")
        found += [(cycle, row) for row in risen]
    if not found:
        raise waves.WaveError("the search made no calibration read")
    return found


def calibration_record(record, schedule, vdd):
    """Code, row, votes and the amplifiers' inputs of every calibration read, in the order of the search.

    A vote is an amplifier whose output went high, that is, one that found REF above its bitline.
    """
    found = []
    for cycle, row in calibration_reads(record, schedule, vdd):
        times = events(record, schedule, cycle, row, vdd)
        inputs = inputs_mv(record, times)
        mean = sum(inputs) / len(inputs)
        sigma = (sum((value - mean) ** 2 for value in inputs) / (len(inputs) - 1)) ** 0.5
        latched = word(record, times, vdd)
        middle = midpoint(record, times)
        lines = [(level(record, f"xdut.rbl{bit}", times["share"]) - middle) * 1e3 for bit in range(16)]
        found.append({"cycle": cycle, "row": row, "code": code_at(record, times["sae"], vdd),
                      "votes": bin(latched).count("1"), "word": latched, "inputs_mv": inputs, "lines_mv": lines,
                      "input_mean_mv": mean, "input_sigma_mv": sigma, "line_mean_mv": sum(lines) / len(lines),
                      "error_mv": reference_error_mv(record, times)})
    return found


def calibration_figures(reads_found):
    """Figures cal1_... calN_... of the calibration reads, numbered in the order of the search."""
    names = ("row", "code", "votes", "error_mv", "input_mean_mv", "input_sigma_mv", "line_mean_mv")
    return {f"cal{number}_{name}": read[name] for number, read in enumerate(reads_found, start=1) for name in names}


def write_calibration_csv(path, reads_found):
    """One line per amplifier and calibration read: read number, cycle, row, code, bit, input, line and vote.

    The line is the amplifier's bitline at the share minus the halves' midpoint there.
    """
    lines = ["read,cycle,row,code,bit,input_mv,line_mv,vote"]
    for number, read in enumerate(reads_found, start=1):
        for bit, (value, line) in enumerate(zip(read["inputs_mv"], read["lines_mv"])):
            lines.append(f"{number},{read['cycle']},{read['row']},{read['code']},{bit},{value:.4f},{line:.4f},"
                         f"{read['word'] >> bit & 1}")
    Path(path).write_text("\n".join(lines) + "\n")

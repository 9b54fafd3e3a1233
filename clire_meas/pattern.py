"""bits_correct of the pattern bench: every read word sampled just before the next rising edge."""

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


def figures(record, schedule, vdd):
    correct, ready = bits_correct(record, schedule, vdd)
    swing_low, swing_high = fresh_swings(record, schedule, vdd)
    edge_margin, bitline_gap = timing.write_timing(record, schedule, vdd)
    return {"bits_correct": correct, "ready_cycles": ready, "write_edge_margin_ns": edge_margin,
            "wbl_after_wwl_ns": bitline_gap, "swing1_low_mv": swing_low, "swing1_high_mv": swing_high}


if __name__ == "__main__":
    post.main("pattern", lambda record, vdd: figures(record, stimulus.pattern(), vdd))

"""Retention figures: margin and bits of the held word after 10 us and 20 us, and REF against the midpoint."""

from . import post, reads, stimulus, waves


def figures(record, schedule, vdd):
    reads.require_ready(record, schedule, vdd)
    expected = schedule.reads()
    found = {}
    for tag, suffix in (("hold", ""), ("hold2", "_20us")):
        cycles = [read for read in expected if schedule.cycles[read[0]].tag == tag]
        if len(cycles) != 1:
            raise waves.WaveError(f"the schedule has {len(cycles)} reads tagged {tag}")
        cycle, row, word = cycles[0]
        times = reads.events(record, schedule, cycle, row, vdd)
        found[f"margin{suffix}_mv"] = reads.margin_mv(record, times, word)
        found[f"bits_correct{suffix}"] = reads.bits_correct(reads.word(record, times, vdd), word)
        found[f"reference_error{suffix}_mv"] = reads.reference_error_mv(record, times)
    return found


if __name__ == "__main__":
    post.main("retention", lambda record, vdd: figures(record, stimulus.retention(), vdd))

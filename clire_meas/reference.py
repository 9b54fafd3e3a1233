"""Reference error at the reset code and after the start-up search."""

from . import post, reads, stimulus, waves


def figures(record, schedule, vdd):
    found = {}
    for tag in ("untrimmed", "trimmed"):
        cycles = [read for read in schedule.reads() if schedule.cycles[read[0]].tag == tag]
        if len(cycles) != 1:
            raise waves.WaveError(f"the schedule has {len(cycles)} reads tagged {tag}")
        cycle, row, word = cycles[0]
        times = reads.events(record, schedule, cycle, row, vdd)
        error = reads.reference_error_mv(record, times)
        found[f"{tag}_error_mv"] = abs(error)
        found[f"{tag}_signed_mv"] = error
        found[f"{tag}_spread_mv"] = reads.reference_spread_mv(record, times)
        found[f"{tag}_halves_apart_mv"] = reads.halves_apart_mv(record, times)
        found[f"{tag}_bits_correct"] = reads.bits_correct(reads.word(record, times, vdd), word)
    return found


if __name__ == "__main__":
    post.main("reference", lambda record, vdd: figures(record, stimulus.reference(), vdd))

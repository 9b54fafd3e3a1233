"""Read access on the far row and column: RWL rise to DOUT15, and the phases of the read."""

from . import post, reads, stimulus, waves

COLUMN = 15


def figures(record, schedule, vdd):
    reads.require_ready(record, schedule, vdd)
    time = waves.signal(record, "time")
    accesses = [read for read in schedule.reads() if schedule.cycles[read[0]].tag == "access"]
    if len(accesses) < 2:
        raise waves.WaveError("the schedule has fewer than two access reads")
    access, develop, to_sae, to_latch, correct, swing = [], [], [], [], 0, None
    previous = None
    for cycle, row, word in accesses:
        times = reads.events(record, schedule, cycle, row, vdd)
        bit = word >> COLUMN & 1
        develop.append(times["rwl_fall"] - times["rwl_rise"])
        to_sae.append(times["sae"] - times["rwl_fall"])
        correct += reads.bits_correct(reads.word(record, times, vdd), word)
        if word == 0xFFFF:
            swing = reads.swing_mv(record, times, COLUMN)
        if previous is not None and bit != previous:
            dout = waves.crossing(time, waves.signal(record, f"dout{COLUMN}"), vdd / 2, "rise" if bit else "fall",
                                  after=times["sae"], before=times["edge"])
            latch = waves.crossing(time, waves.signal(record, f"xdut.{'sb' if bit else 's'}{COLUMN}"), vdd / 2, "fall",
                                   after=times["sae"], before=times["edge"])
            access.append(dout - times["rwl_rise"])
            to_latch.append(latch - times["sae"])
        previous = bit
    if not access or swing is None:
        raise waves.WaveError("no read changed the far column, or no read of all ones")
    return {"access_ns": max(access) * 1e9, "develop_ns": max(develop) * 1e9, "swing1_mv": swing,
            "rwl_fall_to_sae_ns": max(to_sae) * 1e9, "sae_to_q_ns": max(to_latch) * 1e9,
            "bits_correct": correct}


if __name__ == "__main__":
    post.main("read_access", lambda record, vdd: figures(record, stimulus.read_access(), vdd))

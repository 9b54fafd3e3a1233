"""Retention margin of the array alone: each data read bitline against the replica midpoint after the develop."""

import numpy as np

from . import post, waves

COLUMNS = 16
ROW = 5
# the bitlines stop moving once RWL is below the read device's threshold
SAMPLE_LEVEL = 0.1


def written_word(record, vdd):
    """The word on the write bitlines in the middle of row 5's write pulse."""
    time = waves.signal(record, "time")
    wordline = waves.signal(record, f"wwl{ROW}")
    rise = waves.crossing(time, wordline, vdd / 2, "rise")
    fall = waves.crossing(time, wordline, vdd / 2, "fall", after=rise)
    middle = (rise + fall) / 2
    word = 0
    for column in range(COLUMNS):
        if waves.value_at(time, waves.signal(record, f"wbl{column}"), middle) > vdd / 2:
            word |= 1 << column
    if word in (0, (1 << COLUMNS) - 1):
        raise waves.WaveError(f"the written word {word:#06x} lacks ones or zeros")
    return word, fall


def read_margins(record, row, word, columns, written, vdd):
    """Each data read bitline of one develop of row against the mean of R0BL and R1BL, taken as RWL has fallen."""
    time = waves.signal(record, "time")
    wordline = waves.signal(record, f"rwl{row}")
    rise = waves.crossing(time, wordline, vdd / 2, "rise", after=written)
    fall = waves.crossing(time, wordline, vdd / 2, "fall", after=rise)
    sample = waves.crossing(time, wordline, SAMPLE_LEVEL * vdd, "fall", after=fall)

    def level(name):
        return waves.value_at(time, waves.signal(record, name), sample)

    middle = (level("r0bl") + level("r1bl")) / 2
    margins, data = {1: [], 0: []}, {1: [], 0: []}
    for column in range(columns):
        bit = word >> column & 1
        bitline = level(f"rbl{column}")
        data[bit].append(bitline)
        margins[bit].append(middle - bitline if bit else bitline - middle)
    found = {
        "margin_mv": float(np.min(margins[0] + margins[1])) * 1e3,
        "margin1_mv": float(np.min(margins[1])) * 1e3,
        "margin0_mv": float(np.min(margins[0])) * 1e3,
        "midpoint_v": middle,
        "develop_ns": (fall - rise) * 1e9,
        "hold_us": (rise - written) * 1e6,
    }
    return found, data, rise


def figures(record, vdd):
    word, written = written_word(record, vdd)
    return read_margins(record, ROW, word, COLUMNS, written, vdd)[0]


if __name__ == "__main__":
    post.main("array", figures)

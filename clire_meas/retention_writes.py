"""Retention of row 5 while row 4 is written with the opposite data in every cycle of the hold."""

import re

import numpy as np

from . import array, post, stimulus, waves

HELD = 5
WRITTEN = 4


def columns(record):
    """Number of data columns, each with its write and its read bitline."""
    found = {}
    for line in ("wbl", "rbl"):
        found[line] = sorted(int(match.group(1)) for name in record if (match := re.fullmatch(line + r"(\d+)", name)))
    if not found["rbl"] or found["rbl"] != found["wbl"] or found["rbl"] != list(range(len(found["rbl"]))):
        raise waves.WaveError(f"write bitlines {found['wbl']} and read bitlines {found['rbl']} do not pair up from 0")
    return len(found["rbl"])


def pulses(time, values, vdd):
    """Rise and fall times of every pulse through vdd/2 that ends inside the record."""
    above = values > vdd / 2
    rises = np.nonzero(~above[:-1] & above[1:])[0]
    falls = np.nonzero(above[:-1] & ~above[1:])[0]
    falls = falls[falls > rises[0]] if len(rises) else falls

    def at(indices):
        t0, t1, v0, v1 = time[indices], time[indices + 1], values[indices], values[indices + 1]
        return t0 + (vdd / 2 - v0) * (t1 - t0) / (v1 - v0)

    count = min(len(rises), len(falls))
    return at(rises[:count]), at(falls[:count])


def words(record, middles, count, vdd):
    """Word on the write bitlines and the replica write levels at each of the given times."""
    time = waves.signal(record, "time")
    found = np.zeros(len(middles), dtype=int)
    for column in range(count):
        found |= (np.interp(middles, time, waves.signal(record, f"wbl{column}")) > vdd / 2).astype(int) << column
    r0 = np.interp(middles, time, waves.signal(record, "r0wbl")) > vdd / 2
    r1 = np.interp(middles, time, waves.signal(record, "r1wbl")) > vdd / 2
    return found, r0, r1


def figures(record, vdd):
    time = waves.signal(record, "time")
    count = columns(record)
    full = (1 << count) - 1

    rises, falls = pulses(time, waves.signal(record, f"wwl{HELD}"), vdd)
    if len(rises) != 1:
        raise waves.WaveError(f"row {HELD} is written {len(rises)} times, not once")
    held, r0, r1 = words(record, (rises + falls) / 2, count, vdd)
    word = int(held[0])
    if word in (0, full):
        raise waves.WaveError(f"the held word {word:#x} lacks ones or zeros")
    if r0[0] or not r1[0]:
        raise waves.WaveError(f"row {HELD}'s replicas are not written 0 and 1")
    written = float(falls[0])

    found, data, rise = array.read_margins(record, HELD, word, count, written, vdd)

    # every cycle of the hold writes row 4 with the opposite word and its replicas
    starts, ends = pulses(time, waves.signal(record, f"wwl{WRITTEN}"), vdd)
    inside = (starts > written) & (ends < rise)
    starts, ends = starts[inside], ends[inside]
    if len(starts) == 0:
        raise waves.WaveError(f"row {WRITTEN} is never written during the hold")
    gaps = np.diff(np.concatenate(([written], starts, [rise])))
    if np.max(gaps) > 1.5 * stimulus.PERIOD:
        raise waves.WaveError(f"a cycle of the hold writes no row ({np.max(gaps) * 1e9:.1f} ns without a write)")
    others, r0, r1 = words(record, (starts + ends) / 2, count, vdd)
    wrong = np.nonzero((others != (~word & full)) | r0 | ~r1)[0]
    if len(wrong):
        raise waves.WaveError(f"{len(wrong)} writes of row {WRITTEN} do not carry the opposite word and the replica levels")

    found["ref_shift_mv"] = float(found["midpoint_v"] - (np.mean(data[1]) + np.mean(data[0])) / 2) * 1e3
    found["writes"] = len(starts)
    return found


if __name__ == "__main__":
    post.main("retention_writes", figures)

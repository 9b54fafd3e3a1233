"""Supply power over the alternating write and read cycles."""

import numpy as np

from . import post, reads, stimulus, waves


def power_mw(record, schedule, vdd):
    cycles = schedule.index("power")
    if not cycles or cycles[-1] + 1 >= len(schedule.rises):
        raise waves.WaveError("the schedule has no complete power cycles")
    start, end = schedule.rises[cycles[0]], schedule.rises[cycles[-1] + 1]
    time, current = waves.signal(record, "time"), waves.signal(record, "i(vsupply)")
    if time[0] > start or time[-1] < end:
        raise waves.WaveError("the record does not cover the power cycles")
    inside = (time > start) & (time < end)
    grid = np.concatenate(([start], time[inside], [end]))
    values = np.interp(grid, time, current)
    charge = np.sum((values[1:] + values[:-1]) / 2 * np.diff(grid))
    # the supply source's current flows into its positive node, so delivered charge is negative
    return -charge / (end - start) * vdd * 1e3


def figures(record, schedule, vdd):
    reads.require_ready(record, schedule, vdd)
    return {"power_mw": power_mw(record, schedule, vdd)}


if __name__ == "__main__":
    post.main("power", lambda record, vdd: figures(record, stimulus.power(), vdd))

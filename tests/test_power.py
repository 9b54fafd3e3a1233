import numpy as np
import pytest

from clire_meas import power, stimulus, waves

VDD = 1.8


def record(schedule, current):
    time = np.arange(0, schedule.end, 0.05e-9)
    return {"time": time, "i(vsupply)": current(time)}


def test_constant_draw():
    schedule = stimulus.power()
    # the source's current is negative while it delivers power
    assert power.power_mw(record(schedule, lambda t: np.full(t.size, -100e-6)), schedule, VDD) == pytest.approx(0.18, rel=1e-3)


def test_only_the_power_cycles_count():
    schedule = stimulus.power()
    start = schedule.rises[schedule.index("power")[0]]
    draw = lambda t: np.where(t < start, -1e-3, -50e-6)
    assert power.power_mw(record(schedule, draw), schedule, VDD) == pytest.approx(0.09, rel=1e-2)


def test_missing_current_fails():
    schedule = stimulus.power()
    data = record(schedule, lambda t: np.zeros(t.size))
    del data["i(vsupply)"]
    with pytest.raises(waves.WaveError):
        power.power_mw(data, schedule, VDD)


def test_short_record_fails():
    schedule = stimulus.power()
    data = record(schedule, lambda t: np.zeros(t.size))
    data = {name: values[: values.size // 2] for name, values in data.items()}
    with pytest.raises(waves.WaveError):
        power.power_mw(data, schedule, VDD)


def test_ready_low_at_the_power_cycles_fails():
    schedule = stimulus.power()
    data = record(schedule, lambda t: np.full(t.size, -100e-6))
    data["ready"] = np.zeros(data["time"].size)
    with pytest.raises(waves.WaveError):
        power.figures(data, schedule, VDD)


def test_ready_high_gives_the_power():
    schedule = stimulus.power()
    data = record(schedule, lambda t: np.full(t.size, -100e-6))
    data["ready"] = np.full(data["time"].size, VDD)
    assert power.figures(data, schedule, VDD)["power_mw"] == pytest.approx(0.18, rel=1e-3)

import pytest

from clire_meas import read_access, stimulus, waves

import macro_record
from macro_record import VDD


def levels(schedule, swing=0.35):
    reads = {cycle: word for cycle, _, word in schedule.reads()}

    def at(index):
        word = reads[index]
        bitlines = {bit: VDD - swing if word >> bit & 1 else VDD - 0.01 for bit in range(16)}
        return (VDD - 0.01, VDD - swing, VDD - swing / 2, bitlines, word)
    return at


def test_known_access_and_phases():
    schedule = stimulus.read_access()
    record = macro_record.add_latch(macro_record.build(schedule, levels(schedule)))
    found = read_access.figures(record, schedule, VDD)
    # RWL rises through vdd/2 at 10.525 ns after the edge and DOUT 1.6 ns after the 12.1 ns SAE ramp starts
    assert found["access_ns"] == pytest.approx(12.1 + 0.5 + 0.02 - 10.525, abs=0.03)
    assert found["develop_ns"] == pytest.approx(1.0, abs=0.01)
    assert found["rwl_fall_to_sae_ns"] == pytest.approx(0.6, abs=0.01)
    assert found["sae_to_q_ns"] == pytest.approx(0.2, abs=0.05)
    assert found["swing1_mv"] == pytest.approx(350, abs=1)
    assert found["bits_correct"] == 96


def test_smaller_swing_is_seen():
    schedule = stimulus.read_access()
    record = macro_record.add_latch(macro_record.build(schedule, levels(schedule, swing=0.2)))
    assert read_access.figures(record, schedule, VDD)["swing1_mv"] == pytest.approx(200, abs=1)


def test_no_latch_outputs_fail():
    schedule = stimulus.read_access()
    record = macro_record.build(schedule, levels(schedule))
    with pytest.raises(waves.WaveError):
        read_access.figures(record, schedule, VDD)

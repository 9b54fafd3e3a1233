import numpy as np
import pytest

from clire_meas import pattern, stimulus, waves

VDD = 1.8


def ideal(schedule, latency=16e-9, ready_cycle=11, flip=None):
    """Outputs as the macro should give them: each read's word from latency after its edge, held to the next read."""
    time = np.arange(0, schedule.end, 0.1e-9)
    dout = np.zeros((16, time.size))
    for cycle, _, expected in schedule.reads():
        word = expected or 0
        if flip and cycle == flip[0]:
            word ^= 1 << flip[1]
        start = schedule.rises[cycle] + latency
        for bit in range(16):
            dout[bit, time >= start] = VDD * (word >> bit & 1)
    release = schedule.release()
    edges = [rise for rise in schedule.rises if rise > release]
    ready = np.where(time >= edges[ready_cycle - 1] + 0.5e-9, VDD, 0.0)
    return {"time": time, "ready": ready} | {f"dout{bit}": dout[bit] for bit in range(16)}


def test_all_correct():
    schedule = stimulus.pattern()
    assert pattern.bits_correct(ideal(schedule), schedule, VDD) == (512, 11)


def test_one_wrong_bit_in_either_pattern():
    schedule = stimulus.pattern()
    reads = [read[0] for read in schedule.reads()]
    assert pattern.bits_correct(ideal(schedule, flip=(reads[3], 7)), schedule, VDD)[0] == 511
    assert pattern.bits_correct(ideal(schedule, flip=(reads[-1], 0)), schedule, VDD)[0] == 511


def test_data_one_cycle_late_is_wrong():
    schedule = stimulus.pattern()
    correct, _ = pattern.bits_correct(ideal(schedule, latency=21e-9), schedule, VDD)
    assert correct < 512 - 100


def test_ready_late_fails():
    schedule = stimulus.pattern()
    with pytest.raises(waves.WaveError):
        pattern.bits_correct(ideal(schedule, ready_cycle=40), schedule, VDD)


def test_missing_vector_fails():
    schedule = stimulus.pattern()
    record = ideal(schedule)
    del record["dout9"]
    with pytest.raises(waves.WaveError):
        pattern.bits_correct(record, schedule, VDD)


def test_short_record_fails():
    schedule = stimulus.pattern()
    record = {name: values[: values.size // 2] for name, values in ideal(schedule).items()}
    with pytest.raises(waves.WaveError):
        pattern.bits_correct(record, schedule, VDD)


def test_fresh_swings_lowest_and_highest_in_either_order():
    import macro_record
    schedule = stimulus.pattern()
    reads = [cycle for cycle, _, _ in schedule.reads()]
    expected = {cycle: word for cycle, _, word in schedule.reads()}
    for weak, strong in ((reads[0], reads[-1]), (reads[-1], reads[0])):
        def levels(index):
            swing = 0.26 if index == weak else 0.39 if index == strong else 0.3
            word = expected[index]
            bitlines = {bit: VDD - swing if word >> bit & 1 else VDD - 0.01 for bit in range(16)}
            return (VDD - 0.01, VDD - swing, VDD - swing / 2, bitlines, word)
        record = macro_record.build(schedule, levels)
        low, high = pattern.fresh_swings(record, schedule, VDD)
        assert low == pytest.approx(260, abs=2) and high == pytest.approx(390, abs=2)


def test_fresh_swings_need_the_bitlines():
    import macro_record
    schedule = stimulus.pattern()
    expected = {cycle: word for cycle, _, word in schedule.reads()}
    record = macro_record.build(schedule, lambda index: (VDD, VDD - 0.3, VDD - 0.15, {}, expected[index]))
    del record["xdut.rbl3"]
    with pytest.raises(waves.WaveError):
        pattern.fresh_swings(record, schedule, VDD)


def test_midpoint_margins_find_a_weak_one_beyond_the_midpoint():
    import macro_record
    schedule = stimulus.pattern()
    checked = [cycle for cycle, _, _ in schedule.reads() if schedule.cycles[cycle].tag == "check"]
    expected = {cycle: word for cycle, _, word in schedule.reads()}
    weak_cycle, weak_bit = checked[5], next(bit for bit in range(16) if expected[checked[5]] >> bit & 1)

    def levels(index):
        word = expected[index]
        bitlines = {}
        for bit in range(16):
            swing = 0.30 if word >> bit & 1 else 0.01
            if (index, bit) == (weak_cycle, weak_bit):
                swing = 0.14
            bitlines[bit] = VDD - swing
        return (VDD - 0.01, VDD - 0.30, VDD - 0.155, bitlines, word)

    record = macro_record.build(schedule, levels)
    found = pattern.midpoint_margins(record, schedule, VDD)
    assert len(found) == 16 * len(checked)
    one, zero = pattern.worst_margins(found)
    assert one == pytest.approx(-15, abs=1) and zero == pytest.approx(145, abs=1)
    worst = min((entry for entry in found if entry[3]), key=lambda entry: entry[5])
    assert worst[0] == weak_cycle and worst[2] == weak_bit


def test_worst_margins_need_both_levels():
    with pytest.raises(waves.WaveError):
        pattern.worst_margins([(3, 0, bit, 1, 1, 100.0) for bit in range(16)])


def test_trimmed_reference_gives_the_code_and_the_shared_ref_against_the_midpoint():
    import macro_record
    schedule = stimulus.pattern()
    expected = {cycle: word for cycle, _, word in schedule.reads()}
    first = schedule.first_access()

    def levels(index):
        word = expected.get(index, 0)
        bitlines = {bit: VDD - (0.30 if word >> bit & 1 else 0.01) for bit in range(16)}
        shift = -0.025 if index < first + 20 else 0.012
        return (VDD - 0.01, VDD - 0.30, VDD - 0.155 + shift, bitlines, word)

    record = macro_record.build(schedule, levels, codes=lambda index: 8 if index < first - 2 else 5,
                                ready_cycle=first - 1)
    code, low, high = pattern.trimmed_reference(record, schedule, VDD)
    assert code == 5
    assert low == pytest.approx(-25, abs=0.5) and high == pytest.approx(12, abs=0.5)

import pytest

from clire_meas import reads, stimulus, trim, waves

import macro_record
from macro_record import READY_CYCLE, SEARCH, VDD

# the code that each calibration read of the synthetic search shows, 8, 4 or 12, and so on
CAL_CODES = {4: 8, 5: 8, 6: 4, 7: 4, 8: 6, 9: 6, 10: 5, 11: 5}


def make(schedule, best=5, step=7.5, searched=6, cal_offset=-4.0, steps=None, votes=5):
    forced = {index: cycle.code for index, cycle in enumerate(schedule.cycles) if cycle.force}

    def codes(index):
        if index in forced:
            return forced[index]
        if index < 2:
            return 8
        return CAL_CODES.get(index, 8) if index < READY_CYCLE else searched

    def error_at(code):
        if steps is not None:
            return sum(steps[:code]) - sum(steps[:best])
        return step * (code - best)

    def levels(index):
        code = codes(index)
        error = error_at(code) * 1e-3
        if index in SEARCH:
            word = (1 << votes) - 1
            level = 1.78
            bitlines = {bit: level for bit in range(16)}
            return (level, level, level + error + cal_offset * 1e-3, bitlines, word)
        word = stimulus.WORD
        bitlines = {bit: 1.2 if word >> bit & 1 else 1.78 for bit in range(16)}
        return (1.78, 1.2, 1.49 + error, bitlines, word)
    return macro_record.build(schedule, levels, codes, search=SEARCH, ready_cycle=READY_CYCLE)


def test_known_search_and_sweep():
    schedule = stimulus.trim()
    found = trim.figures(make(schedule), schedule, VDD)
    assert found["searched_code"] == 6
    assert found["best_code"] == 5
    assert found["code_distance"] == 1
    assert found["step_mv"] == pytest.approx(7.5, abs=0.05)
    assert found["dnl_lsb"] == pytest.approx(0, abs=0.02)
    assert found["span_low_mv"] == pytest.approx(-60, abs=0.5)
    assert found["span_high_mv"] == pytest.approx(52.5, abs=0.5)
    assert found["held_error_mv"] == pytest.approx(found["searched_error_mv"], abs=0.1)
    assert found["repeat7_mv"] == pytest.approx(0, abs=0.1)
    # the code last moves at the edge of the last calibration read's bit, 15 edges after the release
    assert found["settle_cycles"] == stimulus.SEARCH_EDGES


def test_calibration_reads_are_recorded_in_order():
    schedule = stimulus.trim()
    found = trim.figures(make(schedule, cal_offset=-4.0, votes=5), schedule, VDD)
    assert [found[f"cal{number}_row"] for number in range(1, 5)] == [0] * 4
    assert [found[f"cal{number}_code"] for number in range(1, 5)] == [8, 4, 6, 5]
    assert "cal5_row" not in found
    assert found["cal1_votes"] == 5
    # e_cal at code 8 is the sweep's error there plus the offset of the calibration read
    assert found["cal1_error_mv"] == pytest.approx(7.5 * 3 - 4.0, abs=0.3)
    assert found["cal1_d_mv"] == pytest.approx(4.0, abs=0.3)
    assert found["cal2_d_mv"] == pytest.approx(4.0, abs=0.3)
    assert found["cal1_input_sigma_mv"] == pytest.approx(0, abs=0.1)
    assert found["cal1_line_mean_mv"] == pytest.approx(0, abs=0.1)


def test_dnl_takes_the_worst_step_in_either_order():
    schedule = stimulus.trim()
    for wide in (5, 10):
        steps = [7.5] * 15
        steps[wide] = 11.0
        found = trim.figures(make(schedule, steps=steps), schedule, VDD)
        mean = (sum(steps)) / 15
        assert found["dnl_lsb"] == pytest.approx(11.0 / mean - 1, abs=0.02)
    steps = [7.5] * 15
    steps[2] = 15.0
    assert trim.figures(make(schedule, steps=steps), schedule, VDD)["dnl_lsb"] < 0.2


def test_dnl_known_values():
    errors = {code: 8.0 * code for code in range(16)}
    assert trim.dnl_lsb(errors) == pytest.approx(0)
    errors = {code: 8.0 * code + (4.0 if code >= 7 else 0) for code in range(16)}
    assert trim.dnl_lsb(errors) == pytest.approx((12.0 / (124.0 / 15)) - 1)


def test_best_code_on_either_side():
    schedule = stimulus.trim()
    assert trim.figures(make(schedule, best=9), schedule, VDD)["code_distance"] == 3
    assert trim.figures(make(schedule, best=2), schedule, VDD)["code_distance"] == 4


def test_negative_step_is_signed():
    schedule = stimulus.trim()
    assert trim.figures(make(schedule, step=-7.5), schedule, VDD)["step_mv"] == pytest.approx(-7.5, abs=0.05)


def spoil_code_pin(record, schedule):
    del record["tc2"]


def spoil_forced_code(record, schedule):
    record["tc3"][:] = 0


def spoil_ready(record, schedule):
    record["ready"][:] = 0


def spoil_searched_word(record, schedule):
    macro_record.flip_bit(record, schedule, "searched", 0)


def spoil_forced_word(record, schedule):
    macro_record.flip_bit(record, schedule, "code9", 12)


@pytest.mark.parametrize("spoil", [spoil_code_pin, spoil_forced_code, spoil_ready, spoil_searched_word,
                                   spoil_forced_word])
def test_spoiled_record_fails(spoil):
    schedule = stimulus.trim()
    record = make(schedule)
    spoil(record, schedule)
    with pytest.raises(waves.WaveError):
        trim.figures(record, schedule, VDD)


def test_search_without_calibration_reads_fails():
    schedule = stimulus.trim()
    record = make(schedule)
    record["xdut.rwl0"][:] = 0
    record["xdut.rwl1"][:] = 0
    with pytest.raises(waves.WaveError):
        reads.calibration_reads(record, schedule, VDD)


def test_calibration_csv(tmp_path):
    schedule = stimulus.trim()
    found = reads.calibration_record(make(schedule, votes=3), schedule, VDD)
    reads.write_calibration_csv(tmp_path / "reads.csv", found)
    lines = (tmp_path / "reads.csv").read_text().splitlines()
    assert lines[0] == "read,cycle,row,code,bit,input_mv,line_mv,vote"
    assert len(lines) == 1 + 4 * 16
    assert lines[1].startswith("1,4,0,8,0,") and lines[1].endswith(",1")
    assert lines[4].endswith(",0")


def test_deck_saves_what_the_post_reads():
    text = (macro_record.ROOT / "benches" / "trim.sp").read_text().lower()
    for name in ["ready", "tc3", "xdut.rwl0", "xdut.rwl1", "xdut.rwl5", "xdut.xsense15.gn", "dout15"]:
        assert f"v({name})" in text
    assert ".include slice.inc" in text and "trim.spice" in text

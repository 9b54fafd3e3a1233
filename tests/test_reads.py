import pytest

from clire_meas import reads, reference, retention, stimulus, waves

import macro_record
from macro_record import READY_CYCLE, SEARCH, VDD


def reference_record(schedule, levels, **options):
    """A reference bench record whose search settles on code 7, with the reset code forced in the last read."""
    forced = schedule.index("untrimmed")
    codes = lambda index: 8 if index in forced or index < READY_CYCLE else 7
    return macro_record.build(schedule, levels, codes, search=SEARCH, ready_cycle=READY_CYCLE, **options)


def levels_for(word, one=1.2, zero=1.78, ref_a=1.78, ref_b=1.2, shared=1.5):
    bitlines = {bit: one if word >> bit & 1 else zero for bit in range(16)}
    return lambda index: (ref_a, ref_b, shared, bitlines, word)


def test_reference_error_known_and_signed():
    schedule = stimulus.reference()
    record = reference_record(schedule, levels_for(stimulus.WORD, shared=1.52))
    found = reference.figures(record, schedule, VDD)
    assert found["trimmed_error_mv"] == pytest.approx(30, abs=0.5)
    assert found["trimmed_signed_mv"] == pytest.approx(30, abs=0.5)
    record = reference_record(schedule, levels_for(stimulus.WORD, shared=1.46))
    assert reference.figures(record, schedule, VDD)["untrimmed_signed_mv"] == pytest.approx(-30, abs=0.5)


def test_reference_midpoint_comes_from_before_the_share():
    # halves swapped give the same midpoint
    schedule = stimulus.reference()
    record = reference_record(schedule, levels_for(stimulus.WORD, ref_a=1.2, ref_b=1.78, shared=1.49))
    assert reference.figures(record, schedule, VDD)["trimmed_error_mv"] == pytest.approx(0, abs=0.5)


def test_retention_margin_is_the_worst_bit_in_either_order():
    schedule = stimulus.retention()
    for weak_bit in (2, 13):
        word = stimulus.WORD
        base = levels_for(word)
        ref_a, ref_b, shared, bitlines, _ = base(0)
        bitlines = dict(bitlines)
        bitlines[weak_bit] = shared - 0.04 if word >> weak_bit & 1 else shared + 0.02
        record = macro_record.build(schedule, lambda index: (ref_a, ref_b, shared, bitlines, word))
        found = retention.figures(record, schedule, VDD)
        expected = 40 if word >> weak_bit & 1 else 20
        assert found["margin_mv"] == pytest.approx(expected, abs=0.5)
        assert found["bits_correct"] == 16


def test_retention_wrong_side_is_negative_and_counts_the_bit():
    schedule = stimulus.retention()
    word = stimulus.WORD
    ref_a, ref_b, shared, bitlines, _ = levels_for(word)(0)
    bitlines = dict(bitlines)
    bitlines[0] = shared + 0.03
    record = macro_record.build(schedule, lambda index: (ref_a, ref_b, shared, bitlines, word ^ 1))
    found = retention.figures(record, schedule, VDD)
    assert found["margin_mv"] == pytest.approx(-30, abs=0.5)
    assert found["bits_correct"] == 15


def test_missing_isolation_signal_fails():
    schedule = stimulus.reference()
    record = reference_record(schedule, levels_for(stimulus.WORD))
    del record["xdut.iso"]
    with pytest.raises(waves.WaveError):
        reference.figures(record, schedule, VDD)


def test_events_out_of_order_fail():
    schedule = stimulus.reference()
    record = reference_record(schedule, levels_for(stimulus.WORD))
    record["xdut.sae"] = record["xdut.iso"] * 0
    with pytest.raises(waves.WaveError):
        reference.figures(record, schedule, VDD)


def test_unequal_kicks_move_the_sampled_reference_both_ways():
    schedule = stimulus.reference()
    for rbl_kick, ref_kick, expected in ((0.06, 0.08, 20), (0.08, 0.06, -20)):
        record = reference_record(schedule, levels_for(stimulus.WORD, shared=1.49), kicks=(rbl_kick, ref_kick))
        found = reference.figures(record, schedule, VDD)
        assert found["trimmed_signed_mv"] == pytest.approx(expected, abs=0.5)


def test_halves_apart_at_isolation_signed():
    schedule = stimulus.reference()
    record = reference_record(schedule, levels_for(stimulus.WORD))
    record["xdut.ref_a"] = record["xdut.ref_a"] + 0.004
    assert reference.figures(record, schedule, VDD)["trimmed_halves_apart_mv"] == pytest.approx(4, abs=0.2)
    record["xdut.ref_b"] = record["xdut.ref_b"] + 0.010
    assert reference.figures(record, schedule, VDD)["trimmed_halves_apart_mv"] == pytest.approx(-6, abs=0.2)


def test_missing_amplifier_input_fails():
    schedule = stimulus.reference()
    record = reference_record(schedule, levels_for(stimulus.WORD))
    del record["xdut.xsense9.gn"]
    with pytest.raises(waves.WaveError):
        reference.figures(record, schedule, VDD)


def test_reference_prints_the_searched_code_and_both_reads():
    schedule = stimulus.reference()
    found = reference.figures(reference_record(schedule, levels_for(stimulus.WORD, shared=1.50)), schedule, VDD)
    assert found["searched_code"] == 7
    assert found["later_signed_mv"] == pytest.approx(found["trimmed_signed_mv"], abs=0.1)
    assert found["later_minus_judged_mv"] == pytest.approx(0, abs=0.1)
    assert [found[f"cal{number}_row"] for number in range(1, 5)] == [0] * 4
    assert "cal5_row" not in found


def test_reference_fails_on_a_wrong_judged_word():
    schedule = stimulus.reference()
    record = reference_record(schedule, levels_for(stimulus.WORD))
    macro_record.flip_bit(record, schedule, "trimmed", 3)
    with pytest.raises(waves.WaveError):
        reference.figures(record, schedule, VDD)


def test_reference_fails_when_ready_is_low_at_the_write():
    schedule = stimulus.reference()
    record = macro_record.build(schedule, levels_for(stimulus.WORD), lambda index: 7, search=SEARCH,
                                ready_cycle=schedule.first_access() + 1)
    with pytest.raises(waves.WaveError):
        reference.figures(record, schedule, VDD)


def test_start_up_wait_follows_the_search(tmp_path):
    source = tmp_path / "control.sv"
    source.write_text("  localparam logic [4:0] LastStep = 5'd17;\n")
    assert stimulus.search_edges(source) == 18
    source.write_text("  localparam logic [4:0] Last = 5'd17;\n")
    with pytest.raises(ValueError):
        stimulus.search_edges(source)
    assert stimulus.WAIT == stimulus.SEARCH_EDGES + 1
    assert stimulus.reference().first_access() == 2 + stimulus.WAIT


@pytest.mark.parametrize("bench", ["retention", "read_access"])
def test_macro_benches_fail_when_ready_is_low_at_the_first_access(bench):
    from clire_meas import read_access
    schedule = getattr(stimulus, bench)()
    module = {"retention": retention, "read_access": read_access}[bench]
    word = stimulus.WORD
    record = macro_record.build(schedule, levels_for(word), ready_cycle=schedule.first_access() + 1)
    with pytest.raises(waves.WaveError, match="READY"):
        module.figures(record, schedule, VDD)

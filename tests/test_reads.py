import pytest

from clire_meas import reads, reference, retention, stimulus, waves

import macro_record
from macro_record import VDD


def levels_for(word, one=1.2, zero=1.78, ref_a=1.78, ref_b=1.2, shared=1.5):
    bitlines = {bit: one if word >> bit & 1 else zero for bit in range(16)}
    return lambda index: (ref_a, ref_b, shared, bitlines, word)


def test_reference_error_known_and_signed():
    schedule = stimulus.reference()
    record = macro_record.build(schedule, levels_for(stimulus.WORD, shared=1.52))
    found = reference.figures(record, schedule, VDD)
    assert found["trimmed_error_mv"] == pytest.approx(30, abs=0.5)
    assert found["trimmed_signed_mv"] == pytest.approx(30, abs=0.5)
    record = macro_record.build(schedule, levels_for(stimulus.WORD, shared=1.46))
    assert reference.figures(record, schedule, VDD)["untrimmed_signed_mv"] == pytest.approx(-30, abs=0.5)


def test_reference_midpoint_comes_from_before_the_share():
    # halves swapped give the same midpoint
    schedule = stimulus.reference()
    record = macro_record.build(schedule, levels_for(stimulus.WORD, ref_a=1.2, ref_b=1.78, shared=1.49))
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
    record = macro_record.build(schedule, levels_for(stimulus.WORD))
    del record["xdut.iso"]
    with pytest.raises(waves.WaveError):
        reference.figures(record, schedule, VDD)


def test_events_out_of_order_fail():
    schedule = stimulus.reference()
    record = macro_record.build(schedule, levels_for(stimulus.WORD))
    record["xdut.sae"] = record["xdut.iso"] * 0
    with pytest.raises(waves.WaveError):
        reference.figures(record, schedule, VDD)


def test_unequal_kicks_move_the_sampled_reference_both_ways():
    schedule = stimulus.reference()
    for rbl_kick, ref_kick, expected in ((0.06, 0.08, 20), (0.08, 0.06, -20)):
        record = macro_record.build(schedule, levels_for(stimulus.WORD, shared=1.49), kicks=(rbl_kick, ref_kick))
        found = reference.figures(record, schedule, VDD)
        assert found["trimmed_signed_mv"] == pytest.approx(expected, abs=0.5)


def test_halves_apart_at_isolation_signed():
    schedule = stimulus.reference()
    record = macro_record.build(schedule, levels_for(stimulus.WORD))
    record["xdut.ref_a"] = record["xdut.ref_a"] + 0.004
    assert reference.figures(record, schedule, VDD)["trimmed_halves_apart_mv"] == pytest.approx(4, abs=0.2)
    record["xdut.ref_b"] = record["xdut.ref_b"] + 0.010
    assert reference.figures(record, schedule, VDD)["trimmed_halves_apart_mv"] == pytest.approx(-6, abs=0.2)


def test_missing_amplifier_input_fails():
    schedule = stimulus.reference()
    record = macro_record.build(schedule, levels_for(stimulus.WORD))
    del record["xdut.xsense9.gn"]
    with pytest.raises(waves.WaveError):
        reference.figures(record, schedule, VDD)

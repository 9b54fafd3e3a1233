import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from clire_meas import offset, waves

VDD = 1.8
COMMONS = {"vdd": VDD, "fresh": VDD - 0.35, "low": 1.2}
DECK = Path(__file__).parents[1] / "benches" / "offset.sp"
INPUT_CAP = 2.6e-15
SLOTS = offset.slots()
STAIRCASE = len(offset.CHECKS_MV)


def pulse(time, start, stop, edge=50e-12):
    return np.clip((time - start) / edge, 0, 1) - np.clip((time - stop) / edge, 0, 1)


def spread(thresholds):
    """Thresholds in mV for each amplifier and level: one value for every amplifier, or a list of eight."""
    return [tuple(value if np.isscalar(value) else value[amplifier] for value in thresholds)
            for amplifier in range(offset.AMPLIFIERS)]


def run_record(slots, answers, kicks=((0.0, 0.0),) * 3, drift_mv=0.0, latch_delays=(0.3e-9,) * 3, late=None,
               undecided=None):
    """One run of the deck: slots holds (level name, RBL minus REF in mV of each amplifier) for every decision slot,
    and answers Q of each amplifier in each slot. Each line drifts by drift_mv before isolation, and amplifier 0's
    gates rise by their kick as the switches open. The latches take the delay of their level, or late's delay
    in late's slot."""
    time = np.arange(0, (len(slots) + 1) * offset.PERIOD + 2e-9, 25e-12)
    record = {"time": time, "ref": np.full(time.size, VDD)}
    iso, sae, lift_rbl, lift_ref = (np.zeros(time.size) for _ in range(4))
    lines = [np.full(time.size, VDD) for _ in range(offset.AMPLIFIERS)]
    outputs = [np.ones(time.size) for _ in range(offset.AMPLIFIERS)]
    # slot 0: a 100 mV step on every line, with amplifier 0's input charge
    ramp = np.clip((time - 1e-9) / offset.EDGE, 0, 1)
    for line in lines:
        line[:] = VDD - offset.CAP_STEP_MV / 1000 * (1 - ramp)
    current = INPUT_CAP * np.gradient(lines[0], time) * (time < 2e-9)
    for slot, (name, differences) in enumerate(slots, start=1):
        start = slot * offset.PERIOD
        index = offset.LEVELS.index(name)
        record["ref"][time >= start] = COMMONS[name]
        for amplifier, line in enumerate(lines):
            line[time >= start] = COMMONS[name] + differences[amplifier] / 1000
            line[time >= start + 1.2e-9] += drift_mv / 1000
            answer = 0.5 if (slot, amplifier) == undecided else float(answers[slot - 1][amplifier])
            delay = late[1] if late and late[0] == slot else latch_delays[index]
            outputs[amplifier][time >= start + 1.75e-9 + delay] = answer
        iso += VDD * pulse(time, start + 1.55e-9, start + 3.45e-9)
        sae += VDD * pulse(time, start + 1.75e-9, start + 3.25e-9)
        lift_rbl += kicks[index][0] / 1000 * pulse(time, start + 1.6e-9, start + 3.45e-9)
        lift_ref += kicks[index][1] / 1000 * pulse(time, start + 1.6e-9, start + 3.45e-9)
    record.update(iso=iso, sae=sae, sampled=np.zeros(time.size))
    for amplifier in range(offset.AMPLIFIERS):
        record[f"rbl{amplifier}"] = lines[amplifier]
        record[f"q{amplifier}"] = VDD * outputs[amplifier]
        record[f"qb{amplifier}"] = VDD * (1 - outputs[amplifier])
    record["xsense0.gp"] = lines[0] + lift_rbl
    record["xsense0.gn"] = record["ref"] + lift_ref
    record["i(vinput)"] = current
    return record


def coarse_slots(levels=offset.LEVELS):
    return [(name, [level] * offset.AMPLIFIERS) for name in levels for level in offset.coarse_mv()]


def fine_slots(starts, levels=offset.LEVELS):
    """Every amplifier's fine staircase, starting at starts[amplifier][name]."""
    return [(name, [offset.fine_mv(starts[amplifier][name])[slot] for amplifier in range(offset.AMPLIFIERS)])
            for name in levels for slot in range(SLOTS)]


def answers_for(slots, thresholds, drift_mv=0.0):
    return [[difference + drift_mv < thresholds[amplifier][offset.LEVELS.index(name)]
             for amplifier, difference in enumerate(differences)] for name, differences in slots]


def starts_for(coarse, levels=offset.LEVELS):
    """Fine starts that the deck places from a coarse run's answers."""
    return [{name: offset.fine_start_mv([coarse[index * SLOTS + slot][amplifier] for slot in range(1, SLOTS)])
             for index, name in enumerate(levels)} for amplifier in range(offset.AMPLIFIERS)]


def records(thresholds=(0.4, 0.4, 0.4), levels=offset.LEVELS, drift_mv=0.0, fine_answers=None, starts=None, **options):
    """Both runs of the deck for amplifiers that give Q = 1 below their threshold at each level."""
    levels_thresholds = spread(thresholds)
    rough = coarse_slots(levels)
    coarse = answers_for(rough, levels_thresholds, drift_mv)
    starts = starts or starts_for(coarse, levels)
    fine = fine_slots(starts, levels)
    answers = fine_answers(fine, levels_thresholds) if fine_answers else answers_for(fine, levels_thresholds, drift_mv)
    flag = float(levels != offset.LEVELS)
    pair = run_record(rough, coarse, drift_mv=drift_mv, **options), run_record(fine, answers, drift_mv=drift_mv, **options)
    for record in pair:
        record["sampled"][:] = flag
    return pair


def fine_slot_of(name, step):
    return offset.LEVELS.index(name) * SLOTS + STAIRCASE + step


def test_fine_start_sits_below_the_first_coarse_zero():
    assert offset.fine_start_mv([True] * 9 + [False] * 9) == pytest.approx(-68 + 8 * 9 - 12)
    assert offset.fine_start_mv([True, False, True] + [False] * 15) == pytest.approx(-68 + 8 - 12)
    assert offset.fine_start_mv([True] * 18) == pytest.approx(-68 + 8 * 18 - 12)


@pytest.mark.parametrize("thresholds, expected", [
    ((7.3, -12.2, 0.4), (7.5, -12.5, 0.5)),
    ((-39.6, 39.4, -0.6), (-39.5, 39.5, -0.5)),
])
def test_known_offsets_of_both_signs(thresholds, expected):
    found = offset.figures(*records(thresholds), VDD)
    for name, value in zip(offset.LEVELS, expected):
        assert found[f"offset_{name}_mv"] == pytest.approx(value, abs=0.01)
        assert found[f"resolves_{name}"] == 1
    assert found["latch_offset_mv"] == found["offset_fresh_mv"]
    assert found["latch_offset_cal_mv"] == found["offset_vdd_mv"]


def test_eight_amplifiers_at_the_calibration_and_fresh_levels():
    cal = [-2.6, -0.6, 1.4, 3.4, -2.6, -0.6, 1.4, 3.4]
    fresh = [10.4, -20.6, 0.4, 0.4, 0.4, 0.4, 0.4, 0.4]
    found = offset.figures(*records((fresh, cal, 0.4)), VDD)
    for amplifier in range(offset.AMPLIFIERS):
        assert found[f"cal_offset{amplifier}_mv"] == pytest.approx(cal[amplifier] + 0.1, abs=0.01)
        assert found[f"fresh_offset{amplifier}_mv"] == pytest.approx(fresh[amplifier] + 0.1, abs=0.01)
    assert found["cal_offset_mean_mv"] == pytest.approx(0.5, abs=0.01)
    assert found["cal_offset_sigma_mv"] == pytest.approx((40 / 7) ** 0.5, abs=0.01)
    assert found["fresh_offset_mean_mv"] == pytest.approx(-0.875, abs=0.01)
    assert found["fresh_offset_sigma_mv"] == pytest.approx(((11.375 ** 2 + 19.625 ** 2 + 6 * 1.375 ** 2) / 7) ** 0.5,
                                                           abs=0.01)
    assert found["latch_offset_cal_mv"] == found["cal_offset0_mv"] == found["offset_vdd_mv"]
    assert not any(name.startswith("low_offset") for name in found)


def test_fine_staircases_follow_each_amplifier():
    coarse, fine = records(([-30.6, 25.4, 0.4, 0.4, 0.4, 0.4, 0.4, 0.4], 0.4, 0.4))
    found = [offset.decisions(fine, VDD, amplifier) for amplifier in range(2)]
    assert found[0][fine_slot_of("fresh", 0)][0] == pytest.approx(-68 + 8 * 5 - 12, abs=0.01)
    assert found[1][fine_slot_of("fresh", 0)][0] == pytest.approx(-68 + 8 * 12 - 12, abs=0.01)
    assert found[0][0] == (pytest.approx(100.0, abs=0.01), False)


def test_decisions_read_inputs_and_q():
    coarse, fine = records((3.3, 3.3, 3.3))
    found = offset.decisions(coarse, VDD, 5)
    assert len(found) == SLOTS * len(offset.LEVELS)
    assert found[0] == (pytest.approx(100.0, abs=0.01), False)
    assert found[1] == (pytest.approx(-68.0, abs=0.01), True)
    assert found[SLOTS - 1] == (pytest.approx(68.0, abs=0.01), False)
    assert [bit for _, bit in offset.decisions(fine, VDD, 5)[:3]] == [False, True, False]


def test_input_capacitance_from_the_step_of_slot_0():
    found = offset.figures(*records(), VDD)
    assert found["input_cap_ff"] == pytest.approx(1e15 * INPUT_CAP, rel=0.01)


def test_kicks_of_each_level():
    kicks = ((12.0, 14.0), (31.0, 27.5), (-8.0, -8.5))
    found = offset.figures(*records(kicks=kicks), VDD)
    for name, (rbl, ref) in zip(offset.LEVELS, kicks):
        assert found[f"kick_rbl_{name}_mv"] == pytest.approx(rbl, abs=0.01)
        assert found[f"kick_ref_{name}_mv"] == pytest.approx(ref, abs=0.01)


def test_offset_follows_the_lines_as_they_stood_at_isolation():
    found = offset.figures(*records((3.3, -2.2, 0.4), drift_mv=-1.7), VDD)
    assert [found[f"offset_{name}_mv"] for name in offset.LEVELS] == pytest.approx([2.8, -2.2, 0.8], abs=0.01)


@pytest.mark.parametrize("delays", [(0.42e-9, 0.31e-9, 0.36e-9), (0.31e-9, 0.36e-9, 0.42e-9)])
def test_enable_to_q_is_the_slowest_level(delays):
    found = offset.figures(*records(latch_delays=delays), VDD)
    for name, delay in zip(offset.LEVELS, delays):
        assert found[f"sae_to_q_{name}_ns"] == pytest.approx(1e9 * delay - 0.025, abs=0.02)
    assert found["sae_to_q_ns"] == pytest.approx(0.42 - 0.025, abs=0.02)


# the -5 mV check of the fresh level is slot 2 of the run and the +5 mV check slot 3
@pytest.mark.parametrize("slot", [2, 3])
def test_enable_to_q_is_the_slower_of_the_two_checks(slot):
    found = offset.enable_to_q_ns(records(late=(slot, 0.55e-9))[1], VDD, 0)
    assert found == pytest.approx(0.55 - 0.025, abs=0.02)


def test_no_enable_to_q_when_a_check_goes_the_same_way():
    found = offset.figures(*records((0.4, 7.3, 0.4)), VDD)
    assert "sae_to_q_vdd_ns" not in found and "sae_to_q_ns" not in found
    assert "sae_to_q_fresh_ns" in found


def test_chatter_next_to_the_threshold_still_resolves():
    def chatter(slots, thresholds):
        answers = answers_for(slots, thresholds)
        answers[fine_slot_of("fresh", 7)][3] = False
        answers[fine_slot_of("fresh", 9)][3] = True
        return answers
    # the fine staircase of a 0.4 mV threshold starts at -8 mV, so steps 7 and 9 lie at -1 and +1 mV
    found = offset.figures(*records(fine_answers=chatter), VDD)
    assert found["fresh_offset3_mv"] == pytest.approx(0.0, abs=0.01)
    assert found["fresh_offset0_mv"] == pytest.approx(0.5, abs=0.01)


# fine steps from -8 to +7 mV around a threshold of 0.4 mV
@pytest.mark.parametrize("steps, expected, resolved", [((5,), -1.5, 1), ((0,), -4.0, 1), ((15,), 4.0, 1),
                                                      ((2, 15), 0.5, 0)])
def test_a_stray_fine_decision_widens_the_band(steps, expected, resolved):
    def stray(slots, thresholds):
        answers = answers_for(slots, thresholds)
        for step in steps:
            answers[fine_slot_of("low", step)][0] = not answers[fine_slot_of("low", step)][0]
        return answers
    found = offset.figures(*records(fine_answers=stray), VDD)
    assert found["offset_low_mv"] == pytest.approx(expected, abs=0.01)
    assert found["resolves_low"] == resolved
    assert found["resolves_vdd"] == found["resolves_fresh"] == 1


def test_a_wrong_coarse_decision_far_from_the_threshold_fails_the_resolution():
    coarse, fine = records()
    time = coarse["time"]
    # the coarse step of +28 mV at the low level latched as Q = 1, which leaves the fine staircase in place
    start = offset.section_start(2) + 13 * offset.PERIOD
    coarse["q0"][(time >= start + 2e-9) & (time < start + offset.PERIOD + 2e-9)] = VDD
    coarse["qb0"][(time >= start + 2e-9) & (time < start + offset.PERIOD + 2e-9)] = 0.0
    found = offset.figures(coarse, fine, VDD)
    assert found["resolves_low"] == 0
    assert found["offset_low_mv"] == pytest.approx(0.5, abs=0.01)


def test_swapped_outputs_fail():
    coarse, fine = records((2.2, 2.2, 2.2))
    fine["q0"], fine["qb0"] = fine["qb0"], fine["q0"]
    with pytest.raises(waves.WaveError):
        offset.figures(coarse, fine, VDD)


@pytest.mark.parametrize("thresholds, outside", [((0, 80, 0), "vdd"), ((-80, 0, 0), "fresh")])
def test_offset_outside_the_coarse_staircase_leaves_that_level_out(thresholds, outside):
    found = offset.figures(*records(thresholds), VDD)
    prefix = offset.SPREADS[outside]
    assert f"offset_{outside}_mv" not in found and f"resolves_{outside}" not in found
    assert not any(name.startswith(prefix) for name in found)
    assert ("latch_offset_mv" in found) == (outside != "fresh")
    assert ("latch_offset_cal_mv" in found) == (outside != "vdd")
    assert found["offset_low_mv"] == pytest.approx(-0.5, abs=0.01)


def test_one_amplifier_outside_leaves_the_spread_out():
    found = offset.figures(*records(([0.4] * 7 + [-80.0], 0.4, 0.4)), VDD)
    assert "fresh_offset7_mv" not in found and "fresh_offset6_mv" in found
    assert "fresh_offset_mean_mv" not in found and "fresh_offset_sigma_mv" not in found
    assert "cal_offset_sigma_mv" in found and found["offset_fresh_mv"] == pytest.approx(0.5, abs=0.01)


def test_flip_from_0_to_1_fails():
    def inverted(slots, thresholds):
        answers = [[not bit for bit in row] for row in answers_for(slots, thresholds)]
        for index in range(len(offset.LEVELS)):
            answers[index * SLOTS] = [False] * offset.AMPLIFIERS
        return answers
    with pytest.raises(waves.WaveError, match="wrong way round"):
        offset.figures(*records(fine_answers=inverted), VDD)


def test_fine_staircase_on_one_side_of_its_coarse_bracket_fails():
    def all_ones(slots, thresholds):
        answers = answers_for(slots, thresholds)
        for step in range(offset.STEPS):
            answers[fine_slot_of("vdd", step)][2] = True
        return answers
    with pytest.raises(waves.WaveError, match="amplifier 2 at vdd"):
        offset.figures(*records(fine_answers=all_ones), VDD)


def test_fine_staircase_away_from_its_coarse_bracket_fails():
    levels = spread((0.4, 0.4, 0.4))
    coarse = answers_for(coarse_slots(), levels)
    starts = starts_for(coarse)
    starts[4]["fresh"] += offset.COARSE_STEP_MV
    with pytest.raises(waves.WaveError, match="where the staircase has"):
        offset.figures(*records(starts=starts), VDD)


def test_undecided_latch_fails():
    with pytest.raises(waves.WaveError, match="not a decision"):
        offset.figures(*records(undecided=(40, 6)), VDD)


def test_missing_step_fails():
    coarse, fine = records()
    # the run ends before the SAE pulse of its last slot
    kept = coarse["time"] < offset.section_start(3) - offset.PERIOD + 1e-9
    with pytest.raises(waves.WaveError, match="decisions"):
        offset.figures({name: values[kept] for name, values in coarse.items()}, fine, VDD)


def test_misplaced_step_fails():
    coarse, fine = records()
    time = fine["time"]
    start = offset.section_start(1) + (STAIRCASE + 6) * offset.PERIOD
    fine["rbl3"][(time >= start) & (time < start + offset.PERIOD)] += 0.5e-3
    with pytest.raises(waves.WaveError, match="staircase step"):
        offset.figures(coarse, fine, VDD)


@pytest.mark.parametrize("shift_mv, fails", [(1.5, False), (2.5, True)])
def test_coarse_steps_are_checked_to_a_quarter_of_their_size(shift_mv, fails):
    coarse, fine = records()
    time = coarse["time"]
    start = offset.section_start(0) + 6 * offset.PERIOD
    coarse["rbl6"][(time >= start) & (time < start + offset.PERIOD)] += shift_mv / 1000
    if fails:
        with pytest.raises(waves.WaveError, match="staircase step"):
            offset.figures(coarse, fine, VDD)
    else:
        assert offset.figures(coarse, fine, VDD)["fresh_offset6_mv"] == pytest.approx(0.5, abs=0.01)


def test_line_far_from_the_staircase_fails():
    with pytest.raises(waves.WaveError, match="where the staircase has"):
        offset.figures(*records(drift_mv=6.0), VDD)


@pytest.mark.parametrize("name", ["xsense0.gn", "i(vinput)", "q7", "rbl5"])
def test_missing_vector_fails(name):
    coarse, fine = records()
    del fine[name]
    with pytest.raises(waves.WaveError):
        offset.figures(coarse, fine, VDD)


def test_no_enable_fails():
    coarse, fine = records()
    fine["sae"] = np.zeros(fine["time"].size)
    with pytest.raises(waves.WaveError):
        offset.figures(coarse, fine, VDD)


def test_no_capacitance_step_fails():
    coarse, fine = records()
    fine["rbl0"][fine["time"] < 2e-9] = VDD
    with pytest.raises(waves.WaveError, match="capacitance step"):
        offset.figures(coarse, fine, VDD)


def deck_words(text):
    return " ".join(line[2:] for line in text.split("\n")).split()


def test_deck_carries_the_staircases():
    deck = DECK.read_text()
    coarse, ref, fines = offset.pwl()
    assert coarse in deck and ref in deck and all(fine in deck for fine in fines)
    words = deck_words(coarse)
    steps = [word.strip("{}").replace("level_", "") for word in words[1::2]]
    decided = steps[4::2]
    expected = [(name, level) for name in offset.LEVELS for level in offset.coarse_mv()]
    assert len(decided) == len(expected)
    for word, (name, level) in zip(decided, expected):
        assert word.startswith(name)
        assert float(word[len(name):]) * 1000 == pytest.approx(level)
    for amplifier, fine in enumerate(fines):
        decided = [word.strip("{}").replace("level_", "") for word in deck_words(fine)[1::2]][4::2]
        for index, name in enumerate(offset.LEVELS):
            section = decided[index * SLOTS:(index + 1) * SLOTS]
            for slot, word in enumerate(section):
                prefix = name if slot < STAIRCASE else f"{name}+start{amplifier}{name}"
                assert word.startswith(prefix)
                assert float(word[len(prefix):]) * 1000 == pytest.approx(offset.fine_mv(0.0)[slot])


def test_deck_levels_and_section_length():
    deck = DECK.read_text()
    for name, expression in (("vdd", "{vdd}"), ("fresh", "{vdd-0.35}"), ("low", "1.2")):
        assert f"level_{name}={expression}" in deck
    assert f".param period={offset.PERIOD * 1e9:g}n slots={SLOTS}" in deck
    assert offset.section_start(1) == pytest.approx((1 + SLOTS) * offset.PERIOD)
    for amplifier in range(offset.AMPLIFIERS):
        for name in offset.LEVELS:
            assert f"start{amplifier}{name}=0" in deck
        assert f"xsense{amplifier} " in deck


def test_deck_places_the_fine_staircases_as_the_script_does():
    deck = DECK.read_text()
    read = f"(((1 + index * {SLOTS} + 1 + step + 1) * {offset.PERIOD * 1e9:g} + {offset.DECK_READ * 1e9:g})"
    assert read in deck
    assert f"let first = {SLOTS - 1}" in deck and f"let step = {SLOTS - 2}" in deck
    rule = f"let start = ({offset.COARSE_FIRST_MV:g} + {offset.COARSE_STEP_MV:g} * first - {offset.FINE_BELOW_MV:g}) / 1000"
    assert rule in deck
    assert f"foreach level {' '.join(offset.LEVELS)}" in deck
    assert f"foreach amplifier {' '.join(str(k) for k in range(offset.AMPLIFIERS))}" in deck


def test_deck_stops_after_the_levels_it_runs():
    deck = DECK.read_text()
    short, full = offset.stop_time(offset.SAMPLED_LEVELS), offset.stop_time(len(offset.LEVELS))
    assert f"let levels = {offset.SAMPLED_LEVELS}\n  let stop = {short * 1e9:g}e-9" in deck
    assert f"let levels = {len(offset.LEVELS)}\n  let stop = {full * 1e9:g}e-9" in deck


def test_a_mismatch_sample_runs_the_fresh_and_calibration_levels():
    found = offset.figures(*records((-7.3, 11.4, 0.4), levels=offset.LEVELS[:offset.SAMPLED_LEVELS]), VDD)
    assert found["latch_offset_mv"] == pytest.approx(-7.5, abs=0.01)
    assert found["latch_offset_cal_mv"] == pytest.approx(11.5, abs=0.01)
    assert found["offset_fresh_mv"] == found["latch_offset_mv"]
    assert found["cal_offset_sigma_mv"] == pytest.approx(0.0, abs=0.01)
    assert not any("low" in name for name in found)
    assert "sae_to_q_ns" not in found


def test_a_sample_flag_with_all_levels_fails():
    coarse, fine = records()
    for record in (coarse, fine):
        record["sampled"][:] = 1.0
    with pytest.raises(waves.WaveError, match="decisions"):
        offset.figures(coarse, fine, VDD)


def test_runs_with_different_levels_fail():
    coarse, fine = records()
    coarse["sampled"][:] = 1.0
    with pytest.raises(waves.WaveError, match="different common levels"):
        offset.figures(coarse, fine, VDD)


def test_a_changing_sample_flag_fails():
    coarse, fine = records()
    fine["sampled"][fine["time"] > 100e-9] = VDD
    with pytest.raises(waves.WaveError, match="flag"):
        offset.figures(coarse, fine, VDD)


def test_a_missing_sample_flag_fails():
    coarse, fine = records()
    del coarse["sampled"]
    with pytest.raises(waves.WaveError):
        offset.figures(coarse, fine, VDD)


def write_record(path, waveform):
    names = ["time"] + [name if name.startswith("i(") or name == "time" else f"v({name})"
                        for name in waveform if name != "time"]
    table = np.column_stack([waveform[name] for name in waveform])
    np.savetxt(path, table, header=" ".join(names), comments="")


def run_script(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(VDD))
    return subprocess.run([sys.executable, "-m", "clire_meas.offset"], cwd=Path(__file__).parents[1], env=environment,
                          capture_output=True, text=True)


def write_records(folder, pair):
    write_record(folder / "offset_coarse.dat", pair[0])
    write_record(folder / "offset.dat", pair[1])


def test_script_prints_figures(tmp_path):
    write_records(tmp_path, records((4.2, -7.3, 0.4)))
    done = run_script(tmp_path)
    assert done.returncode == 0, done.stderr
    for line in ("offset_vdd_mv = -7.5000", "offset_fresh_mv = 4.5000", "offset_low_mv = 0.5000",
                 "latch_offset_mv = 4.5000", "latch_offset_cal_mv = -7.5000", "cal_offset7_mv = -7.5000",
                 "cal_offset_sigma_mv = 0.0000", "resolves_vdd = 1", "resolves_low = 1", "input_cap_ff = 2.6"):
        assert line in done.stdout


@pytest.mark.parametrize("missing", ["offset.dat", "offset_coarse.dat"])
def test_script_fails_without_a_record(tmp_path, missing):
    write_records(tmp_path, records())
    (tmp_path / missing).unlink()
    done = run_script(tmp_path)
    assert done.returncode != 0
    assert "latch_offset_mv" not in done.stdout


@pytest.mark.parametrize("garbled", ["offset.dat", "offset_coarse.dat"])
def test_script_fails_on_a_garbled_record(tmp_path, garbled):
    write_records(tmp_path, records())
    lines = (tmp_path / garbled).read_text().splitlines()
    lines[3000] = lines[3000].replace(lines[3000].split()[3], "1.2.3")
    (tmp_path / garbled).write_text("\n".join(lines))
    done = run_script(tmp_path)
    assert done.returncode != 0
    assert "latch_offset_mv" not in done.stdout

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


def pulse(time, start, stop, edge=50e-12):
    return np.clip((time - start) / edge, 0, 1) - np.clip((time - stop) / edge, 0, 1)


def slot_list():
    """(level name, RBL minus REF in mV) for every decision slot of the deck."""
    return [(name, level) for name in offset.LEVELS for level in offset.levels_mv()]


def record(thresholds=(0.4, 0.4, 0.4), answers=None, undecided=None, kicks=((0.0, 0.0),) * 3, slots=None,
           drift_mv=0.0, latch_delay=0.3e-9):
    """The bench's waveforms for a latch that gives Q = 1 below the threshold of each level, or the given answers.
    Each line drifts by drift_mv before isolation, and each gate rises by its kick as the switches open."""
    slots = slot_list() if slots is None else slots
    time = np.arange(0, (len(slots) + 1) * offset.PERIOD + 2e-9, 25e-12)
    rbl = np.full(time.size, VDD - offset.CAP_STEP_MV / 1000)
    ref = np.full(time.size, VDD)
    iso, sae, q, lift_rbl, lift_ref = (np.zeros(time.size) for _ in range(5))
    for slot, (name, level) in enumerate(slots, start=1):
        start = slot * offset.PERIOD
        index = offset.LEVELS.index(name)
        rbl[time >= start] = COMMONS[name] + level / 1000
        ref[time >= start] = COMMONS[name]
        rbl[time >= start + 1.2e-9] += drift_mv / 1000
        iso += VDD * pulse(time, start + 1.55e-9, start + 3.45e-9)
        sae += VDD * pulse(time, start + 1.75e-9, start + 3.25e-9)
        lift_rbl += kicks[index][0] / 1000 * pulse(time, start + 1.6e-9, start + 3.45e-9)
        lift_ref += kicks[index][1] / 1000 * pulse(time, start + 1.6e-9, start + 3.45e-9)
        answer = answers[slot - 1] if answers is not None else level + drift_mv < thresholds[index]
        q[time >= start + 1.75e-9 + latch_delay] = 0.5 if slot == undecided else float(answer)
    return {"time": time, "rbl": rbl, "ref": ref, "iso": iso, "sae": sae, "q": VDD * q, "qb": VDD * (1 - q),
            "xdut.gp": rbl + lift_rbl, "xdut.gn": ref + lift_ref, "sampled": np.zeros(time.size)}


def answers_for(thresholds):
    return [level < thresholds[offset.LEVELS.index(name)] for name, level in slot_list()]


def slot_of(name, level):
    return slot_list().index((name, level))


@pytest.mark.parametrize("thresholds, expected", [
    ((7.3, -12.2, 0.4), (7.5, -12.5, 0.5)),
    ((-39.6, 39.4, -0.6), (-39.5, 39.5, -0.5)),
])
def test_known_offsets_of_both_signs(thresholds, expected):
    found = offset.figures(record(thresholds), VDD)
    for name, value in zip(offset.LEVELS, expected):
        assert found[f"offset_{name}_mv"] == pytest.approx(value, abs=0.01)
        assert found[f"resolves_{name}"] == 1
    assert found["latch_offset_mv"] == found["offset_fresh_mv"]


def test_decisions_read_inputs_and_q():
    found = offset.decisions(record((3.3, 3.3, 3.3)), VDD)
    assert len(found) == len(slot_list())
    assert [bit for _, bit in found[:3]] == [False, True, False]
    assert found[3] == (pytest.approx(-40.0, abs=0.01), True)
    assert found[slot_of("low", 40.0)] == (pytest.approx(40.0, abs=0.01), False)


def test_kicks_of_each_level():
    kicks = ((12.0, 14.0), (31.0, 27.5), (-8.0, -8.5))
    found = offset.figures(record(kicks=kicks), VDD)
    for name, (rbl, ref) in zip(offset.LEVELS, kicks):
        assert found[f"kick_rbl_{name}_mv"] == pytest.approx(rbl, abs=0.01)
        assert found[f"kick_ref_{name}_mv"] == pytest.approx(ref, abs=0.01)


def test_offset_follows_the_lines_as_they_stood_at_isolation():
    found = offset.figures(record((3.3, -2.2, 0.4), drift_mv=-1.7), VDD)
    assert [found[f"offset_{name}_mv"] for name in offset.LEVELS] == pytest.approx([2.8, -2.2, 0.8], abs=0.01)


def test_enable_to_q_is_the_slower_latch_of_each_level():
    found = offset.figures(record(latch_delay=0.42e-9), VDD)
    for name in offset.LEVELS:
        assert found[f"sae_to_q_{name}_ns"] == pytest.approx(0.42 - 0.025, abs=0.02)
    assert found["sae_to_q_ns"] == max(found[f"sae_to_q_{name}_ns"] for name in offset.LEVELS)


def test_no_enable_to_q_when_a_check_goes_the_same_way():
    found = offset.figures(record((0.4, 7.3, 0.4)), VDD)
    assert "sae_to_q_vdd_ns" not in found and "sae_to_q_ns" not in found
    assert "sae_to_q_fresh_ns" in found


def test_chatter_next_to_the_threshold_still_resolves():
    answers = answers_for((0.4, 0.4, 0.4))
    answers[slot_of("fresh", -2.0)] = False
    answers[slot_of("fresh", 2.0)] = True
    found = offset.figures(record(answers=answers), VDD)
    assert found["offset_fresh_mv"] == pytest.approx(0.0, abs=0.01)
    assert found["resolves_fresh"] == 1


@pytest.mark.parametrize("level, expected, resolved", [(-6.0, -3.0, 1), (-11.0, -5.5, 0), (11.0, 6.0, 0), (-31.0, -15.5, 0)])
def test_a_stray_decision_widens_the_band(level, expected, resolved):
    answers = answers_for((0.4, 0.4, 0.4))
    answers[slot_of("low", level)] = not answers[slot_of("low", level)]
    found = offset.figures(record(answers=answers), VDD)
    assert found["offset_low_mv"] == pytest.approx(expected, abs=0.01)
    assert found["resolves_low"] == resolved
    assert found["resolves_vdd"] == found["resolves_fresh"] == 1


def test_swapped_outputs_fail():
    waveform = record((2.2, 2.2, 2.2))
    waveform["q"], waveform["qb"] = waveform["qb"], waveform["q"]
    with pytest.raises(waves.WaveError):
        offset.figures(waveform, VDD)


@pytest.mark.parametrize("thresholds, outside", [((0, 60, 0), "vdd"), ((-60, 0, 0), "fresh")])
def test_offset_outside_the_staircase_leaves_that_level_out(thresholds, outside):
    size = len(offset.levels_mv())
    index = offset.LEVELS.index(outside)
    found = offset.decisions(record(thresholds), VDD)
    with pytest.raises(waves.WaveError, match="outside"):
        offset.offset_mv(found[index * size:(index + 1) * size])
    figures = offset.figures(record(thresholds), VDD)
    assert f"offset_{outside}_mv" not in figures and f"resolves_{outside}" not in figures
    assert ("latch_offset_mv" in figures) == (outside != "fresh")
    assert figures["offset_low_mv"] == pytest.approx(-0.5, abs=0.01)


def test_flip_from_0_to_1_fails():
    answers = [not answer for answer in answers_for((3.5, 3.5, 3.5))]
    for name in offset.LEVELS:
        answers[slot_of(name, 100.0)] = False
    with pytest.raises(waves.WaveError, match="wrong way round"):
        offset.figures(record(answers=answers), VDD)


def test_undecided_latch_fails():
    with pytest.raises(waves.WaveError, match="not a decision"):
        offset.figures(record(undecided=200), VDD)


def test_missing_step_fails():
    with pytest.raises(waves.WaveError, match="decisions"):
        offset.figures(record(slots=slot_list()[:-1]), VDD)


def test_misplaced_step_fails():
    slots = slot_list()
    name, level = slots[120]
    slots[120] = (name, level + 0.5)
    with pytest.raises(waves.WaveError, match="staircase step"):
        offset.figures(record(slots=slots), VDD)


def test_line_far_from_the_staircase_fails():
    with pytest.raises(waves.WaveError, match="where the staircase has"):
        offset.figures(record(drift_mv=6.0), VDD)


def test_missing_vector_fails():
    waveform = record()
    del waveform["xdut.gn"]
    with pytest.raises(waves.WaveError):
        offset.figures(waveform, VDD)


def test_no_enable_fails():
    waveform = record()
    waveform["sae"] = np.zeros(waveform["time"].size)
    with pytest.raises(waves.WaveError):
        offset.figures(waveform, VDD)


def test_deck_carries_the_staircases():
    deck = DECK.read_text()
    rbl, ref = offset.pwl()
    assert rbl in deck and ref in deck
    words = " ".join(line[2:] for line in rbl.split("\n")).split()
    steps = [word.strip("{}").replace("level_", "") for word in words[1::2]]
    decided = steps[4::2]
    assert len(decided) == len(slot_list())
    for word, (name, level) in zip(decided, slot_list()):
        assert word.startswith(name)
        assert float(word[len(name):]) * 1000 == pytest.approx(level)


def test_deck_levels_and_section_length():
    deck = DECK.read_text()
    for name, expression in (("vdd", "{vdd}"), ("fresh", "{vdd-0.35}"), ("low", "1.2")):
        assert f"level_{name}={expression}" in deck
    assert f".param period={offset.PERIOD * 1e9:g}n slots={len(offset.levels_mv())}" in deck
    assert offset.section_start(1) == pytest.approx((1 + len(offset.levels_mv())) * offset.PERIOD)


def sampled_record(thresholds=(0.4, 0.4, 0.4)):
    slots = [(name, level) for name in offset.LEVELS[:offset.SAMPLED_LEVELS] for level in offset.levels_mv()]
    waveform = record(thresholds, slots=slots)
    waveform["sampled"] = np.ones(waveform["time"].size)
    return waveform


def test_a_mismatch_sample_runs_the_fresh_level_alone():
    found = offset.figures(sampled_record((-7.3, 0.4, 0.4)), VDD)
    assert found["latch_offset_mv"] == pytest.approx(-7.5, abs=0.01)
    assert found["offset_fresh_mv"] == found["latch_offset_mv"]
    assert not any("vdd" in name or "low" in name for name in found)
    assert "sae_to_q_ns" not in found


def test_a_sample_flag_with_all_levels_fails():
    waveform = record()
    waveform["sampled"] = np.ones(waveform["time"].size)
    with pytest.raises(waves.WaveError, match="decisions"):
        offset.figures(waveform, VDD)


def test_a_changing_sample_flag_fails():
    waveform = record()
    waveform["sampled"][waveform["time"] > 100e-9] = VDD
    with pytest.raises(waves.WaveError, match="flag"):
        offset.figures(waveform, VDD)


def test_a_missing_sample_flag_fails():
    waveform = record()
    del waveform["sampled"]
    with pytest.raises(waves.WaveError):
        offset.figures(waveform, VDD)


def test_deck_stops_after_the_levels_it_runs():
    deck = DECK.read_text()
    short, full = offset.stop_time(offset.SAMPLED_LEVELS), offset.stop_time(len(offset.LEVELS))
    assert f".param offset_stop={{MC_MM_SWITCH > 0.5 ? {short * 1e9:g}e-9 : {full * 1e9:g}e-9}}" in deck


def write_record(folder, waveform):
    names = ["time", "v(rbl)", "v(ref)", "v(iso)", "v(sae)", "v(q)", "v(qb)", "v(xdut.gp)", "v(xdut.gn)", "v(sampled)"]
    table = np.column_stack([waveform[name[2:-1] if name.startswith("v(") else name] for name in names])
    np.savetxt(folder / "offset.dat", table, header=" ".join(names), comments="")


def run_script(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(VDD))
    return subprocess.run([sys.executable, "-m", "clire_meas.offset"], cwd=Path(__file__).parents[1], env=environment,
                          capture_output=True, text=True)


def test_script_prints_figures(tmp_path):
    write_record(tmp_path, record((4.2, -7.3, 0.4)))
    done = run_script(tmp_path)
    assert done.returncode == 0, done.stderr
    for line in ("offset_vdd_mv = -7.5000", "offset_fresh_mv = 4.5000", "offset_low_mv = 0.5000",
                 "latch_offset_mv = 4.5000", "resolves_vdd = 1", "resolves_low = 1"):
        assert line in done.stdout


def test_script_fails_without_record(tmp_path):
    done = run_script(tmp_path)
    assert done.returncode != 0
    assert "latch_offset_mv" not in done.stdout


def test_script_fails_on_a_garbled_record(tmp_path):
    write_record(tmp_path, record())
    lines = (tmp_path / "offset.dat").read_text().splitlines()
    lines[5000] = lines[5000].replace(lines[5000].split()[3], "1.2.3")
    (tmp_path / "offset.dat").write_text("\n".join(lines))
    done = run_script(tmp_path)
    assert done.returncode != 0
    assert "latch_offset_mv" not in done.stdout

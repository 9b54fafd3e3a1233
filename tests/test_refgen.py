import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from clire_meas import refgen, waves

VDD = 1.8
DONE_AT = 8e-9
CLOSE_AT = 8.3e-9
REOPEN_AT = 10.05e-9
TAU = 50e-12


def ramp(time, at, edge=100e-12):
    return np.clip((time - at) / edge, 0, 1)


def record(step=8.0, half=0.5, split=0.6, high=-0.2, low=0.1, skip_develop=None, skip_share=None):
    """The bench's waveforms for a reference generator with the given step, half step and share errors in mV."""
    reads = refgen.schedule()
    time = np.arange(0, refgen.start(len(reads)) + 1e-9, 10e-12)
    ref_a, ref_b = np.full(time.size, VDD), np.full(time.size, VDD)
    share_n, done = np.full(time.size, VDD), np.zeros(time.size)
    for index, read in enumerate(reads):
        start = refgen.start(index)
        window = (time >= start) & (time < start + refgen.PERIOD)
        local = time[window] - start
        done[window] = VDD * (ramp(local, DONE_AT) - ramp(local, REOPEN_AT))
        if index != skip_share:
            share_n[window] = VDD * (1 - ramp(local, CLOSE_AT - 50e-12) + ramp(local, REOPEN_AT))
        levels = [VDD - refgen.SWING if low_half and index != skip_develop else VDD
                  for low_half in (read.low_a, read.low_b)]
        developed = ramp(local, refgen.DEVELOP_START)
        before = [VDD + (level - VDD) * developed for level in levels]
        middle = sum(levels) / 2
        if read.low_a != read.low_b:
            shift = split
        else:
            shift = low if read.low_a else high
        shift += step * (read.code - 8) - (half * step if read.cal else 0)
        after = np.maximum(local - CLOSE_AT, 0)
        settling = np.exp(-after / TAU)
        joined = middle + shift / 1000 * ramp(local, CLOSE_AT + 0.1e-9)
        difference = (levels[0] - levels[1]) / 2 * settling
        shared = local >= CLOSE_AT
        ref_a[window] = np.where(shared, joined + difference, before[0])
        ref_b[window] = np.where(shared, joined - difference, before[1])
        ref_a[window] = np.where(local >= REOPEN_AT, VDD, ref_a[window])
        ref_b[window] = np.where(local >= REOPEN_AT, VDD, ref_b[window])
    found = {"time": time, "ref_a": ref_a, "ref_b": ref_b, "share_n": share_n, "done": done}
    for node in refgen.STACK_NODES:
        found[node] = np.full(time.size, 0.3)
    found["xdut.n3_2"] = 0.3 + 1.2 * np.sin(time / 7e-9)
    return found


def expected_settle_mv():
    return 1000 * refgen.SWING * math.exp(-refgen.SETTLE_AFTER / TAU)


def test_known_answer():
    found = refgen.figures(record(), VDD)
    assert found["step_mv"] == pytest.approx(8.0, abs=0.01)
    assert found["step_min_mv"] == pytest.approx(8.0, abs=0.01)
    assert found["step_max_mv"] == pytest.approx(8.0, abs=0.01)
    assert found["span_low_mv"] == pytest.approx(-64.0, abs=0.01)
    assert found["span_high_mv"] == pytest.approx(56.0, abs=0.01)
    assert found["span_mv"] == pytest.approx(56.0, abs=0.01)
    assert found["half_step"] == pytest.approx(0.5, abs=0.002)
    assert found["share_split_mv"] == pytest.approx(0.6, abs=0.01)
    assert found["share_high_mv"] == pytest.approx(-0.2, abs=0.01)
    assert found["share_low_mv"] == pytest.approx(0.1, abs=0.01)
    assert found["share_spread_mv"] == pytest.approx(0.8, abs=0.02)
    assert found["settle_mv"] == pytest.approx(expected_settle_mv(), rel=0.02)
    assert found["settle_trim_mv"] == pytest.approx(expected_settle_mv(), rel=0.02)
    assert found["node_min_v"] == pytest.approx(-0.9, abs=0.01)
    assert found["node_max_v"] == pytest.approx(1.5, abs=0.01)


def test_other_signs():
    found = refgen.figures(record(step=-7.0, half=0.4, split=-1.1, high=0.3, low=-0.5), VDD)
    assert found["step_mv"] == pytest.approx(-7.0, abs=0.01)
    assert found["span_low_mv"] == pytest.approx(56.0, abs=0.01)
    assert found["span_high_mv"] == pytest.approx(-49.0, abs=0.01)
    assert found["half_step"] == pytest.approx(0.4, abs=0.002)
    assert found["share_split_mv"] == pytest.approx(-1.1, abs=0.01)
    assert found["share_high_mv"] == pytest.approx(0.3, abs=0.01)
    assert found["share_low_mv"] == pytest.approx(-0.5, abs=0.01)
    assert found["share_spread_mv"] == pytest.approx(1.4, abs=0.02)


def test_undeveloped_half_fails():
    with pytest.raises(waves.WaveError, match="starts the share"):
        refgen.figures(record(skip_develop=18), VDD)


def test_missing_share_fails():
    with pytest.raises(waves.WaveError, match="no fall"):
        refgen.figures(record(skip_share=5), VDD)


def test_dead_trim_fails():
    with pytest.raises(waves.WaveError, match="do not move"):
        refgen.figures(record(step=0.0), VDD)


def test_missing_vector_fails():
    waveform = record()
    del waveform["xdut.nh"]
    with pytest.raises(waves.WaveError):
        refgen.figures(waveform, VDD)


def test_deck_carries_the_sources():
    deck = (Path(__file__).parents[1] / "benches" / "refgen.sp").read_text()
    assert refgen.pwl() in deck
    for node in refgen.STACK_NODES:
        assert f"v({node})" in deck


def test_schedule_codes_and_cases():
    reads = refgen.schedule()
    assert [read.code for read in reads[:16]] == list(range(16))
    assert all(read.low_b and not read.low_a and not read.cal for read in reads[:16])
    assert reads[16] == refgen.Read(8, True, False, True)
    assert reads[17] == refgen.Read(8, False, False, False)
    assert reads[18] == refgen.Read(8, False, True, True)


def run_script(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(VDD))
    return subprocess.run([sys.executable, "-m", "clire_meas.refgen"], cwd=Path(__file__).parents[1], env=environment,
                          capture_output=True, text=True)


def write(folder, waveform):
    names = ["time", "ref_a", "ref_b", "share_n", "done"] + refgen.STACK_NODES
    table = np.column_stack([waveform[name] for name in names])
    header = " ".join(name if name == "time" else f"v({name})" for name in names)
    np.savetxt(folder / "refgen.dat", table, header=header, comments="")


def test_script_prints_figures(tmp_path):
    write(tmp_path, record())
    done = run_script(tmp_path)
    assert done.returncode == 0, done.stderr
    assert "step_mv = 8.000" in done.stdout
    assert "half_step = 0.50" in done.stdout


def test_script_fails_on_garbled_record(tmp_path):
    write(tmp_path, record())
    text = (tmp_path / "refgen.dat").read_text().splitlines()
    text[40] = text[40].replace("e", "x", 1)
    (tmp_path / "refgen.dat").write_text("\n".join(text))
    done = run_script(tmp_path)
    assert done.returncode != 0
    assert "step_mv" not in done.stdout


def test_script_fails_without_record(tmp_path):
    done = run_script(tmp_path)
    assert done.returncode != 0
    assert "step_mv" not in done.stdout

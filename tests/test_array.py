import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from clire_meas import array, waves

ROOT = Path(__file__).resolve().parent.parent
VDD = 1.8
WORD = 0xA53C
STEP = 0.01e-9
WRITE = (2e-9, 6e-9)
READ = (30e-9, 30.6e-9)
FLIP = 8e-9


def pulse(time, start, end, edge=0.05e-9):
    rise = np.clip((time - start) / edge, 0, 1)
    fall = np.clip((time - end) / edge, 0, 1)
    return VDD * (rise - fall)


def develop(time, final):
    fraction = np.clip((time - READ[0]) / (READ[1] - READ[0]), 0, 1)
    return VDD + (final - VDD) * fraction


def record(finals, r0=1.79, r1=1.30, word=WORD, drop=()):
    """A write of word on row 5, its inverse from FLIP on, and one develop to the given final levels."""
    time = np.arange(0, 32e-9, STEP)
    found = {"time": time, "wwl5": pulse(time, *WRITE), "rwl5": pulse(time, *READ)}
    for column in range(16):
        bit = word >> column & 1
        found[f"wbl{column}"] = np.where(time < FLIP, VDD * bit, VDD * (1 - bit))
        found[f"rbl{column}"] = develop(time, finals[column])
    found["r0bl"] = develop(time, r0)
    found["r1bl"] = develop(time, r1)
    for name in drop:
        del found[name]
    return found


def levels(word=WORD, one=1.25, zero=1.79, **changes):
    finals = [one if word >> column & 1 else zero for column in range(16)]
    for column, level in changes.items():
        finals[int(column.lstrip("c"))] = level
    return finals


def test_known_margins():
    # midpoint (1.79 + 1.30) / 2 = 1.545 V; the weakest one sits at 1.40 V and the weakest zero at 1.70 V
    found = array.figures(record(levels(c2=1.40, c0=1.70)), VDD)
    assert found["midpoint_v"] == pytest.approx(1.545, abs=1e-4)
    assert found["margin1_mv"] == pytest.approx(145, abs=0.5)
    assert found["margin0_mv"] == pytest.approx(155, abs=0.5)
    assert found["margin_mv"] == pytest.approx(145, abs=0.5)
    assert found["develop_ns"] == pytest.approx(0.6, abs=0.01)
    assert found["hold_us"] == pytest.approx((READ[0] - WRITE[1]) * 1e6, abs=1e-3)


def test_worst_column_in_either_order():
    first = array.figures(record(levels(c2=1.40, c3=1.35)), VDD)
    second = array.figures(record(levels(c2=1.35, c3=1.40)), VDD)
    assert first["margin1_mv"] == pytest.approx(145, abs=0.5)
    assert second["margin1_mv"] == pytest.approx(145, abs=0.5)
    low = array.figures(record(levels(c0=1.70, c1=1.65)), VDD)
    high = array.figures(record(levels(c0=1.65, c1=1.70)), VDD)
    assert low["margin0_mv"] == pytest.approx(105, abs=0.5)
    assert high["margin0_mv"] == pytest.approx(105, abs=0.5)


def test_wrong_side_is_negative():
    # a one left above the midpoint and a zero below it
    found = array.figures(record(levels(c2=1.60, c0=1.50)), VDD)
    assert found["margin1_mv"] == pytest.approx(-55, abs=0.5)
    assert found["margin0_mv"] == pytest.approx(-45, abs=0.5)
    assert found["margin_mv"] == pytest.approx(-55, abs=0.5)


def test_expected_word_comes_from_the_write():
    # the inverse word reads the same levels with every bit the other way
    inverse = ~WORD & 0xFFFF
    found = array.figures(record(levels(word=inverse), word=inverse), VDD)
    assert found["margin_mv"] == pytest.approx(245, abs=0.5)
    crossed = array.figures(record(levels(word=inverse)), VDD)
    assert crossed["margin_mv"] == pytest.approx(-295, abs=0.5)


@pytest.mark.parametrize("drop", [("wbl7",), ("rbl3",), ("r1bl",), ("rwl5",), ("wwl5",)])
def test_missing_vector_fails(drop):
    with pytest.raises(waves.WaveError):
        array.figures(record(levels(), drop=drop), VDD)


def test_word_without_zeros_fails():
    with pytest.raises(waves.WaveError):
        array.figures(record(levels(word=0xFFFF), word=0xFFFF), VDD)


def test_read_that_never_ends_fails():
    found = record(levels())
    found["rwl5"] = np.where(found["time"] > READ[0], VDD, 0.0)
    with pytest.raises(waves.WaveError):
        array.figures(found, VDD)


def test_missing_record_exits_non_zero(tmp_path):
    result = subprocess.run([sys.executable, "-m", "clire_meas.array"], cwd=ROOT, capture_output=True, text=True,
                            env={**os.environ, "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.8"})
    assert result.returncode != 0
    assert "array.dat" in result.stderr


def test_layout_draws_the_schematic_timing_count():
    sys.path.insert(0, str(ROOT / "scripts"))
    import gen_array
    script = (ROOT / "layout" / "clire_array.tcl").read_text()
    drawn = re.search(r"^set timing_cells (\d+)$", script, re.MULTILINE)
    assert drawn and int(drawn.group(1)) == gen_array.TIMING_CELLS


def test_extracted_wiring_counts_couplings_on_both_nets():
    sys.path.insert(0, str(ROOT / "scripts"))
    import gen_array
    totals = gen_array.extracted_wiring(ROOT / "tests/cases/extracted_wiring.spice")
    assert totals["RBL0"] == pytest.approx(2.75)
    assert totals["R0BL"] == pytest.approx(2.0)


def test_extracted_wiring_without_capacitance_fails(tmp_path):
    sys.path.insert(0, str(ROOT / "scripts"))
    import gen_array
    empty = tmp_path / "empty.spice"
    empty.write_text(".subckt clire_array A B\n.ends\n")
    with pytest.raises(SystemExit):
        gen_array.extracted_wiring(empty)
    with pytest.raises(FileNotFoundError):
        gen_array.extracted_wiring(tmp_path / "missing.spice")

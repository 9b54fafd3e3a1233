import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from clire_meas import retention_writes, waves

ROOT = Path(__file__).resolve().parent.parent
VDD = 1.8
WORD = 0b0101
COLUMNS = 4
STEP = 0.01e-9
PERIOD = 20e-9
HELD_WRITE = (12e-9, 16e-9)
FIRST_WRITE = 32e-9
WRITES = 5
READ = (FIRST_WRITE + WRITES * PERIOD, FIRST_WRITE + WRITES * PERIOD + 0.6e-9)


def pulse(time, start, end, edge=0.05e-9):
    rise = np.clip((time - start) / edge, 0, 1)
    fall = np.clip((time - end) / edge, 0, 1)
    return VDD * (rise - fall)


def develop(time, final):
    fraction = np.clip((time - READ[0]) / (READ[1] - READ[0]), 0, 1)
    return VDD + (final - VDD) * fraction


def record(finals, r0=1.79, r1=1.30, word=WORD, other=None, writes=WRITES, drop=()):
    """Row 5 written with word, row 4 written with other in each following cycle, then one develop of row 5."""
    other = ~word & (1 << COLUMNS) - 1 if other is None else other
    time = np.arange(0, READ[1] + 2e-9, STEP)
    wwl4 = sum(pulse(time, FIRST_WRITE + k * PERIOD, FIRST_WRITE + k * PERIOD + 4e-9) for k in range(writes))
    window = pulse(time, HELD_WRITE[0] - 0.5e-9, HELD_WRITE[1] + 1e-9)
    window += sum(pulse(time, FIRST_WRITE + k * PERIOD - 0.5e-9, FIRST_WRITE + k * PERIOD + 5e-9) for k in range(writes))
    found = {"time": time, "wwl5": pulse(time, *HELD_WRITE), "wwl4": wwl4, "rwl5": pulse(time, *READ),
             "r0wbl": VDD - window, "r1wbl": window}
    swap = HELD_WRITE[1] + 8e-9
    for column in range(COLUMNS):
        found[f"wbl{column}"] = np.where(time < swap, VDD * (word >> column & 1), VDD * (other >> column & 1))
        found[f"rbl{column}"] = develop(time, finals[column])
    found["r0bl"] = develop(time, r0)
    found["r1bl"] = develop(time, r1)
    for name in drop:
        del found[name]
    return found


def levels(word=WORD, one=1.25, zero=1.79, **changes):
    finals = [one if word >> column & 1 else zero for column in range(COLUMNS)]
    for column, level in changes.items():
        finals[int(column.lstrip("c"))] = level
    return finals


def test_known_answer():
    # midpoint (1.79 + 1.30) / 2 = 1.545 V, the weaker one at 1.40 V and the weaker zero at 1.70 V
    found = retention_writes.figures(record(levels(c0=1.40, c1=1.70)), VDD)
    assert found["midpoint_v"] == pytest.approx(1.545, abs=1e-4)
    assert found["margin1_mv"] == pytest.approx(145, abs=0.5)
    assert found["margin0_mv"] == pytest.approx(155, abs=0.5)
    assert found["margin_mv"] == pytest.approx(145, abs=0.5)
    # data means (1.40 + 1.25) / 2 and (1.70 + 1.79) / 2, so their middle sits at 1.535 V
    assert found["ref_shift_mv"] == pytest.approx(10, abs=0.5)
    assert found["develop_ns"] == pytest.approx(0.6, abs=0.01)
    assert found["hold_us"] == pytest.approx((READ[0] - HELD_WRITE[1]) * 1e6, abs=1e-3)
    assert found["writes"] == WRITES


def test_worst_column_in_either_order():
    first = retention_writes.figures(record(levels(c0=1.40, c2=1.35)), VDD)
    second = retention_writes.figures(record(levels(c0=1.35, c2=1.40)), VDD)
    assert first["margin1_mv"] == pytest.approx(145, abs=0.5)
    assert second["margin1_mv"] == pytest.approx(145, abs=0.5)
    low = retention_writes.figures(record(levels(c1=1.70, c3=1.65)), VDD)
    high = retention_writes.figures(record(levels(c1=1.65, c3=1.70)), VDD)
    assert low["margin0_mv"] == pytest.approx(105, abs=0.5)
    assert high["margin0_mv"] == pytest.approx(105, abs=0.5)
    # the worst of the two bits, whichever it is
    assert retention_writes.figures(record(levels(c0=1.60)), VDD)["margin_mv"] == pytest.approx(-55, abs=0.5)
    assert retention_writes.figures(record(levels(c1=1.50)), VDD)["margin_mv"] == pytest.approx(-45, abs=0.5)


@pytest.mark.parametrize("drop", [("wbl3",), ("rbl3",), ("rbl2",), ("r0bl",), ("r1wbl",), ("rwl5",), ("wwl4",), ("wwl5",)])
def test_missing_vector_fails(drop):
    with pytest.raises(waves.WaveError):
        retention_writes.figures(record(levels(), drop=drop), VDD)


def test_write_with_the_held_word_fails():
    with pytest.raises(waves.WaveError, match="opposite"):
        retention_writes.figures(record(levels(), other=WORD), VDD)


def test_hold_with_a_cycle_unwritten_fails():
    with pytest.raises(waves.WaveError, match="writes no row"):
        retention_writes.figures(record(levels(), writes=WRITES - 1), VDD)


def test_word_without_ones_fails():
    with pytest.raises(waves.WaveError):
        retention_writes.figures(record(levels(word=0), word=0), VDD)


def test_missing_record_exits_non_zero(tmp_path):
    result = subprocess.run([sys.executable, "-m", "clire_meas.retention_writes"], cwd=ROOT, capture_output=True,
                            text=True, env={**os.environ, "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.8"})
    assert result.returncode != 0
    assert "retention_writes.dat" in result.stderr


def test_slice_fits_the_bench():
    sys.path.insert(0, str(ROOT / "scripts"))
    import gen_writes_slice
    deck = (ROOT / "benches" / "retention_writes.sp").read_text().splitlines()
    instance = next(line.split() for line in deck if line.startswith("xarray "))
    assert instance[-1] == "clire_array_writes"
    assert len(instance) - 2 == len(gen_writes_slice.ports())
    drivers = [line for line in deck if line.split()[-1:] == ["clire_wdriver"]]
    assert len(drivers) == gen_writes_slice.DATA_COLUMNS

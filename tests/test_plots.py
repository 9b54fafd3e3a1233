import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("plots", ROOT / "scripts" / "plots.py")
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)

VALUES = """row,where,value,unit,netlist
reference_error,tt sample 1,21.6,mV,schematic
reference_error,tt sample 2,0.88,mV,schematic
reference_error_untrimmed,tt sample 1,12.0,mV,schematic
reference_error_untrimmed,tt sample 2,7.5,mV,schematic
latch_offset_sigma,"tt, sigma of 2 samples",10.2,mV,schematic
power,tt,0.2,mW,schematic
"""


def test_margin_table(tmp_path):
    path = tmp_path / "model_margins.csv"
    path.write_text("hold_us,margin_mv\n2.5,210.0\n10,142.9\n20,61.5\n")
    assert plots.margin_table(path) == ([2.5, 10.0, 20.0], [210.0, 142.9, 61.5])


@pytest.mark.parametrize("text", ["hold_ns,margin_mv\n1,2\n3,4\n", "hold_us,margin_mv\n1,2\n3\n",
                                  "hold_us,margin_mv\n1,2\n1,3\n", "hold_us,margin_mv\n1,2\n"])
def test_garbled_margin_table_fails(tmp_path, text):
    path = tmp_path / "model_margins.csv"
    path.write_text(text)
    with pytest.raises(plots.PlotError):
        plots.margin_table(path)


def test_missing_margin_table_fails(tmp_path):
    with pytest.raises(plots.PlotError):
        plots.margin_table(tmp_path / "transistor_margins.csv")


def test_sampled_values(tmp_path):
    (tmp_path / "values.csv").write_text(VALUES)
    assert plots.sampled_values(tmp_path / "values.csv", "reference_error") == {1: 21.6, 2: 0.88}
    assert plots.sampled_values(tmp_path / "values.csv", "reference_error_untrimmed") == {1: 12.0, 2: 7.5}
    with pytest.raises(plots.PlotError):
        plots.sampled_values(tmp_path / "values.csv", "latch_offset_sigma")


def test_mismatch_without_offset_samples_fails(tmp_path):
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "values.csv").write_text(VALUES)
    with pytest.raises(plots.PlotError):
        plots.mismatch_plot(tmp_path, tmp_path / "mismatch.png", "test")


def test_mismatch_with_unequal_sample_counts_fails(tmp_path):
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "values.csv").write_text(VALUES)
    for number in (1, 2, 3):
        folder = tmp_path / "spec" / "offset" / f"tt_sample_{number}"
        folder.mkdir(parents=True)
        (folder / "post.log").write_text(f"latch_offset_mv = {number}.0\n")
    with pytest.raises(plots.PlotError):
        plots.mismatch_plot(tmp_path, tmp_path / "mismatch.png", "test")


def test_unknown_corner_fails():
    assert plots.corner("ss_cold") == (1.62, 0)
    with pytest.raises(plots.PlotError):
        plots.corner("tt_hot")

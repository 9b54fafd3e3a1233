import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("mismatch", ROOT / "scripts" / "mismatch.py")
mismatch = importlib.util.module_from_spec(spec)
spec.loader.exec_module(mismatch)


def sample(folder, bench, number, text, log="post.log"):
    path = folder / "spec" / bench / f"tt_sample_{number}"
    path.mkdir(parents=True)
    (path / log).write_text(text)


def test_samples_read_from_both_logs(tmp_path):
    sample(tmp_path, "offset", 2, "latch_offset_mv = -3.25\n")
    sample(tmp_path, "offset", 10, "noise line\nlatch_offset_mv    =  4.5e+00\n", log="run.log")
    found = mismatch.samples(tmp_path, "offset")
    assert found == {2: {"latch_offset_mv": -3.25}, 10: {"latch_offset_mv": 4.5}}


def test_missing_figure_fails(tmp_path):
    sample(tmp_path, "offset", 1, "latch_offset_mv = 1.0\n")
    sample(tmp_path, "offset", 2, "resolves_5mv = 1\n")
    rows = mismatch.samples(tmp_path, "offset")
    with pytest.raises(SystemExit):
        mismatch.write_csv(tmp_path / "offset.csv", rows, ["latch_offset_mv"])


def test_no_samples_fails(tmp_path):
    with pytest.raises(SystemExit):
        mismatch.samples(tmp_path, "reference")

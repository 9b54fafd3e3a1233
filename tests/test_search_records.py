import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import search_records  # noqa: E402


def write_run(folder, offsets, inputs_by_read, code=7):
    folder.mkdir(parents=True)
    (folder / "post.log").write_text(f"searched_code = {code}\ntrimmed_signed_mv = 1.5\nuntrimmed_signed_mv = 6.0\n")
    lines = ["read,cycle,row,code,bit,input_mv,line_mv,vote"]
    for number, value in enumerate(inputs_by_read, start=1):
        for row in (0, 1):
            for bit, offset in enumerate(offsets):
                vote = int(value > offset) if row == 0 else 1
                lines.append(f"{number * 2 - 1 + row},{number},{row},8,{bit},{value:.4f},{-8.0 if row else 0.0},{vote}")
    (folder / "calibration_reads.csv").write_text("\n".join(lines) + "\n")


def test_bounds_of_each_threshold():
    reads_found = [(1, 0, 8, 0, 5.0, 0, 1), (2, 0, 4, 0, -3.0, 0, 0), (3, 0, 6, 0, 1.0, 0, 1), (4, 0, 5, 0, -1.0, 0, 0),
                   (1, 1, 8, 0, 9.0, 0, 0)]
    assert search_records.offset_bounds(reads_found) == {0: (-1.0, 1.0)}
    assert search_records.offset_bounds(reads_found, row=1) == {0: (9.0, math.inf)}


def test_voters_fit_finds_a_known_centre_and_spread():
    # sixteen thresholds at the quantiles of a normal of centre +3 mV and spread 10 mV, read on a fine staircase
    quantiles = [-1.863, -1.318, -1.010, -0.776, -0.579, -0.402, -0.237, -0.078,
                 0.078, 0.237, 0.402, 0.579, 0.776, 1.010, 1.318, 1.863]
    offsets = [3.0 + 10.0 * value for value in quantiles]
    reads_found = [(1, 0, 8, bit, value, 0, int(value > offset)) for bit, offset in enumerate(offsets)
                   for value in [step * 0.5 - 40 for step in range(161)]]
    centre, spread, crossed = search_records.fit_voters(search_records.offset_bounds(reads_found))
    assert centre == pytest.approx(3.0, abs=0.3)
    assert spread == pytest.approx(10.0 * 0.95, abs=1.0)
    assert crossed == 0
    shifted = [(read, row, code, bit, value - 6.0, line, vote) for read, row, code, bit, value, line, vote in reads_found]
    assert search_records.fit_voters(search_records.offset_bounds(shifted))[0] == pytest.approx(-3.0, abs=0.3)


def test_records_of_a_run_folder(tmp_path):
    offsets = [2.0 * bit - 15 for bit in range(16)]
    write_run(tmp_path / "spec" / "reference" / "tt_sample_3", offsets, [-12.0, 4.0, 20.0, -2.0], code=9)
    lines = search_records.records(tmp_path, "reference", step_mv=7.5)
    assert len(lines) == 1
    assert lines[0]["best_code"] == 7
    assert lines[0]["sample"] == 3 and lines[0]["corner"] == "tt" and lines[0]["searched_code"] == 9
    assert lines[0]["row1_line_mean_mv"] == pytest.approx(-8.0)
    assert -12.0 < lines[0]["voters_centre_mv"] < 4.0
    search_records.write_csv(tmp_path / "out.csv", lines)
    assert (tmp_path / "out.csv").read_text().splitlines()[0].startswith("corner,sample,searched_code")


def test_missing_or_garbled_records_fail(tmp_path):
    with pytest.raises(search_records.RecordError):
        search_records.records(tmp_path, "reference")
    folder = tmp_path / "spec" / "reference" / "tt"
    write_run(folder, [0.0] * 16, [1.0])
    (folder / "calibration_reads.csv").write_text("read,cycle,row,code,bit,input_mv,line_mv,vote\n1,4,0,8,0,abc,0,1\n")
    with pytest.raises(search_records.RecordError):
        search_records.records(tmp_path, "reference")
    (folder / "calibration_reads.csv").unlink()
    with pytest.raises(search_records.RecordError):
        search_records.records(tmp_path, "reference")


def test_estimated_best_code_on_either_side():
    assert search_records.estimated_best(6.0, 7.5) == 7
    assert search_records.estimated_best(3.0, 7.5) == 8
    assert search_records.estimated_best(-12.0, 7.5) == 10
    assert search_records.estimated_best(100.0, 7.5) == 0

import csv
from pathlib import Path

import pytest

from clire_meas import search_model as model

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
IDEAL = CASES / "search_terms_ideal.toml"
DETECTOR_LIST = model.detectors(model.read_terms(IDEAL)[0], "tt")


# statistics
def groups_of_thirty():
    first = [1.0] * 29 + [20.0]
    second = [-16.0] + [2.0] * 29
    third = [3.0] * 15 + [-10.0] + [3.0] * 14
    return first + second + third + [99.0] * 5


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_of_thirty(reverse):
    values = groups_of_thirty()
    if reverse:
        values = values[:90][::-1] + values[90:]
    found = model.error_statistics(values)
    assert found["groups"] == 3
    assert found["group_median"] == 16.0
    assert found["group_worst"] == 20.0
    assert found["groups_failing"] == pytest.approx(2 / 3)
    assert found["above"] == 7
    assert found["max"] == 99.0


def test_group_worsts_keep_order():
    assert model.group_worsts(groups_of_thirty()) == [20.0, 16.0, 10.0]
    assert model.group_worsts(groups_of_thirty()[:90][::-1]) == [10.0, 16.0, 20.0]
    with pytest.raises(model.SearchModelError):
        model.group_worsts([1.0] * 29)


def test_percentile_and_counts():
    assert model.percentile([5, 1, 4, 2, 3], 0.5) == 3
    assert model.percentile([5, 1, 4, 2, 3], 0.9) == pytest.approx(4.6)
    assert model.percentile([7.0], 0.99) == 7.0
    assert model.distance_counts([1, 0, 1, -1, 1, 2]) == {-1: 1, 0: 1, 1: 3, 2: 1}
    assert list(model.distance_counts([2, -3, 0])) == [-3, 0, 2]


@pytest.mark.parametrize("untrimmed, step, best", [
    (8.0, 8.0, 7), (4.1, 8.0, 7), (3.9, 8.0, 8), (4.0, 8.0, 7), (-3.9, 8.0, 8), (-4.1, 8.0, 9),
    (-100.0, 8.0, 15), (100.0, 8.0, 0), (12.0, 7.0, 6),
])
def test_best_code(untrimmed, step, best):
    assert model.best_code(untrimmed, step) == best


# terms file
def test_terms_file_reads():
    values, notes = model.read_terms(ROOT / "tests/cases/search_terms_review.toml")
    assert set(values) == set(model.CORNERS)
    assert values["tt"]["d_mv"] == 5.35
    assert values["ff_hot"]["offset_shift_mv"] == 10.0
    assert notes["tt"]["step_mv"][0] is False
    assert notes["ff_hot"]["offset_sigma_mv"][0] is True
    assert all(len(values[corner]) == len(model.TERMS) for corner in model.CORNERS)


def changed(tmp_path, old, new, count=1):
    text = IDEAL.read_text()
    assert old in text
    path = tmp_path / "terms.toml"
    path.write_text(text.replace(old, new, count))
    return path


@pytest.mark.parametrize("old, new", [
    ('d_mv = { value = 4, estimate = false, source = "forced for the test" }\n', ""),
    ("d_mv = { value = 4,", 'd_mv = { value = "4",'),
    ("d_mv = { value = 4,", "d_mv = { value = nan,"),
    ("d_mv = { value = 4,", "d_mv = { value = 4 mV,"),
    ("d_mv = { value = 4, estimate = false,", "d_mv = { value = 4,"),
    ('d_mv = { value = 4, estimate = false, source = "forced for the test" }',
     'd_mv = { value = 4, estimate = false, source = " " }'),
    ("offset_sigma_mv = { value = 0,", "offset_sigma_mv = { value = -1,"),
    ("step_mv = { value = 8,", "step_mv = { value = 0,"),
    ("d_mv = {", "d_volts = 1\nd_mv = {"),
    ("[ff_hot]", "[ff_cold]"),
])
def test_terms_file_garbled_fails(tmp_path, old, new):
    with pytest.raises(model.SearchModelError):
        model.read_terms(changed(tmp_path, old, new))


def test_terms_file_missing_fails(tmp_path):
    with pytest.raises(model.SearchModelError):
        model.read_terms(tmp_path / "none.toml")


# detectors
def test_detectors_resize_the_half_step():
    values, _ = model.read_terms(ROOT / "tests/cases/search_terms_review.toml")
    found = {name: drop for name, _, drop, _, _ in model.detectors(values, "ff_hot")}
    assert found["present"] == 5.37
    assert found["halfstep_d"] == pytest.approx(7.94 / 2)
    assert found["halfstep_centre"] == pytest.approx(7.94 / 2 - 10.0)
    # sized at tt, the capacitor follows the step but not the offset of ff_hot
    assert found["halfstep_centre_tt"] == pytest.approx(5.37 + 7.94 / 7.97 * (7.97 / 2 - 3.8 - 5.35))
    tt = {name: drop for name, _, drop, _, _ in model.detectors(values, "tt")}
    assert tt["halfstep_centre_tt"] == pytest.approx(tt["halfstep_centre"])


# Icarus output
def result_lines(samples=2):
    lines = [f"length {name} 15" for name, *_ in DETECTOR_LIST[:1]]
    for sample in range(1, samples + 1):
        for index, (name, *_) in enumerate(DETECTOR_LIST):
            if sample == 1 and index > 0:
                lines.append(f"length {name} 15")
            lines.append(f"result {sample} {name} 7 1.000000e-03 5.000000e-04")
    return lines + [f"summary samples {samples} detectors {len(DETECTOR_LIST)}"]


def test_output_parses():
    results, lengths = model.parse_output(result_lines(), DETECTOR_LIST, 2)
    assert results["present"] == [(7, 1.0, 0.5), (7, 1.0, 0.5)]
    assert set(lengths.values()) == {15}


@pytest.mark.parametrize("edit", [
    lambda lines: lines[:-1],
    lambda lines: lines + ["result 3 present 7 0 0"],
    lambda lines: lines[:3] + lines[4:],
    lambda lines: lines[:2] + ["VVP ERROR: stray"] + lines[2:],
    lambda lines: [line.replace("result 2 present 7", "result 2 present 16") for line in lines],
    lambda lines: [line.replace("result 1 rows01 7 1.000000e-03", "result 1 rows01 7 x") for line in lines],
])
def test_output_garbled_fails(edit):
    with pytest.raises(model.SearchModelError):
        model.parse_output(edit(result_lines()), DETECTOR_LIST, 2)


def test_summary_checks():
    values, _ = model.read_terms(IDEAL)
    rows = [{"untrimmed": 8.5, "judged": 0.5} for _ in range(30)]
    results, lengths = model.parse_output(result_lines(30), DETECTOR_LIST, 30)
    entries = model.summarize("tt", values["tt"], rows, DETECTOR_LIST, results, lengths)
    assert entries[0]["distances"] == {0: 30}

    # a copy that differs from the control logic, a search too long, a read the core got wrong
    results["present_copy"][1] = (8, 1.0, 0.5)
    with pytest.raises(model.SearchModelError):
        model.summarize("tt", values["tt"], rows, DETECTOR_LIST, results, lengths)
    results, lengths = model.parse_output(result_lines(30), DETECTOR_LIST, 30)
    lengths["rows01"] = 65
    with pytest.raises(model.SearchModelError):
        model.summarize("tt", values["tt"], rows, DETECTOR_LIST, results, lengths)
    lengths["rows01"] = 64
    rows[1]["untrimmed"] = 8.6
    with pytest.raises(model.SearchModelError):
        model.summarize("tt", values["tt"], rows, DETECTOR_LIST, results, lengths)


# record
def summary(corner, detector, distances, codes, errors):
    return {"corner": corner, "detector": detector, "procedure": "rtl", "d_mv": 4.0, "d_slope_mv": 0.0,
            "conditioning": 0, "cycles": 15, "samples": sum(distances.values()), "distances": distances,
            "codes": codes, "best_codes": {7: sum(distances.values())},
            "normal": model.error_statistics(errors), "judged": model.error_statistics([e + 2 for e in errors])}


def test_csv_record(tmp_path):
    errors = groups_of_thirty()
    entries = [summary("tt", "present", {-1: 10, 0: 60, 1: 20, 5: 5}, {6: 10, 7: 60, 8: 20, 12: 5}, errors)]
    path = tmp_path / "search" / "record.csv"
    model.write_csv(path, entries)
    lines = path.read_text().splitlines()
    assert lines[0].startswith("# generated by")
    rows = list(csv.DictReader(lines[1:]))
    assert len(rows) == 1
    assert rows[0]["searched_minus_best_-1"] == "10"
    assert rows[0]["searched_minus_best_+0"] == "60"
    assert rows[0]["searched_minus_best_+1"] == "20"
    assert rows[0]["searched_minus_best_+2"] == "0"
    assert rows[0]["searched_minus_best_beyond"] == "5"
    assert rows[0]["normal_group_worst_mv"] == "20.000"
    assert rows[0]["normal_groups_failing"] == "0.667"
    assert rows[0]["judged_group_worst_mv"] == "22.000"
    assert rows[0]["normal_above_15mv"] == "7"


def test_text_record():
    values, notes = model.read_terms(IDEAL)
    entries = [summary("tt", "present", {0: 70, 1: 25}, {7: 70, 8: 25}, groups_of_thirty())]
    text = model.format_record(entries, values, notes, {"seed": 3, "cpu_s": 12.0, "command": "make search-model", "terms": "records/search_terms.toml"})
    assert text.startswith(".. generated by python3 -m clire_meas.search_model")
    assert "+0: 70, +1: 25" in text
    assert "over 95 samples" in text and "the last 5 samples are left out" in text


# transistor samples
def test_comparison():
    rows = model.read_transistor_samples(CASES / "search_transistor_samples.csv")
    assert len(rows) == 6
    entries = [summary("tt", "present", {0: 50, 1: 50}, {7: 50, 8: 50}, groups_of_thirty()[:90] + [1.0] * 10),
               summary("ff_hot", "present", {0: 100}, {7: 100}, [1.0] * 100)]
    table = model.compare(rows, entries)
    found = {(corner, quantity, key): (count, expected, disagrees)
             for corner, quantity, key, count, expected, disagrees in table}
    assert found[("tt", "searched minus best", 1)] == (3, 2.0, False)
    assert found[("tt", "searched minus best", 0)] == (1, 2.0, False)
    assert found[("ff_hot", "searched minus best", 2)] == (2, 0.0, True)
    assert found[("ff_hot", "searched minus best", 0)] == (0, 2.0, True)
    assert found[("ff_hot", "searched code", 9)] == (2, 0.0, True)
    statements = model.comparison_statements(table)
    assert len(statements) == 4
    assert "At ff_hot the transistors put 2 samples at searched minus best +2 where the model predicts 0.0." in statements


def test_comparison_needs_the_corner():
    rows = model.read_transistor_samples(CASES / "search_transistor_samples.csv")
    entries = [summary("tt", "present", {0: 100}, {7: 100}, [1.0] * 100)]
    with pytest.raises(model.SearchModelError):
        model.compare(rows, entries)


@pytest.mark.parametrize("old, new", [
    (",untrimmed_signed_mv", ""),
    ("3,tt,7,7,1.0,8.5", "3,tt,seven,7,1.0,8.5"),
    ("3,tt,7,7,1.0,8.5", "3,tt,16,7,1.0,8.5"),
    ("3,tt,7,7,1.0,8.5", "3,typical,7,7,1.0,8.5"),
    ("3,tt,7,7,1.0,8.5", "3,tt,7,7,,8.5"),
])
def test_transistor_samples_garbled_fail(tmp_path, old, new):
    text = (CASES / "search_transistor_samples.csv").read_text()
    assert old in text
    path = tmp_path / "samples.csv"
    path.write_text(text.replace(old, new))
    with pytest.raises(model.SearchModelError):
        model.read_transistor_samples(path)


def test_inferred_from_mismatch(tmp_path):
    rows = model.infer_from_mismatch(CASES / "search_mismatch.csv", 8.0)
    assert [(row["best_code"], row["searched_code"]) for row in rows] == [(7, 8), (7, 7), (7, 6), (7, 10), (8, 8)]
    path = tmp_path / "inferred.csv"
    model.write_transistor_samples(path, rows, "inferred for the test")
    again = model.read_transistor_samples(path)
    assert [row["searched_code"] for row in again] == [8, 7, 6, 10, 8]
    assert path.read_text().startswith("# inferred for the test\n")


def test_inferred_garbled_fails(tmp_path):
    path = tmp_path / "mismatch.csv"
    path.write_text((CASES / "search_mismatch.csv").read_text().replace("2,1.0000,7.0000", "2,1.0000,seven"))
    with pytest.raises(model.SearchModelError):
        model.infer_from_mismatch(path, 8.0)


# Icarus runs
def icarus_run(tmp_path, terms, samples=30):
    return {entry["detector"]: entry for entry in model.run_corners(terms, samples, tmp_path, corners=("tt",), jobs=1)}


def test_ideal_search_lands_on_the_best_code(tmp_path):
    terms, _ = model.read_terms(IDEAL)
    found = icarus_run(tmp_path, terms)
    assert set(found) == {entry[0] for entry in DETECTOR_LIST}
    for name, entry in found.items():
        assert entry["distances"] == {0: 30}, name
        assert len(entry["best_codes"]) >= 4
        assert entry["normal"]["max"] <= 4.0 + 1e-6
        assert entry["cycles"] <= 64
    assert found["present"]["cycles"] == 11
    assert found["rows01"]["cycles"] == 15


def test_shared_offset_moves_the_search_one_code(tmp_path):
    terms, _ = model.read_terms(IDEAL)
    terms["tt"].update(offset_shift_mv=8.0, untrimmed_mean_mv=7.0, untrimmed_sigma_mv=1.0)
    found = icarus_run(tmp_path, terms)
    # the shift adds a whole step to the decision point unless the half step takes it back
    for name in ("present", "present_copy", "condition", "rows01", "halfstep_d", "swap", "swap_d"):
        assert found[name]["distances"] == {1: 30}, name
    for name in ("halfstep_centre", "halfstep_centre_tt", "halfstep_centre_condition"):
        assert found[name]["distances"] == {0: 30}, name


def test_swapped_read_turns_the_offset(tmp_path):
    terms, _ = model.read_terms(IDEAL)
    terms["tt"].update(offset_shift_mv=-8.0, untrimmed_mean_mv=7.0, untrimmed_sigma_mv=1.0)
    found = icarus_run(tmp_path, terms)
    # a tie keeps the bit, so with identical amplifiers the swapped pair decides at the positive threshold
    assert found["present"]["distances"] == {-1: 30}
    assert found["rows01"]["distances"] == {-1: 30}
    assert found["swap"]["distances"] == {1: 30}


def test_first_reads(tmp_path):
    terms, _ = model.read_terms(IDEAL)
    terms["tt"].update(judged_mean_mv=3.0, untrimmed_mean_mv=9.5, untrimmed_sigma_mv=0.2)
    found = icarus_run(tmp_path, terms)
    for entry in found.values():
        assert entry["judged"]["max"] == pytest.approx(entry["normal"]["max"] + 3.0, abs=1e-3)

    # a first calibration read a step low keeps bit 3 of a sample whose best code is 7
    terms["tt"].update(judged_mean_mv=0.0, first_cal_mv=-8.0, untrimmed_mean_mv=5.0)
    found = icarus_run(tmp_path, terms)
    assert found["present"]["distances"] == {1: 30}
    assert found["rows01"]["distances"] == {1: 30}
    assert found["condition"]["distances"] == {0: 30}
    assert found["halfstep_centre_condition"]["distances"] == {0: 30}

    # and a step high clears it where the best code is 8, unless the row-1 read of the bit ties the vote
    terms["tt"].update(first_cal_mv=8.0, untrimmed_mean_mv=-1.0)
    found = icarus_run(tmp_path, terms)
    assert found["present"]["distances"] == {-1: 30}
    assert found["halfstep_centre_condition"]["distances"] == {0: 30}
    assert found["rows01"]["distances"] == {0: 30}
    assert found["swap_d"]["distances"] == {0: 30}


@pytest.mark.parametrize("name", ["search_terms.toml", "search_terms_bench.toml"])
def test_project_terms_files_read(name):
    values, notes = model.read_terms(ROOT / "records" / name)
    assert all(len(values[corner]) == len(model.TERMS) for corner in model.CORNERS)
    assert notes["tt"]["d_mv"][0] is False

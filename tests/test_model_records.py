import json

import pytest

from clire_meas import model_records


def write(folder, name, record):
    path = folder / "spec" / "bench" / name
    path.mkdir(parents=True)
    (path / "record.json").write_text(json.dumps(record))


def trim_rows(distance=0):
    return [{"ref_error_mv": error, "searched": 8, "best": 8 + distance, "distance": distance, "cycles": 19,
             "searched_error_mv": 0.0, "best_error_mv": 0.0} for error in (-5, 0, 5)]


def test_records_list_their_misses(tmp_path):
    retention, trim = tmp_path / "retention", tmp_path / "trim"
    write(retention, "hot", {"temp": 85, "vdd": 1.62, "retention_us": 8.0, "parameters": {"i_leak1_wbl0": 3e-12}})
    write(retention, "cold", {"temp": 0, "vdd": 1.62, "retention_us": 900.0, "parameters": {"i_leak1_wbl0": 1e-14}})
    write(trim, "tt", {"corner": "tt", "vdd": 1.8, "parameters": {"trim_step": 8e-3}, "trim": trim_rows(2)})
    text = model_records.document(model_records.load(retention), model_records.load(trim), "make model-records")
    assert "85 C, 1.62 V: 8 us" in text
    assert "900 us" in text
    assert "tt 1.8 V at -5 mV: code 8 against 10" in text


def test_records_without_runs_fail(tmp_path):
    with pytest.raises(model_records.RecordError):
        model_records.load(tmp_path)

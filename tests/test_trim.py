import pytest

from clire_meas import stimulus, trim, waves

import macro_record
from macro_record import VDD

LAST_SEARCH_CYCLE = 17


def make(schedule, best=5, step=7.5, searched=6):
    forced = {index: schedule.cycles[index].code for index, cycle in enumerate(schedule.cycles) if cycle.tag.startswith("code")}

    def codes(index):
        if index in forced:
            return forced[index]
        if index < 2:
            return 8
        return index % 16 if index < LAST_SEARCH_CYCLE else searched

    def levels(index):
        code = forced.get(index, searched)
        error = step * (code - best) * 1e-3
        word = stimulus.WORD
        bitlines = {bit: 1.2 if word >> bit & 1 else 1.78 for bit in range(16)}
        return (1.78, 1.2, 1.49 + error, bitlines, word)
    return macro_record.build(schedule, levels, codes)


def test_known_search_and_sweep():
    schedule = stimulus.trim()
    found = trim.figures(make(schedule), schedule, VDD)
    assert found["searched_code"] == 6
    assert found["best_code"] == 5
    assert found["code_distance"] == 1
    assert found["step_mv"] == pytest.approx(7.5, abs=0.05)
    assert found["span_low_mv"] == pytest.approx(-60, abs=0.5)
    assert found["span_high_mv"] == pytest.approx(52.5, abs=0.5)
    # the code last moves just after the edge of cycle 17, the 16th edge after the release
    assert found["settle_cycles"] == LAST_SEARCH_CYCLE - 1


def test_best_code_on_either_side():
    schedule = stimulus.trim()
    assert trim.figures(make(schedule, best=9), schedule, VDD)["code_distance"] == 3
    assert trim.figures(make(schedule, best=2), schedule, VDD)["code_distance"] == 4


def test_negative_step_is_signed():
    schedule = stimulus.trim()
    assert trim.figures(make(schedule, step=-7.5), schedule, VDD)["step_mv"] == pytest.approx(-7.5, abs=0.05)


def test_code_pins_missing_fail():
    schedule = stimulus.trim()
    record = make(schedule)
    del record["tc2"]
    with pytest.raises(waves.WaveError):
        trim.figures(record, schedule, VDD)


def test_forced_code_not_shown_fails():
    schedule = stimulus.trim()
    record = make(schedule)
    record["tc3"][:] = 0
    with pytest.raises(waves.WaveError):
        trim.figures(record, schedule, VDD)


def test_root_files_are_linked_under_lowercase_names(tmp_path, monkeypatch):
    root = tmp_path / "Project"
    (root / "build").mkdir(parents=True)
    (root / "build" / "Image.vvp").write_text("x")
    monkeypatch.setattr(trim, "ROOT", root)
    folder = tmp_path / "run"
    folder.mkdir()
    text = trim.resolve('sim_args=["$ROOT/build/Image.vvp"]', folder)
    assert text == 'sim_args=["image.vvp"]'
    assert (folder / "image.vvp").resolve() == root / "build" / "Image.vvp"


def test_missing_root_file_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(trim, "ROOT", tmp_path)
    with pytest.raises(waves.WaveError):
        trim.resolve('sim_args=["$ROOT/build/none.vvp"]', tmp_path)


def test_deck_carries_the_supply_and_pin_loads_but_not_the_array(tmp_path):
    # make builds the logic image that the deck links
    path = trim.deck(tmp_path, "header.spice", "cells.spice")
    text = path.read_text().lower()
    assert "vsupply vdd 0 {vdd}" in text and "cout15 dout15 0 10f" in text
    assert "clire_array.spice" not in text and ".include loads.inc" not in text

from pathlib import Path

import numpy as np
import pytest

from clire_meas import model, model_decks

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"
VDD = 1.62


# read current


def test_read_current_fit_recovers_a_power_law():
    levels = np.linspace(0.55, 1.0, 7)
    currents = 2e-5 * (levels - 0.40) ** 1.8
    a, b, vt, error = model.fit_read_current(levels, currents)
    assert vt == pytest.approx(0.40, abs=0.005)
    assert b == pytest.approx(1.8, rel=0.02)
    assert a == pytest.approx(2e-5, rel=0.05)
    assert error < 0.01


def test_read_current_fit_needs_positive_points():
    with pytest.raises(model.ModelError):
        model.fit_read_current([0.6, 0.7, 0.8], [1e-6, -1e-6, 2e-6])
    with pytest.raises(model.ModelError):
        model.fit_read_current([0.6, 0.7], [1e-6, 2e-6])


def test_read_points_take_the_zero_column_off():
    figures = {"c_bitline": 50e-15, "levels": [-0.08, 0.6, 0.8, 1.0],
               "swings": [0.005, 0.105, 0.205, 0.305]}
    levels, currents = model.read_current_points(figures, 1e-9, VDD)
    assert levels == [0.6, 0.8, 1.0]
    # 0.1 V on 50 fF in 1 ns is 5 uA
    assert currents == pytest.approx([5e-6, 10e-6, 15e-6])


def test_read_points_refuse_a_flat_block():
    figures = {"c_bitline": 50e-15, "levels": [-0.08, 0.6, 0.8, 1.0], "swings": [0.005, 0.006, 0.007, 0.2]}
    with pytest.raises(model.ModelError):
        model.read_current_points(figures, 1e-9, VDD)


# leakage


def leakage(levels, i1, s1, i0, s0, written0=-0.08, written1=0.97):
    return i1 * np.exp((levels - written1) / s1) - i0 * np.exp((written0 - levels) / s0)


def test_leakage_fit_recovers_both_terms():
    levels = np.arange(-0.14, 1.07, 0.01)
    currents = leakage(levels, 2.8e-12, 1.2, 15e-12, 0.032)
    i1, s1, i0, s0, error = model.fit_leakage(levels, currents, -0.08, 0.97)
    assert i1 == pytest.approx(2.8e-12, rel=0.05)
    assert s1 == pytest.approx(1.2, rel=0.1)
    assert i0 == pytest.approx(15e-12, rel=0.05)
    assert s0 == pytest.approx(0.032, rel=0.05)
    assert error < 0.05


def test_leakage_fit_keeps_the_sign():
    # a node that charges at the 1 and discharges at the 0 is not a cell; the fit must not hide it
    levels = np.arange(-0.14, 1.07, 0.01)
    currents = -leakage(levels, 2.8e-12, 1.2, 15e-12, 0.032)
    i1, _, i0, _, _ = model.fit_leakage(levels, currents, -0.08, 0.97)
    assert i1 < 0 and i0 < 0


def test_leakage_fit_refuses_a_short_sweep():
    with pytest.raises(model.ModelError):
        model.fit_leakage(np.array([0.1, 0.2]), np.array([1e-12, 2e-12]), -0.08, 0.97)


# capacitance


def test_line_capacitance_from_a_ramp():
    time = np.linspace(0, 4e-9, 4001)
    # 47 fF pulled 0.3 V down over 1 ns from 1 ns on
    current = np.where((time > 1e-9) & (time < 2e-9), 47e-15 * 0.3 / 1e-9, 0.0)
    assert model.line_capacitance(time, current, 0.9e-9, 3e-9, 0.3) == pytest.approx(47e-15, rel=0.01)
    with pytest.raises(model.ModelError):
        model.line_capacitance(time, -current, 0.9e-9, 3e-9, 0.3)


def test_node_capacitance_from_a_ramp():
    time = np.linspace(0, 9e-9, 9001)
    current = np.where((time > 2e-9) & (time < 7e-9), 7.5e-15 * 0.4 / 5e-9, 0.0)
    record = {"time": time, "i(vramp)": current}
    assert model.node_capacitance(record, 0.57, 0.97) == pytest.approx(7.5e-15, rel=0.01)
    with pytest.raises(model.ModelError):
        model.node_capacitance({"time": time, "i(vramp)": -current}, 0.57, 0.97)


# retention search


def test_crossing_interpolates_between_reads():
    holds = [100e-6, 200e-6, 300e-6, 400e-6]
    margins = [0.140, 0.110, 0.070, 0.030]
    # 70 mV at 300 us and 30 mV at 400 us put 50 mV at 350 us
    assert model.crossing_hold(holds, margins) == pytest.approx(350e-6)


def test_crossing_takes_the_first_fall():
    holds = [1e-6, 2e-6, 3e-6, 4e-6]
    assert model.crossing_hold(holds, [0.2, 0.04, 0.2, 0.04]) == pytest.approx(1e-6 + 0.15 / 0.16 * 1e-6)
    assert model.crossing_hold(holds, [0.2, 0.2, 0.2, 0.04]) == pytest.approx(3e-6 + 0.15 / 0.16 * 1e-6)


def test_crossing_of_a_word_never_held_is_zero():
    assert model.crossing_hold([1e-6, 2e-6], [0.04, 0.01]) == 0.0


def test_crossing_without_a_fall_fails():
    with pytest.raises(model.ModelError):
        model.crossing_hold([1e-6, 2e-6], [0.2, 0.1])
    with pytest.raises(model.ModelError):
        model.crossing_hold([2e-6, 1e-6], [0.2, 0.01])
    with pytest.raises(model.ModelError):
        model.crossing_hold([], [])


# files


def test_table_reads_a_wrdata_file(tmp_path):
    path = tmp_path / "t.dat"
    path.write_text(" v-sweep v(level) i(vforce0)\n 0 0 1e-12\n 0.1 0.1 2e-12\n")
    table = model.load_table(path)
    assert list(table) == ["v-sweep", "level", "i(vforce0)"]
    assert table["i(vforce0)"][1] == 2e-12


@pytest.mark.parametrize("text", [" time v(a)\n 0 1\n", " time v(a)\n 0 1\n 1 x\n", " time v(a)\n 0 1\n 1 2 3\n"])
def test_table_refuses_garbled_files(tmp_path, text):
    path = tmp_path / "t.dat"
    path.write_text(text)
    with pytest.raises(model.ModelError):
        model.load_table(path)


def test_table_refuses_a_missing_file(tmp_path):
    with pytest.raises(model.ModelError):
        model.load_table(tmp_path / "none.dat")


READS = """trim_code = 8
read hold_ns = 10000.000 margin_mv = 186.5000 one_mv = 186.5100 zero_mv = 186.5000 dout = a53c word = a53c
read hold_ns = 20000.000 margin_mv = 40.0000 one_mv = 40.0100 zero_mv = 40.0000 dout = a53d word = a53c
done
"""


def test_model_reads_are_parsed():
    holds, margins, correct = model.parse_model_reads(READS)
    assert holds == pytest.approx([10e-6, 20e-6])
    assert margins == pytest.approx([0.1865, 0.040])
    assert correct == [True, False]


@pytest.mark.parametrize("text", [READS.replace("done\n", ""), READS.replace("margin_mv = 40", "margin_mv = forty"),
                                  "trim_code = 8\ndone\n"])
def test_model_reads_refuse_garbled_output(text):
    with pytest.raises(model.ModelError):
        model.parse_model_reads(text)


def test_parameters_must_all_be_measured():
    values = {name: 1.0 for name in model.PARAMETER_NOTES}
    text = model.format_parameters(values, "tt")
    assert all(f"\n{name} 1  #" in text for name in model.PARAMETER_NOTES)
    del values["c_node"]
    with pytest.raises(model.ModelError):
        model.format_parameters(values, "tt")


# timing and hold records


def edge_wave(time, edges, start_high=False, edge=50e-12):
    level = np.full_like(time, 1.0 if start_high else 0.0)
    for index, when in enumerate(edges):
        step = np.clip((time - when) / edge + 0.5, 0, 1)
        level = level + (step if (index % 2 == 0) != start_high else -step)
    return VDD * level


def test_timing_figures_from_known_edges():
    time = np.arange(0, 45e-9, 5e-12)
    record = {
        "time": time,
        "clk": edge_wave(time, [5e-9, 15e-9, 25e-9, 35e-9]),
        "rwl5": edge_wave(time, [15.7e-9, 17.1e-9, 35.7e-9, 37.0e-9]),
        "twwl": edge_wave(time, [5.4e-9, 10.5e-9, 25.4e-9, 30.6e-9]),
        "share_n": edge_wave(time, [17.6e-9, 25.5e-9, 37.55e-9], start_high=True),
        "iso": edge_wave(time, [18.1e-9, 26e-9, 38.05e-9]),
        "dout": edge_wave(time, [18.9e-9, 38.8e-9]),
    }
    found = model.timing_figures(record, [5e-9, 25e-9], VDD)
    assert found["t_develop"] == pytest.approx(1.3e-9, abs=2e-12)
    assert found["share_after"] == pytest.approx(0.55e-9, abs=2e-12)
    assert found["isolate_after"] == pytest.approx(0.5e-9, abs=2e-12)
    assert found["latch_delay"] == pytest.approx(13.8e-9, abs=2e-12)
    assert found["write_pulse"] == pytest.approx(5.2e-9, abs=2e-12)


def test_hold_margins_against_the_shared_reference():
    time = np.arange(0, 30e-9, 5e-12)
    record = {
        "time": time,
        "wwl5": edge_wave(time, [2e-9, 7e-9]),
        "rwl5": edge_wave(time, [20e-9, 21e-9]),
        "ref_a": np.full_like(time, 1.46), "ref_b": np.full_like(time, 1.44),
        # the 1 sits 150 mV below REF (1.45 V) and the 0 120 mV above it
        "rbl_a": np.full_like(time, 1.30), "rbl_b": np.full_like(time, 1.57),
    }
    holds, margins, ones, zeros = model.hold_margins(record, [20e-9], 1e-9, VDD)
    assert holds[0] == pytest.approx(13e-9, abs=2e-12)
    assert ones[0] == pytest.approx(0.150)
    assert zeros[0] == pytest.approx(0.120)
    assert margins[0] == pytest.approx(0.120)


def test_wiring_comes_from_the_slice(tmp_path):
    path = tmp_path / "slice.spice"
    path.write_text("cwire_rbl0 RBL0 VSS 8.186f\ncwire_r0bl R0BL VSS 26.26f\n")
    assert model_decks.wires(path) == pytest.approx({"rbl0": 8.186e-15, "r0bl": 26.26e-15})
    path.write_text("* nothing\n")
    with pytest.raises(model_decks.DeckError):
        model_decks.wires(path)
    with pytest.raises(model_decks.DeckError):
        model_decks.wires(tmp_path / "none.spice")


# the model itself


def test_model_retention_has_the_known_answer(tmp_path):
    # constant 10 pA on 10 fF drops a held 1 by 1 mV/us from 1.0 V; the read swing is
    # (v - 0.4) with a = 1e-5 A/V, 1 ns and 10 fF, so the margin (v - 0.4) / 2 reaches 50 mV
    # at 0.5 V, after 500 us
    retention = model.model_retention(tmp_path, CASES / "model_linear.params")["retention"]
    assert retention == pytest.approx(500e-6, rel=0.005)


@pytest.mark.parametrize("change", ["drop", "unknown", "garbled"])
def test_model_refuses_a_bad_parameter_file(tmp_path, change):
    lines = (CASES / "model_linear.params").read_text().splitlines()
    if change == "drop":
        lines = [line for line in lines if not line.startswith("c_node ")]
    elif change == "unknown":
        lines.append("c_nodes 1e-15")
    else:
        lines.append("c_node 1e-15 2e-15")
    path = tmp_path / "bad.params"
    path.write_text("\n".join(lines) + "\n")
    image = model.compile_model(tmp_path)
    with pytest.raises(model.ModelError):
        model.run_model(image, path, 10e-6, 10e-6, 2)


def test_model_refuses_a_missing_parameter_file(tmp_path):
    image = model.compile_model(tmp_path)
    with pytest.raises(model.ModelError):
        model.run_model(image, tmp_path / "none.params", 10e-6, 10e-6, 2)


TRIM = "searched code = 7 cycles = 19\n" + "".join(
    f"forced code = {code} error_mv = {(code - 8) * 8.0 + 5.0:.4f}\n" for code in range(16)) + "done\n"


def test_trim_output_is_parsed():
    searched, cycles, errors = model.parse_trim(TRIM)
    assert (searched, cycles) == (7, 19)
    assert errors[7] == pytest.approx(-3e-3)
    assert min(range(16), key=lambda code: abs(errors[code])) == 7


@pytest.mark.parametrize("text", [TRIM.replace("done\n", ""), TRIM.replace("forced code = 3 ", "forced code = 4 "),
                                  TRIM.replace("searched code = 7 cycles = 19\n", "")])
def test_trim_output_refuses_garbled_text(text):
    with pytest.raises(model.ModelError):
        model.parse_trim(text)


def test_trim_search_lands_on_the_best_code(tmp_path):
    # 8 mV steps: -30 mV is best met by code 12 (+2 mV), and the span ends at codes 0 and 15
    rows = model.trim_record(tmp_path, CASES / "model_linear.params")
    found = {row["ref_error_mv"]: row for row in rows}
    assert found[0]["searched"] == 8 and found[0]["best"] == 8
    assert found[-30]["best"] == 12 and found[-30]["distance"] == 0
    assert found[70]["best"] == 0 and found[-70]["best"] == 15
    assert all(row["distance"] <= 1 for row in rows)


class AnyWire(dict):
    def __contains__(self, key):
        return True

    def __getitem__(self, key):
        return 1e-15


def test_benches_list_the_cells_that_the_decks_use():
    import re
    import tomllib

    for config in ("signoff/clire.toml", "records/model.toml"):
        benches = tomllib.loads((ROOT / config).read_text())["bench"]
        listed = [bench["cell"] for bench in benches if "clire_meas.model" in bench.get("command", "")]
        assert listed and all(cells == model.CELLS for cells in listed)

    wiring = AnyWire()
    texts = [model_decks.timing_deck("h", "n", wiring)[0],
             model_decks.read_deck("h", "n", wiring, 5e-9, 1e-9, 1e-9, model.READ_LEVELS)[0],
             model_decks.cell_deck("h", "n", -0.1, 1.1, 1.0),
             model_decks.hold_deck("h", "n", wiring, 5e-9, 1e-9, 0.5e-9, [1e-6, 2e-6])[0],
             model.refgen_deck("h", "n")]
    used = set(re.findall(r"^x\S+ .* (clire_\w+)$", "\n".join(texts), re.M))
    assert used == set(model.CELLS)


def test_decks_share_the_array_script_counts():
    import re

    script = (ROOT / "scripts/gen_array.py").read_text()
    for name in ("ROWS", "REPLICAS", "TIMING_CELLS"):
        found = re.search(rf"^{name} = (\d+)$", script, re.M)
        assert found and int(found[1]) == getattr(model_decks, name)


def test_margins_are_written_in_order_of_hold(tmp_path):
    path = tmp_path / "margins.csv"
    model.write_margins(path, [20e-6, 10e-6, 20e-6], [0.100, 0.150, 0.090])
    assert path.read_text() == "hold_us,margin_mv\n10,150\n20,90\n"


def test_no_margins_fail(tmp_path):
    with pytest.raises(model.ModelError):
        model.write_margins(tmp_path / "margins.csv", [], [])

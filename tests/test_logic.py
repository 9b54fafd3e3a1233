from pathlib import Path

import pytest

from clire_meas import logic

ROOT = Path(__file__).resolve().parents[1]

PASSED = ["search start ref_error_mv -1.875 cycles 19 code 8 best 8",
          "search reset_in_search ref_error_mv -1.875 cycles 19 code 9 best 8",
          "summary failures 0 checks 312"]

FAILED = ["search start ref_error_mv 20.000 cycles 19 code 3 best 5",
          "FAIL start: code 3, best 5",
          "FAIL read: row 4 read 1234, written 1235",
          "summary failures 2 checks 300"]

PARAMETERS = "# tt\nvdd 1.8\ntrim_step 7.5e-3\nref_error 0\noffset_sigma 0.01\n"


def test_bench_counts():
    assert logic.bench_result(PASSED)[:2] == (0, 312)
    failures, checks, failed = logic.bench_result(FAILED)
    assert (failures, checks) == (2, 300)
    assert failed == FAILED[1:3]


@pytest.mark.parametrize("lines", [
    PASSED[:2],
    PASSED + ["search start ref_error_mv 0.000 cycles 19 code 8 best 8"],
    ["timeout after 3000 cycles"],
    PASSED[:1] + ["VVP ERROR: %cmp/u operand width mismatch"] + PASSED[1:],
    FAILED[:2] + FAILED[3:],
    PASSED[:2] + ["summary failures 0 checks 0"],
])
def test_bench_garbled_fails(lines):
    with pytest.raises(logic.LogicError):
        logic.bench_result(lines)


def test_reset_counts():
    assert logic.reset_result(["summary reset_unknowns 0 samples 849"]) == (0, [])
    lines = ["unknown cal", "unknown row[3]", "summary reset_unknowns 2 samples 849"]
    assert logic.reset_result(lines) == (2, ["cal", "row[3]"])


@pytest.mark.parametrize("lines", [
    [],
    ["unknown cal", "summary reset_unknowns 0 samples 849"],
    ["summary reset_unknowns 0 samples 0"],
    ["reset_unknowns = 0"],
])
def test_reset_garbled_fails(lines):
    with pytest.raises(logic.LogicError):
        logic.reset_result(lines)


def test_ref_error_is_set_once():
    text = logic.with_ref_error(PARAMETERS, -0.0125)
    assert logic.parameter(text, "ref_error") == pytest.approx(-0.0125)
    assert logic.parameter(text, "trim_step") == pytest.approx(7.5e-3)
    assert text.count("ref_error") == 1


@pytest.mark.parametrize("text", [PARAMETERS.replace("ref_error 0\n", ""),
                                  PARAMETERS + "ref_error 0.001\n",
                                  PARAMETERS.replace("ref_error 0", "# ref_error 0")])
def test_ref_error_missing_or_twice_fails(text):
    with pytest.raises(logic.LogicError):
        logic.with_ref_error(text, 0.01)


def reset_unknowns(tmp_path, source):
    (tmp_path / "clire_ctrl.sv").write_text(source)
    image = tmp_path / "reset.vvp"
    logic.compile_image([str(tmp_path / "clire_ctrl.sv"), "tb/clire_ctrl_reset_tb.sv"], "clire_ctrl_reset_tb", image)
    return logic.reset_result(logic.simulate(image, ["+seed=3"], tmp_path / "reset.log"))


def test_reset_test_on_the_logic(tmp_path):
    assert reset_unknowns(tmp_path, (ROOT / "rtl/clire_ctrl.sv").read_text()) == (0, [])


def test_reset_test_finds_missing_resets(tmp_path):
    source = (ROOT / "rtl/clire_ctrl.sv").read_text()
    for line in ("      cal <= 1'b0;\n", "      row <= '0;\n"):
        assert source.count(line) == 1
        source = source.replace(line, "")
    assert reset_unknowns(tmp_path, source) == (5, ["cal", "row[0]", "row[1]", "row[2]", "row[3]"])


def test_missing_or_broken_source_fails(tmp_path):
    with pytest.raises(logic.LogicError):
        logic.compile_image(["tb/no_such_bench.sv"], "clire_ctrl_tb", tmp_path / "missing.vvp")
    (tmp_path / "broken.sv").write_text("module broken; initial begin $display(\"x\") end endmodule\n")
    with pytest.raises(logic.LogicError):
        logic.compile_image([str(tmp_path / "broken.sv")], "broken", tmp_path / "broken.vvp")


def bench_failures(tmp_path, control, quarters):
    image = tmp_path / "bench.vvp"
    sources = [str(control)] + logic.BENCH_SOURCES[1:]
    logic.compile_image(sources, "clire_ctrl_tb", image)
    base = (ROOT / "tests/cases/logic_tt.params").read_text()
    step = logic.parameter(base, "trim_step")
    total = 0
    for quarter in quarters:
        path = tmp_path / f"params_{quarter}.txt"
        path.write_text(logic.with_ref_error(base, quarter * step / 4))
        total += logic.bench_result(logic.simulate(image, [f"+params={path}", "+seed=5"], tmp_path / "bench.log"))[0]
    return total


def test_bench_passes_the_logic(tmp_path):
    assert bench_failures(tmp_path, ROOT / "rtl/clire_ctrl.sv", (-26, 0, 13)) == 0


def test_bench_finds_a_trim_one_cycle_late(tmp_path):
    source = (ROOT / "rtl/clire_ctrl.sv").read_text()
    line = "      trim <= result_next | probe_next;\n"
    assert source.count(line) == 1
    (tmp_path / "clire_ctrl.sv").write_text(source.replace(line, "      trim <= result | probe;\n"))
    assert bench_failures(tmp_path, tmp_path / "clire_ctrl.sv", (-26, 0, 13)) > 0

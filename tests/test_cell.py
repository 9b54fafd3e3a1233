import re
from collections import Counter
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "cell.sp"
LINES = ROOT / "benches" / "lines.sp"
DEVELOP = "sky130_fd_pr__cap_mim_m3_1"
TOP = ROOT / "spice" / "clire.spice"
MATCH = "sky130_fd_pr__nfet_01v8"
GROUND = {"vss": "0", "0": "0"}


def cards(text):
    lines = []
    for line in text.lower().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            lines.append(line)
    return lines


def top_body():
    body = TOP.read_text()
    start = body.lower().index(".subckt clire ")
    return body[start:body.lower().index(".ends clire", start)]


def instances(text):
    found = {}
    for card in cards(text):
        if card.startswith("x"):
            words = [word for word in card.split() if "=" not in word]
            nodes = [GROUND.get(node, node) for node in words[1:-1]]
            found[words[0]] = (nodes, words[-1])
    return found


def params(text):
    values = {}
    for card in cards(text):
        if card.startswith(".param"):
            values.update(re.findall(r"(\w+)=(\S+)", card))
    return values


@pytest.fixture(scope="module")
def netlists():
    return instances(top_body()), instances(LINES.read_text())


def sense_inputs(found, pin):
    return Counter(nodes[pin] for nodes, cell in found.values() if cell == "clire_sense")


def test_reference_halves_carry_eight_sense_inputs(netlists):
    top, bench = netlists
    for found in (top, bench):
        references = sense_inputs(found, 1)
        assert references["ref_a"] == 8 and references["ref_b"] == 8


def test_data_bitlines_carry_one_sense_input_and_one_matching_load(netlists):
    for found in netlists:
        inputs = sense_inputs(found, 0)
        caps = Counter(nodes[1] for nodes, cell in found.values() if cell == MATCH)
        for column in range(16):
            assert inputs[f"rbl{column}"] == 1
            assert caps[f"rbl{column}"] == 1
        assert caps["tbl"] == 1


def test_develop_loads_one_a_line_and_three_a_half(netlists):
    for found in netlists:
        loads = Counter(nodes[0] for nodes, cell in found.values() if cell == DEVELOP)
        assert all(loads[f"rbl{column}"] == 1 for column in range(16))
        assert loads["tbl"] == 1 and loads["ref_a"] == 3 and loads["ref_b"] == 3


def test_array_and_reference_wired_as_in_the_macro(netlists):
    top, bench = netlists
    array_top = next(nodes for nodes, cell in top.values() if cell == "clire_array")
    array_bench = next(nodes for nodes, cell in bench.values() if cell == "clire_array")
    assert array_top[-9:-2] == array_bench[-9:-2] == ["r0wbl", "r1wbl", "ref_a", "ref_b", "vdd", "tbl", "pch_n"]
    reference_top = next(nodes for nodes, cell in top.values() if cell == "clire_refgen")
    reference_bench = next(nodes for nodes, cell in bench.values() if cell == "clire_refgen")
    assert reference_top[:2] == reference_bench[:2] == ["ref_a", "ref_b"]


def test_wire_estimates_follow_the_macro():
    top, bench = params(top_body()), params(LINES.read_text())
    wires = [name for name in top if name.startswith("wire_")]
    assert wires
    for name in wires:
        assert bench[name] == top[name], name


def test_printed_gmin_is_the_one_simulated():
    text = BENCH.read_text().lower()
    option = re.search(r"^\.option .*\bgmin=(\S+)", text, flags=re.M)
    printed = re.search(r"^echo gmin = (\S+)$", text, flags=re.M)
    assert option and printed and float(option.group(1)) == float(printed.group(1))


def test_control_block_ends_the_run():
    control = BENCH.read_text().lower().split(".control", 1)[1].split(".endc", 1)[0].split()
    assert control.count("run") == 1 and control[-1] == "quit"


def test_parser_sees_a_wrong_load():
    moved = top_body().replace("xsense7 RBL7 REF_A", "xsense7 RBL7 REF_B")
    assert sense_inputs(instances(moved), 1)["ref_a"] == 7

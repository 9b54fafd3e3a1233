import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("datasheet_table", ROOT / "scripts" / "datasheet_table.py")
table = importlib.util.module_from_spec(spec)
spec.loader.exec_module(table)

LIMITS = """
[[corner]]
name = "tt"
[[corner]]
name = "ss_cold"
[[corner]]
name = "ff_hot"

[[spec]]
name = "retention_margin"
figure = "retention.margin_mv"
min = 50
unit = "mV"
about = "margin after the hold"
corners = ["ff_hot"]
at = {vdd = [1.62, 1.98]}

[[spec]]
name = "reference_error"
figure = "reference.trimmed_error_mv"
max = 15
unit = "mV"
about = "reference error"
samples = 3

[[spec]]
name = "power"
figure = "power.power_mw"
max = 0.6
unit = "mW"
about = "power"
corners = ["tt"]
"""

PROJECT = """
[[spec]]
name = "halves_apart"
figure = "trim.halves_apart_mv"
min = -2
max = 2
unit = "mV"
about = "halves apart"
"""

VALUES = """row,where,value,unit,netlist
retention_margin,ff_hot vdd=1.62,142.9005,mV,schematic
retention_margin,ff_hot vdd=1.98,189.5442,mV,schematic
reference_error,tt sample 1,21.6,mV,schematic
reference_error,tt sample 2,0.88,mV,schematic
reference_error,tt sample 3,3.5,mV,schematic
halves_apart,tt,0.02,mV,schematic
halves_apart,ss_cold,0.04,mV,schematic
halves_apart,ff_hot,-0.08,mV,schematic
"""

TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| margin after the hold | at least 50 | 142.9 | mV | ff_hot vdd=1.62 | 142.9 | 189.54 | met on the schematic |
| reference error | at most 15 | 21.6 | mV | tt sample 1 | 0.88 | 21.6 | missed on the schematic |
| power | at most 0.6 |  | mW |  |  |  | not measured |
| halves apart | at least -2, at most 2 | -0.08 | mV | ff_hot | -0.08 | 0.04 | met on the schematic |
"""


def write(folder):
    (folder / "limits.toml").write_text(LIMITS)
    (folder / "config.toml").write_text(f'include = "{folder / "limits.toml"}"\n' + PROJECT)
    (folder / "values.csv").write_text(VALUES)
    (folder / "table.md").write_text(TABLE)


def rows(folder, pending=()):
    config = table.load_config(folder / "config.toml")
    found = table.table_rows("clire", config, table.load_values(folder / "values.csv"),
                             table.load_status(folder / "table.md"), list(pending), "CI")
    return {row[0]: row for row in found}


def test_known_table(tmp_path):
    write(tmp_path)
    found = rows(tmp_path, ["clire:spec:reference_error", "other:spec:power"])
    assert found["retention_margin"] == ["retention_margin", "specification", "at least 50 mV",
                                         "142.9 mV (1.62 V), 189.5 mV (1.98 V)", "ff_hot, 1.62 and 1.98 V",
                                         "extracted array", "CI", "met"]
    assert found["reference_error"][3] == "0.88 to 21.6 mV over 3 samples"
    assert found["reference_error"][4] == "tt, 3 samples"
    assert found["reference_error"][5].startswith("schematic slice")
    assert found["reference_error"][7] == "missed, pending"
    assert found["power"][3:] == ["none", "tt", "extracted array", "none", "not measured"]
    assert found["halves_apart"][1:5] == ["project", "-2 to 2 mV", "-0.08 mV (ff_hot) to 0.04 mV (ss_cold)", "every corner"]


def test_range_names_the_corner_of_each_end_in_either_order(tmp_path):
    entries = [("tt", 7.5, "mV"), ("fs_hot", 6.2, "mV"), ("ss_cold", 9.1, "mV")]
    assert table.figure_text(entries) == "6.2 mV (fs_hot) to 9.1 mV (ss_cold)"
    assert table.figure_text(entries[::-1]) == "6.2 mV (fs_hot) to 9.1 mV (ss_cold)"


def test_missing_values_fail(tmp_path):
    with pytest.raises(table.TableError):
        table.load_values(tmp_path / "values.csv")


def test_garbled_values_fail(tmp_path):
    (tmp_path / "values.csv").write_text(VALUES.replace("142.9005", "142.9.005"))
    with pytest.raises(table.TableError):
        table.load_values(tmp_path / "values.csv")
    (tmp_path / "values.csv").write_text("row;where;value\n")
    with pytest.raises(table.TableError):
        table.load_values(tmp_path / "values.csv")


def test_unknown_bench_and_stale_rows_fail(tmp_path):
    write(tmp_path)
    (tmp_path / "config.toml").write_text((tmp_path / "config.toml").read_text().replace("trim.halves", "probe.halves"))
    with pytest.raises(table.TableError):
        rows(tmp_path)
    write(tmp_path)
    (tmp_path / "values.csv").write_text(VALUES + "old_row,tt,1.0,mV,schematic\n")
    with pytest.raises(table.TableError):
        rows(tmp_path)


def test_unreadable_status_fails(tmp_path):
    write(tmp_path)
    (tmp_path / "table.md").write_text(TABLE.replace("met on the schematic |\n| reference", "judged |\n| reference"))
    with pytest.raises(table.TableError):
        rows(tmp_path)

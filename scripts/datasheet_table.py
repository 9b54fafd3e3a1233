#!/usr/bin/env python3
"""Write the datasheet's table of every sign-off row from the figures of one signoff run."""

import argparse
import csv
import fnmatch
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# where each bench's figures come from
SOURCES = {
    "pattern": "extracted array",
    "retention": "extracted array",
    "read_access": "extracted array",
    "trim": "schematic slice of rows 0, 1 and 5 with the extracted wiring",
    "power": "extracted array",
    "lines": "extracted array",
    "array": "extracted array",
    "reference": "schematic slice of rows 0, 1 and 5 with the extracted wiring",
    "cell": "schematic slice of rows 0, 1 and 5 with the extracted wiring",
    "retention_writes": "schematic slice with the extracted wiring",
    "offset": "schematic block",
    "refgen": "schematic block",
    "model": "model",
    "logic": "RTL and the flow",
    "flow": "RTL and the flow",
}

STATUS = re.compile(r"^(met|missed|measured|not measured)\b.*?(\(stretch\))?$")
HEADER = ["row", "where", "value", "unit", "netlist"]


class TableError(Exception):
    pass


def number(value):
    return f"{value:.4g}"


def load_config(path):
    """Corners and spec rows of a configuration and its includes, each row marked locked or not."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such configuration")
    config = tomllib.loads(path.read_text())
    corners, rows = [], []
    includes = config.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        inner = load_config(ROOT / include if not Path(include).is_absolute() else include)
        corners += inner["corners"]
        rows += [dict(row, locked=True) for row in inner["rows"]]
    corners += [corner["name"] for corner in config.get("corner", [])]
    rows += [dict(row, locked=row.get("locked", False)) for row in config.get("spec", [])]
    return {"corners": corners, "rows": rows}


def load_values(path):
    """{row: [(where, value, unit)]} from a run's spec/values.csv."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such file")
    found = {}
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        if next(reader, None) != HEADER:
            raise TableError(f"{path}: header is not {','.join(HEADER)}")
        for line, fields in enumerate(reader, start=2):
            if len(fields) != len(HEADER):
                raise TableError(f"{path}:{line}: {len(fields)} fields")
            try:
                value = float(fields[2])
            except ValueError:
                raise TableError(f"{path}:{line}: value '{fields[2]}' is not a number") from None
            found.setdefault(fields[0], []).append((fields[1], value, fields[3]))
    return found


def load_status(path):
    """{about text: status words} from a run's spec/table.md."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such file")
    found = {}
    for line in path.read_text().splitlines()[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        match = STATUS.match(cells[-1])
        if len(cells) != 8 or not match:
            raise TableError(f"{path}: unreadable line '{line}'")
        state = match[1] + (", stretch" if match[2] else "")
        if found.get(cells[0], state) != state:
            raise TableError(f"{path}: two rows described as '{cells[0]}' differ in status")
        found[cells[0]] = state
    return found


def load_pending(path):
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such file")
    return [line.split()[0] for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        text = f"{number(row['min'])} to {number(row['max'])}{unit}"
    elif "min" in row:
        text = f"at least {number(row['min'])}{unit}"
    elif "max" in row:
        text = f"at most {number(row['max'])}{unit}"
    else:
        text = "none"
    return text + " (stretch)" if row.get("stretch") else text


def corner_text(row, corners):
    # mismatch samples run at the typical corner unless the row names its own
    chosen = row.get("corners", ["tt"] if row.get("samples") else corners)
    text = "every corner" if list(chosen) == list(corners) and len(corners) > 1 else ", ".join(chosen)
    for name, points in row.get("at", {}).items():
        points = points if isinstance(points, list) else [points]
        unit = {"vdd": " V", "temp": " C"}.get(name, "")
        text += f", {' and '.join(number(point) for point in points)}{unit}"
    if row.get("samples"):
        text += f", {row['samples']} samples"
    return text


def point_label(detail):
    """'vdd=1.62 temp=85' as '1.62 V, 85 C'."""
    labels = []
    for item in detail.split():
        name, _, value = item.partition("=")
        if not value:
            raise TableError(f"unreadable point '{detail}'")
        labels.append(value + {"vdd": " V", "temp": " C"}.get(name, f" ({name})"))
    return ", ".join(labels)


def figure_text(entries):
    """The figures of one row over its corners, points or samples."""
    unit = f" {entries[0][2]}" if entries[0][2] else ""
    parsed = []
    for where, value, _ in entries:
        corner, _, detail = where.partition(" ")
        parsed.append((corner.rstrip(","), detail.strip(), value))

    details = [detail for _, detail, _ in parsed]
    if len(parsed) == 1 and details[0].startswith("sigma"):
        return f"{number(parsed[0][2])}{unit} ({details[0]})"
    if len(parsed) == 1:
        return f"{number(parsed[0][2])}{unit}"
    values = [value for _, _, value in parsed]
    if all(detail.startswith("sample ") for detail in details):
        return f"{number(min(values))} to {number(max(values))}{unit} over {len(values)} samples"

    corners = {corner for corner, _, _ in parsed}
    if len(corners) == 1 and all(details):
        return ", ".join(f"{number(value)}{unit} ({point_label(detail)})" for _, detail, value in parsed)

    def label(corner, detail):
        return f"{corner}, {point_label(detail)}" if detail else corner

    if min(values) == max(values):
        return f"{number(values[0])}{unit} at each"
    low = [label(corner, detail) for corner, detail, value in parsed if value == min(values)]
    high = [label(corner, detail) for corner, detail, value in parsed if value == max(values)]
    return f"{number(min(values))}{unit} ({'; '.join(low)}) to {number(max(values))}{unit} ({'; '.join(high)})"


def table_rows(name, config, values, status, pending, run):
    rows = []
    for row in config["rows"]:
        bench = row["figure"].split(".")[0]
        if bench not in SOURCES:
            raise TableError(f"row {row['name']}: bench {bench} has no source in the map")
        keys = [f"{name}:spec:{row['name']}", f"{name}:*"]
        is_pending = any(fnmatch.fnmatchcase(key, pattern) for key in keys for pattern in pending)
        entries = values.get(row["name"])
        if entries:
            if row["about"] not in status:
                raise TableError(f"row {row['name']}: no line of the run's table.md has its description")
            state = status[row["about"]]
        else:
            state = "not measured"
        if is_pending:
            state += ", pending"
        rows.append([row["name"], "specification" if row["locked"] else "project", limit_text(row),
                     figure_text(entries) if entries else "none", corner_text(row, config["corners"]),
                     SOURCES[bench], run if entries else "none", state])
    extra = set(values) - {row["name"] for row in config["rows"]}
    if extra:
        raise TableError(f"the run has rows that the configuration lacks: {', '.join(sorted(extra))}")
    return rows


def rst_table(rows):
    header = ["Row", "Origin", "Limit", "Figure", "Corner", "Source", "Run", "Status"]
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for cells in [header] + rows:
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}" for cell in cells[1:]]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", type=Path, nargs="+",
                        help="signoff output folders, one for each configuration (build/signoff/NAME)")
    parser.add_argument("--run", required=True, help="name of the run, as the table prints it")
    parser.add_argument("--pending", type=Path, default=ROOT / "signoff" / "pending")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "datasheet_rows.rst")
    args = parser.parse_args(argv)

    try:
        pending = load_pending(args.pending)
        rows = []
        for folder in args.runs:
            name = folder.resolve().name
            config = load_config(ROOT / "signoff" / f"{name}.toml")
            rows += table_rows(name, config, load_values(folder / "spec" / "values.csv"),
                               load_status(folder / "spec" / "table.md"), pending, args.run)
    except (TableError, tomllib.TOMLDecodeError, KeyError) as error:
        sys.exit(f"datasheet_table: {error}")

    sources = ", ".join(str(folder) for folder in args.runs)
    comment = f".. generated by scripts/datasheet_table.py from {sources}, not edited by hand\n\n"
    args.out.write_text(comment + rst_table(rows))
    return 0


if __name__ == "__main__":
    sys.exit(main())

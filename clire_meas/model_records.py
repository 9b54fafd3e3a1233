"""Write doc/model_records.rst from the record.json files of the model's record runs."""

import argparse
import json
import sys
from pathlib import Path

RETENTION_LIMIT_US = 10
CODE_LIMIT = 1


class RecordError(Exception):
    pass


def load(folder):
    found = []
    for path in sorted(Path(folder).glob("spec/*/*/record.json")):
        found.append(json.loads(path.read_text()))
    if not found:
        raise RecordError(f"no record.json under {folder}/spec")
    return found


def table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines + [""]


def retention_section(records):
    points = {(record["temp"], record["vdd"]): record for record in records}
    temperatures = sorted({temp for temp, _ in points})
    supplies = sorted({vdd for _, vdd in points})
    rows, misses = [], []
    for temp in temperatures:
        row = [f"{temp:g} C"]
        for vdd in supplies:
            record = points.get((temp, vdd))
            if record is None:
                row += ["not run", ""]
                continue
            retention = record["retention_us"]
            row += [f"{retention:.0f} us" if retention >= 100 else f"{retention:.3g} us",
                    f"{record['parameters']['i_leak1_wbl0'] * 1e15:.4g} fA"]
            if retention < RETENTION_LIMIT_US:
                misses.append(f"{temp:g} C, {vdd:g} V: {retention:.4g} us")
        rows.append(row)
    header = ["Temperature"]
    for vdd in supplies:
        header += [f"retention at {vdd:g} V", f"i_leak1_wbl0 at {vdd:g} V"]
    lines = ["Retention against temperature", "-----------------------------", "",
             "The model's retention is the longest hold after which a word in row 5 and its inverse in row 4 "
             "still read with 50 mV between read bitline and reference, every write bitline held at the level "
             "opposite to row 5's bit. The process is ff with low resistors and capacitors, as at ff_hot. "
             "The stored-1 leakage against a write bitline at 0 is given beside each figure.", ""]
    lines += table(header, rows)
    if misses:
        lines += ["Points below the specification's 10 us: " + "; ".join(misses) + ".", ""]
    else:
        lines += ["Every point holds the specification's 10 us.", ""]
    return lines


def trim_section(records):
    records = sorted(records, key=lambda record: (record["corner"], record["vdd"]))
    errors = [row["ref_error_mv"] for row in records[0]["trim"]]
    header = ["REF error"]
    for record in records:
        header.append(f"{record['corner']}, {record['vdd']:g} V: searched / best, error after")
    rows, misses = [], []
    for index, error in enumerate(errors):
        row = [f"{error:+d} mV"]
        for record in records:
            found = record["trim"][index]
            if found["ref_error_mv"] != error:
                raise RecordError("the trim records do not share their reference errors")
            row.append(f"{found['searched']} / {found['best']}, {found['searched_error_mv']:+.1f} mV")
            if found["distance"] > CODE_LIMIT:
                misses.append(f"{record['corner']} {record['vdd']:g} V at {error:+d} mV: code {found['searched']} "
                              f"against {found['best']}")
        rows.append(row)
    steps = ", ".join(f"{record['parameters']['trim_step'] * 1e3:.2f} mV ({record['corner']}, {record['vdd']:g} V)"
                      for record in records)
    cycles = sorted({row["cycles"] for record in records for row in record["trim"]})
    lines = ["Trim search over the trim span", "------------------------------", "",
             "The model's start-up search runs with an error added to REF, then every code is forced and read, "
             "and the best code is the one that leaves REF nearest the replica midpoint. The amplifiers have no "
             f"offset. The trim step is {steps}. The search took {', '.join(str(c) for c in cycles)} cycles "
             "from the reset release to READY.", ""]
    lines += table(header, rows)
    if misses:
        lines += ["Searched codes more than one code from the best: " + "; ".join(misses) + ".", ""]
    else:
        lines += ["Every searched code is within one code of the best.", ""]
    return lines


def document(retention, trim, command):
    cpu = sum(record.get("cpu_s", 0) for record in retention + trim)
    lines = ["Model records", "=============", "",
             f"These records come from the behavioural model, with its parameters taken from block simulations of "
             f"the schematic cells at each point, as the model bench takes them. They were made by ``{command}``, "
             f"which ran ``signoff sim records/model.toml`` with the model_retention_record and model_trim_record "
             f"benches and wrote this file with ``clire_meas/model_records.py``. The leakage sweep of the cell "
             f"used gmin 1e-18 S. No transistor retention run was made at these points.", ""]
    lines += retention_section(retention)
    lines += trim_section(trim)
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("retention", type=Path, help="run folder of the retention records")
    parser.add_argument("trim", type=Path, nargs="+", help="run folders of the trim records")
    parser.add_argument("--command", default="make model-records")
    parser.add_argument("--output", type=Path, required=True)
    arguments = parser.parse_args(argv)
    try:
        trim = [record for folder in arguments.trim for record in load(folder)]
        text = document(load(arguments.retention), trim, arguments.command)
    except (RecordError, KeyError, ValueError) as error:
        sys.exit(f"model_records: {error}")
    arguments.output.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())

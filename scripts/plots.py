#!/usr/bin/env python3
"""Datasheet plots from signoff run folders and the drawn array."""

import argparse
import csv
import os
import subprocess
import sys
import tempfile
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "scripts")]

from clire_meas import reads, stimulus, trim, waves  # noqa: E402

import mismatch  # noqa: E402

PLOTS = ROOT / "doc" / "plots"
LIMITS = ROOT / "signoff" / "clire.limits.toml"
RETENTION_LIMIT_MV = 50
REFERENCE_LIMIT_MV = 15
ACCESS_WORD = 0x8000
ONE_BIT, ZERO_BIT = 15, 0
SUPPLIES = (1.62, 1.98)
DPI = 100


class PlotError(Exception):
    pass


def corner(name):
    """(vdd, temp) of a corner of the locked limits."""
    for entry in tomllib.loads(LIMITS.read_text())["corner"]:
        if entry["name"] == name:
            return entry["vdd"], entry["temp"]
    raise PlotError(f"no corner {name} in {LIMITS}")


def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8, "axes.titlesize": 8, "lines.linewidth": 1.0})
    return plt


def save(figure, path):
    """Writes the figure with a 64-colour palette, which keeps a line plot near a third of its RGBA size."""
    from PIL import Image
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=DPI)
    Image.open(path).convert("RGB").quantize(colors=64).save(path, optimize=True)
    return path


# read at the slow corner

def read_plot(folder, out, corner_name="ss_cold"):
    vdd, temp = corner(corner_name)
    record = waves.load(Path(folder) / "spec" / "read_access" / corner_name / "read_access.dat")
    schedule = stimulus.read_access()
    chosen = [read for read in schedule.reads() if schedule.cycles[read[0]].tag == "access" and read[2] == ACCESS_WORD]
    if len(chosen) != 1:
        raise PlotError(f"the read access schedule has no single read of {ACCESS_WORD:#06x}")
    cycle, row, _ = chosen[0]
    times = reads.events(record, schedule, cycle, row, vdd)
    time = waves.signal(record, "time")
    dout = waves.crossing(time, waves.signal(record, f"dout{ONE_BIT}"), vdd / 2, "rise",
                          after=times["sae"], before=times["edge"])
    start, end = times["rwl_rise"] - 1e-9, min(dout + 1.5e-9, times["edge"])
    window = (time >= start) & (time <= end)
    scale = (time[window] - times["rwl_rise"]) * 1e9

    plt = pyplot()
    figure, (lines, logic) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.6),
                                          gridspec_kw={"height_ratios": [3, 2]})
    for name, label, style in ((f"xdut.rbl{ONE_BIT}", f"RBL{ONE_BIT} (holds 1)", "C0-"),
                               (f"xdut.rbl{ZERO_BIT}", f"RBL{ZERO_BIT} (holds 0)", "C1-"),
                               ("xdut.ref_a", "REF_A", "C2--"), ("xdut.ref_b", "REF_B", "C3--")):
        lines.plot(scale, waves.signal(record, name)[window], style, label=label)
    lines.set_ylabel("V")
    lines.legend(loc="lower left", ncol=2, frameon=False)
    for name, label, style in ((f"xdut.rwl{row}", f"RWL{row}", "C4-"), ("xdut.sae", "SAE", "C5-"),
                               (f"dout{ONE_BIT}", f"DOUT{ONE_BIT}", "k-")):
        logic.plot(scale, waves.signal(record, name)[window], style, label=label)
    access = (dout - times["rwl_rise"]) * 1e9
    for axis in (lines, logic):
        axis.axvline(access, color="0.5", linestyle=":")
        axis.grid(True, color="0.9")
    logic.set_ylabel("V")
    logic.set_xlabel(f"time from RWL{row} rise (ns)")
    logic.legend(loc="center left", frameon=False)
    lines.set_title(f"read of {ACCESS_WORD:#06x} from row {row} after 0x0000, {corner_name} ({vdd} V, {temp} C), "
                    f"RWL to DOUT{ONE_BIT} {access:.2f} ns\n"
                    f"extracted array, schematic periphery: signoff sim read_access --corner {corner_name} --samples 0")
    figure.tight_layout()
    return save(figure, out)


# trim sweep

def trim_plot(folder, out, corner_name="tt"):
    vdd, temp = corner(corner_name)
    record = waves.load(Path(folder) / "spec" / "trim" / corner_name / "trim.dat")
    schedule = stimulus.trim()
    errors = trim.sweep(record, schedule, vdd)
    searched = reads.tagged_read(record, schedule, "searched", vdd)
    later = reads.tagged_read(record, schedule, "held", vdd)
    code = reads.code_at(record, searched["sae"], vdd)
    best = trim.best_code(errors)
    codes = sorted(errors)

    plt = pyplot()
    figure, axis = plt.subplots(figsize=(6.4, 3.6))
    axis.plot(codes, [errors[index] for index in codes], "C0o-", markersize=4, label="forced code")
    axis.plot([best], [errors[best]], "o", markersize=10, markerfacecolor="none", markeredgecolor="C2",
              label=f"best of the sweep (code {best})")
    axis.plot([code], [reads.reference_error_mv(record, searched)], "C3s", markersize=6,
              label=f"searched code {code}, first read after the write")
    axis.plot([code], [reads.reference_error_mv(record, later)], "C1^", markersize=6,
              label=f"searched code {code}, the read after it")
    for level in (-REFERENCE_LIMIT_MV, REFERENCE_LIMIT_MV):
        axis.axhline(level, color="0.5", linestyle="--", linewidth=0.8)
    axis.axhline(0, color="0.7", linewidth=0.6)
    axis.set_xticks(codes)
    axis.set_xlabel("trim code")
    axis.set_ylabel("REF minus midpoint at latch enable (mV)")
    axis.grid(True, color="0.9")
    axis.legend(loc="upper left", frameon=False)
    axis.set_title(f"trim sweep, {corner_name} ({vdd} V, {temp} C), row {stimulus.ROW}, "
                   f"dashed lines at the specification's {REFERENCE_LIMIT_MV} mV\n"
                   f"schematic slice with the extracted wiring: signoff sim trim --corner {corner_name} --samples 0")
    figure.tight_layout()
    return save(figure, out)


# drawn array

SHOWN_LAYERS = {(65, 20), (65, 44), (66, 20), (66, 44), (67, 20), (67, 44), (68, 20), (68, 44),
                (69, 20), (69, 44), (70, 20)}


def render_layout(gds, out, width=900, height=740):
    """Runs under the klayout module: every level of the layout with the kit's layer colours."""
    import klayout.lay as lay
    view = lay.LayoutView()
    view.load_layout(str(gds), False)
    properties = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    if not properties.is_file():
        raise PlotError(f"{properties}: no such file")
    view.load_layer_props(str(properties))
    view.max_hier()
    for key, value in (("background-color", "#ffffff"), ("grid-visible", "false"), ("text-visible", "false")):
        view.set_config(key, value)

    # implants and wells hide the devices, so only diffusion, poly and the routing layers are drawn
    layer = view.begin_layers()
    while not layer.at_end():
        node = layer.current()
        if node.source_layer >= 0:
            node.visible = (node.source_layer, node.source_datatype) in SHOWN_LAYERS
            view.set_layer_properties(layer, node)
        layer.next()
    view.zoom_fit()
    view.save_image(str(out), width, height)
    box = view.active_cellview().layout().top_cell().dbbox()
    print(f"{box.width():.2f} {box.height():.2f}")


def array_plot(gds, out):
    """Renders with $PYTHON_EXE's klayout module, then adds a caption and cuts the palette to keep the file small."""
    from PIL import Image, ImageDraw, ImageFont
    gds = Path(gds)
    if not gds.is_file():
        raise PlotError(f"{gds}: no such file, run make first")
    python = os.environ.get("PYTHON_EXE")
    if not python:
        raise PlotError("PYTHON_EXE is not set, and the layout is rendered by its klayout module")
    with tempfile.TemporaryDirectory() as folder:
        raw = Path(folder) / "array.png"
        done = subprocess.run([python, __file__, "render", str(gds), str(raw)], capture_output=True, text=True)
        if done.returncode or not raw.is_file():
            raise PlotError(f"the layout render failed: {(done.stdout + done.stderr).strip()[-400:]}")
        width, height = (float(word) for word in done.stdout.split()[-2:])
        image = Image.open(raw).convert("RGB")

    caption = (f"{gds.name}, {width:.1f} x {height:.1f} um, drawn layout as written by make layout "
               f"(diffusion, poly, li1, met1 to met3)")
    font = ImageFont.load_default(size=14)
    framed = Image.new("RGB", (image.width, image.height + 24), "white")
    framed.paste(image, (0, 0))
    ImageDraw.Draw(framed).text((8, image.height + 4), caption, fill="black", font=font)
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    framed.quantize(colors=32).save(out, optimize=True)
    return out


# retention against hold

def margin_table(path):
    """(holds in us, margins in mV) from a two-column file with the header hold_us,margin_mv."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or [cell.strip() for cell in rows[0]] != ["hold_us", "margin_mv"]:
        raise PlotError(f"{path}: the header is not hold_us,margin_mv")
    holds, margins = [], []
    for line, row in enumerate(rows[1:], start=2):
        if not row:
            continue
        try:
            hold, margin = (float(cell) for cell in row)
        except ValueError:
            raise PlotError(f"{path}:{line}: '{','.join(row)}' is not two numbers") from None
        holds.append(hold)
        margins.append(margin)
    if len(holds) < 2 or any(b <= a for a, b in zip(holds, holds[1:])):
        raise PlotError(f"{path}: fewer than two holds, or holds that do not increase")
    return holds, margins


def retention_plot(folder, out, corner_name="ff_hot"):
    plt = pyplot()
    figure, axis = plt.subplots(figsize=(6.4, 3.6))
    for color, vdd in zip(("C0", "C1"), SUPPLIES):
        run = Path(folder) / "spec" / "model" / f"{corner_name}_vdd_{vdd}"
        for name, style, label in (("transistor", "-o", "transistors"), ("model", "--", "model")):
            holds, margins = margin_table(run / f"{name}_margins.csv")
            axis.plot(holds, margins, style, color=color, markersize=3, label=f"{label}, {vdd} V")
    axis.axhline(RETENTION_LIMIT_MV, color="0.5", linestyle=":")
    axis.axvline(10, color="0.7", linewidth=0.6)
    axis.set_xlabel("hold (us)")
    axis.set_ylabel("worst read margin at latch enable (mV)")
    axis.grid(True, color="0.9")
    axis.legend(frameon=False)
    axis.set_title(f"retention margin against hold, {corner_name}, dotted line at the specification's "
                   f"{RETENTION_LIMIT_MV} mV\nmodel and a schematic hold run: "
                   f"signoff sim model --corner {corner_name} --at vdd=1.62,1.98")
    figure.tight_layout()
    return save(figure, out)


# mismatch histograms

def sampled_values(values_csv, row):
    """{sample: value} of one sampled row of a run's values.csv."""
    path = Path(values_csv)
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    found = {}
    with open(path, newline="") as handle:
        for entry in csv.DictReader(handle):
            if entry.get("row") == row and " sample " in entry.get("where", ""):
                try:
                    found[int(entry["where"].rsplit(" ", 1)[1])] = float(entry["value"])
                except ValueError:
                    raise PlotError(f"{path}: unreadable sample '{entry['where']}' = '{entry['value']}'") from None
    if not found:
        raise PlotError(f"{path}: no samples of {row}")
    return found


def mismatch_plot(folder, out, source):
    folder = Path(folder)
    trimmed = sampled_values(folder / "spec" / "values.csv", "reference_error")
    untrimmed = sampled_values(folder / "spec" / "values.csv", "reference_error_untrimmed")
    # values.csv keeps only the sigma of the offset, so each sample comes from its own run folder
    try:
        offsets = {number: figures["latch_offset_mv"] for number, figures in mismatch.samples(folder, "offset").items()}
    except KeyError:
        raise PlotError(f"a sample of the offset bench under {folder} has no latch_offset_mv") from None
    except SystemExit as error:
        raise PlotError(str(error)) from None
    counts = {len(trimmed), len(untrimmed), len(offsets)}
    if len(counts) != 1 or set(trimmed) != set(untrimmed):
        raise PlotError(f"the reference and offset runs differ in their samples: {sorted(counts)}")
    count = counts.pop()

    plt = pyplot()
    figure, axes = plt.subplots(1, 3, figsize=(7.5, 2.9))
    columns = (("reference error after trim (mV)", trimmed, REFERENCE_LIMIT_MV),
               ("reference error at code 8 (mV)", untrimmed, None),
               ("latch offset (mV)", offsets, None))
    for axis, (label, values, limit) in zip(axes, columns):
        axis.hist(list(values.values()), bins=max(8, count // 10), color="0.45")
        if limit is not None:
            axis.axvline(limit, color="k", linestyle="--", linewidth=1)
        axis.set_xlabel(label)
        axis.set_ylabel("samples")
    figure.suptitle(f"{count} fixed-seed mismatch samples at tt, {source}\n"
                    "reference: schematic slice of rows 0, 1 and 5 with the extracted wiring, "
                    "offset: schematic sense amplifier", fontsize=8)
    figure.tight_layout()
    return save(figure, out)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    for name, help_text in (("read", "signoff sim --out folder of the read_access bench"),
                            ("trim", "signoff sim --out folder of the trim bench"),
                            ("retention", "signoff sim --out folder of the model bench")):
        command = commands.add_parser(name)
        command.add_argument("folder", type=Path, help=help_text)
        command.add_argument("--out", type=Path, default=PLOTS / f"{name}.png")
    command = commands.add_parser("array")
    command.add_argument("gds", type=Path, nargs="?", default=ROOT / "build" / "layout" / "clire_array.gds")
    command.add_argument("--out", type=Path, default=PLOTS / "array.png")
    command = commands.add_parser("mismatch")
    command.add_argument("folder", type=Path, help="build/signoff/clire of a signoff run, or the --out folder of make mismatch")
    command.add_argument("--source", required=True, help="the run, as the title names it")
    command.add_argument("--out", type=Path, default=PLOTS / "mismatch.png")
    command = commands.add_parser("render")
    command.add_argument("gds", type=Path)
    command.add_argument("out", type=Path)
    args = parser.parse_args(argv)

    try:
        if args.command == "render":
            render_layout(args.gds, args.out)
            return 0
        if args.command == "read":
            path = read_plot(args.folder, args.out)
        elif args.command == "trim":
            path = trim_plot(args.folder, args.out)
        elif args.command == "retention":
            path = retention_plot(args.folder, args.out)
        elif args.command == "array":
            path = array_plot(args.gds, args.out)
        else:
            path = mismatch_plot(args.folder, args.out, args.source)
    except (PlotError, waves.WaveError, OSError) as error:
        sys.exit(f"plots: {error}")
    print(f"{path} ({path.stat().st_size // 1024} kB)")
    return 0


if __name__ == "__main__":
    sys.exit(main())

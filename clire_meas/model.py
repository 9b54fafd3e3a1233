"""Model bench: the behavioural model's parameters from block simulations, and its retention against the transistors'.

Run by signoff as a command bench at each corner and supply. write_parameters() runs the block
simulations and writes the model's parameter file. The bench then finds the retention time of the
model in Icarus and of the transistors in a hold run, each as the longest hold after which a word
and its inverse still read with RETENTION_MARGIN between read bitline and reference.
"""

import argparse
import json
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import model_decks as decks
from . import post, refgen, waves

ROOT = Path(__file__).resolve().parent.parent

# the leaf cells that the block runs and the hold run instantiate; a bench that calls
# write_parameters lists them in its cell key
CELLS = ["clire_cell", "clire_inv", "clire_clkbuf", "clire_wpulse", "clire_wldrv", "clire_wwldrv", "clire_wdriver", "clire_repdrv",
         "clire_rphase", "clire_sensegen", "clire_sense", "clire_refgen"]

MODEL_SOURCES = ["rtl/clire_ctrl.sv", "model/clire_core.sv", "model/clire_model.sv"]
FAILURE = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|unable to open|singular matrix.*\n.*aborted",
                     re.I | re.M)

RETENTION_MARGIN = 0.050

# write bitline levels of the read block: 0 and vdd give the written levels, the others
# spread the stored level over the read current's range, whatever the write loses on the way
READ_LEVELS = ["0", "0.55", "0.62", "0.69", "0.76", "0.83", "0.90", "0.97", "1.1", "1.25", "1.4", "{vdd}"]

# the read current is fitted where a line swings at least this much above the 0 column
SWING_FLOOR = 0.01

# leakage fit: the sweep runs from below the written 0 to above the written 1
SWEEP_BELOW = 0.06
SWEEP_ABOVE = 0.10

# the model's search: up to MODEL_COARSE_READS holds of one step, the step ten times longer
# while no read fails, then MODEL_FINE_STEPS across the bracket
MODEL_COARSE_STEP = 10e-6
MODEL_COARSE_READS = 2000
MODEL_WIDENINGS = 3
MODEL_FINE_STEPS = 50

# reference errors of the trim record, mV
TRIM_ERRORS_MV = list(range(-70, 71, 5))

# the transistors' hold run reads at these fractions of the model's retention, densest where it
# predicts the failure; a bracket outside them is searched again at TRANSISTOR_FINE_READS points
TRANSISTOR_FRACTIONS = [0.25, 0.5, 0.7, 0.8, 0.85, 0.9, 0.95, 1.0, 1.05, 1.1, 1.15, 1.2, 1.3, 1.5, 2.0]
TRANSISTOR_FINE_READS = 8
TRANSISTOR_WIDENINGS = 2
TRANSISTOR_MIN_HOLD = 50e-9
TRANSISTOR_SMALLEST_GUESS = 1e-6


class ModelError(Exception):
    pass


# running


def run_spice(folder, name, text):
    deck = Path(folder) / f"{name}.sp"
    deck.write_text(text)
    log = Path(folder) / f"{name}.log"
    with open(log, "w") as output:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=output, stderr=subprocess.STDOUT)
    if done.returncode or FAILURE.search(log.read_text(errors="replace")):
        raise ModelError(f"ngspice failed on {deck.name} (exit {done.returncode}), see {log}")


def child_cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def load_table(path):
    """A wrdata file with vector names, as {name: array}, whatever its scale."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no such file")
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(rows) < 3:
        raise ModelError(f"{path}: fewer than two samples")
    names = [re.sub(r"^v\((.*)\)$", r"\1", name.lower()) for name in rows[0]]
    try:
        table = np.array([[float(word) for word in row] for row in rows[1:]])
    except ValueError as error:
        raise ModelError(f"{path}: {error}") from None
    if table.shape[1] != len(names) or not np.all(np.isfinite(table)):
        raise ModelError(f"{path}: rows do not all hold {len(names)} finite numbers")
    return {name: table[:, index] for index, name in enumerate(names)}


def crossing(record, name, level, edge, after=0.0, before=math.inf):
    return waves.crossing(record["time"], waves.signal(record, name), level, edge, after, before)


def level_at(record, name, when):
    return waves.value_at(record["time"], waves.signal(record, name), when)


# measurements


def timing_figures(record, reads, vdd):
    """Develop, share and isolation delays of the second read, clock to DOUT, and the write pulse."""
    launch = reads[1]
    rise = crossing(record, "rwl5", vdd / 2, "rise", after=launch)
    fall = crossing(record, "rwl5", vdd / 2, "fall", after=rise)
    share = crossing(record, "share_n", vdd / 2, "fall", after=fall)
    isolate = crossing(record, "iso", vdd / 2, "rise", after=share)
    dout = crossing(record, "dout", vdd / 2, "fall", after=launch)
    write_rise = crossing(record, "twwl", vdd / 2, "rise", after=launch - 1e-9)
    write_fall = crossing(record, "twwl", vdd / 2, "fall", after=write_rise)
    clock = crossing(record, "clk", vdd / 2, "rise", after=launch - 1e-9)
    return {"t_develop": fall - rise, "share_after": share - fall, "isolate_after": isolate - share,
            "latch_delay": dout - clock, "write_pulse": write_fall - write_rise}


def line_capacitance(time, current, start, end, step):
    """Charge drawn by a line over a ramp of `step` volts, over the step."""
    inside = (time >= start) & (time <= end)
    if inside.sum() < 3:
        raise ModelError("the capacitance ramp holds fewer than three samples")
    charge = float(np.trapezoid(current[inside], time[inside]))
    if charge <= 0:
        raise ModelError(f"the ramp drew {charge:.3g} C; the line was not pulled down")
    return charge / step


def read_figures(record, times, develop, sample_after, columns, vdd):
    """Written levels, the stored level and swing of every column, and the line's capacitance."""
    start, ramp, _, step = times["probe"]
    time = record["time"]
    capacitance = line_capacitance(time, waves.signal(record, "i(vprobe)"), start - 0.1e-9, start + ramp + 1e-9, step)

    write_fall = crossing(record, "wwl5", vdd / 2, "fall", after=times["write_end"] - 1e-9)
    rise = crossing(record, "rwl5", vdd / 2, "rise", after=times["read_at"] - 1e-9)
    fall = crossing(record, "rwl5", vdd / 2, "fall", after=rise)
    sample = fall + sample_after
    before = rise - 0.2e-9
    levels = [level_at(record, f"xc{index}_5.sn", before) for index in range(columns)]
    swings = [vdd - level_at(record, f"rbl_c{index}", sample) for index in range(columns)]
    return {"c_bitline": capacitance, "v_written0": level_at(record, "xc0_5.sn", write_fall + 3e-9),
            "v_written1": level_at(record, f"xc{columns - 1}_5.sn", write_fall + 3e-9),
            "levels": levels, "swings": swings, "develop_measured": fall - rise}


def fit_read_current(levels, currents):
    """i = a * (v - vt) ** b by least squares on the logarithms, vt searched on a grid below the lowest level.

    Returns (a, b, vt, worst relative error).
    """
    levels = np.asarray(levels, dtype=float)
    currents = np.asarray(currents, dtype=float)
    if len(levels) < 3 or np.any(currents <= 0):
        raise ModelError("the read current needs three or more positive points")
    best = None
    for vt in np.linspace(levels.min() - 0.5, levels.min() - 1e-3, 500):
        x = np.log(levels - vt)
        y = np.log(currents)
        b, log_a = np.polyfit(x, y, 1)
        error = float(np.max(np.abs(np.exp(log_a + b * x) / currents - 1)))
        if b > 0 and (best is None or error < best[3]):
            best = (float(np.exp(log_a)), float(b), float(vt), error)
    if best is None:
        raise ModelError("no power law fits the read current")
    return best


def read_current_points(figures, develop, vdd):
    """Stored levels and the read current that each develops over `develop`, less the 0 column's swing."""
    baseline = figures["swings"][0]
    points = [(level, (swing - baseline) * figures["c_bitline"] / develop)
              for level, swing in zip(figures["levels"], figures["swings"]) if swing - baseline > SWING_FLOOR]
    levels = sorted({round(level, 4) for level, _ in points})
    if len(levels) < 3:
        raise ModelError(f"only {len(levels)} columns swing more than {SWING_FLOOR * 1e3:.0f} mV")
    return [level for level, _ in points], [current for _, current in points]


def fit_leakage(levels, currents, written0, written1):
    """Fit i(v) = i1 * exp((v - written1) / s1) - i0 * exp((written0 - v) / s0) to a leakage sweep.

    The current is the node's discharging current. For each pair of e-fold voltages on a grid the
    two amplitudes follow by least squares, weighted by the current's own size, and the best pair
    is kept. Returns (i1, s1, i0, s0, worst relative error where the current exceeds a tenth of
    its median).
    """
    levels = np.asarray(levels, dtype=float)
    currents = np.asarray(currents, dtype=float)
    if len(levels) < 8:
        raise ModelError("the leakage sweep holds fewer than eight points")
    floor = 0.1 * float(np.median(np.abs(currents)))
    if floor <= 0:
        raise ModelError("the leakage sweep is zero")
    weight = 1.0 / (np.abs(currents) + floor)
    best = None
    for s1 in np.geomspace(0.05, 1e4, 160):
        one = np.exp((levels - written1) / s1)
        for s0 in np.geomspace(0.01, 0.3, 80):
            zero = -np.exp(np.clip((written0 - levels) / s0, -200, 200))
            basis = np.stack([one * weight, zero * weight], axis=1)
            amplitudes, *_ = np.linalg.lstsq(basis, currents * weight, rcond=None)
            residual = float(np.sum((basis @ amplitudes - currents * weight) ** 2))
            if best is None or residual < best[0]:
                best = (residual, float(amplitudes[0]), float(s1), float(amplitudes[1]), float(s0))
    _, i1, s1, i0, s0 = best
    model = i1 * np.exp((levels - written1) / s1) - i0 * np.exp((written0 - levels) / s0)
    judged = np.abs(currents) > floor
    error = float(np.max(np.abs(model[judged] / currents[judged] - 1)))
    return i1, s1, i0, s0, error


def node_capacitance(record, low, high):
    """Charge drawn from the node over its ramp, over the ramp's swing."""
    time = record["time"]
    current = waves.signal(record, "i(vramp)")
    charge = float(np.trapezoid(current, time))
    if charge <= 0:
        raise ModelError(f"the storage node ramp drew {charge:.3g} C")
    return charge / (high - low)


# parameters


PARAMETER_NOTES = {
    "vdd": "supply, V",
    "c_node": "storage node capacitance over the 0.4 V below the written 1, F",
    "c_bitline": "read bitline with its loads, F",
    "v_written1": "storage node 3 ns after the write wordline falls, write bitline at vdd, V",
    "v_written0": "the same with the write bitline at 0, V",
    "i_leak1_wbl0": "discharging leakage of a node at v_written1, write bitline at 0, A",
    "i_leak1_wbl1": "the same with the write bitline at vdd, A",
    "i_leak0_wbl0": "charging leakage of a node at v_written0, write bitline at 0, A",
    "i_leak0_wbl1": "the same with the write bitline at vdd, A",
    "v_leak1_wbl0": "level change that multiplies i_leak1_wbl0 by e as the node rises, V",
    "v_leak1_wbl1": "the same for i_leak1_wbl1, V",
    "v_leak0_wbl0": "level change that multiplies i_leak0_wbl0 by e as the node falls, V",
    "v_leak0_wbl1": "the same for i_leak0_wbl1, V",
    "i_read_a": "read current i = i_read_a * (v - i_read_vt) ** i_read_b, A / V ** i_read_b",
    "i_read_b": "exponent of the read current",
    "i_read_vt": "node level below which the read current is taken as 0, V",
    "t_develop": "read wordline rise to fall through vdd/2, V",
    "trim_step": "REF shift of one trim code, V",
    "latch_delay": "rising clock edge of a read to the latched output, s",
    "ref_error": "error added to REF, V",
    "offset_sigma": "sense amplifier offset sigma, V",
    "offset_seed": "seed of the offsets",
}
PARAMETER_NOTES["t_develop"] = "read wordline rise to fall through vdd/2, s"


def format_parameters(values, corner):
    missing = [name for name in PARAMETER_NOTES if name not in values]
    if missing:
        raise ModelError(f"parameters not measured: {', '.join(missing)}")
    lines = [f"# clire model parameters at {corner}, {values['vdd']:g} V, written by clire_meas.model from block simulations"]
    for name, note in PARAMETER_NOTES.items():
        lines.append(f"{name} {values[name]:.8g}  # {note}")
    return "\n".join(lines) + "\n"


def measure_blocks(header, netlist, vdd, folder):
    """Run the block simulations and return the model's parameters and the read timing that the hold run follows."""
    folder = Path(folder)
    wiring = decks.wires()

    text, info = decks.timing_deck(header, netlist, wiring)
    run_spice(folder, "timing", text)
    timing = timing_figures(load_table(folder / "timing.dat"), info["reads"], vdd)
    sample_after = timing["share_after"] + timing["isolate_after"]

    text, info = decks.read_deck(header, netlist, wiring, timing["write_pulse"], timing["t_develop"],
                                 sample_after, READ_LEVELS)
    run_spice(folder, "read", text)
    read = read_figures(load_table(folder / "read.dat"), info, timing["t_develop"], sample_after,
                        len(READ_LEVELS), vdd)
    develop = read["develop_measured"]
    levels, currents = read_current_points(read, develop, vdd)
    i_read_a, i_read_b, i_read_vt, read_error = fit_read_current(levels, currents)

    low = read["v_written0"] - SWEEP_BELOW
    high = read["v_written1"] + SWEEP_ABOVE
    run_spice(folder, "cell", decks.cell_deck(header, netlist, low, high, read["v_written1"]))
    sweep = load_table(folder / "leakage.dat")
    node = load_table(folder / "node.dat")
    sweep_levels = waves.signal(sweep, "level")
    fits = {}
    for bitline, vector in (("wbl0", "i(vforce0)"), ("wbl1", "i(vforce1)")):
        fits[bitline] = fit_leakage(sweep_levels, waves.signal(sweep, vector), read["v_written0"], read["v_written1"])

    run_spice(folder, "refgen", refgen_deck(header, netlist))
    trim = refgen.figures(waves.load(folder / "refgen.dat"), vdd)

    values = {
        "vdd": vdd,
        "c_node": node_capacitance(node, read["v_written1"] - 0.4, read["v_written1"]),
        "c_bitline": read["c_bitline"],
        "v_written1": read["v_written1"],
        "v_written0": read["v_written0"],
        "i_read_a": i_read_a, "i_read_b": i_read_b, "i_read_vt": i_read_vt,
        "t_develop": develop,
        "trim_step": trim["step_mv"] * 1e-3,
        "latch_delay": timing["latch_delay"],
        "ref_error": 0.0, "offset_sigma": 0.0, "offset_seed": 1,
    }
    for bitline, (i1, s1, i0, s0, _) in fits.items():
        values[f"i_leak1_{bitline}"] = i1
        values[f"v_leak1_{bitline}"] = s1
        values[f"i_leak0_{bitline}"] = i0
        values[f"v_leak0_{bitline}"] = s0
    extra = {"write_pulse": timing["write_pulse"], "sample_after": sample_after, "share_after": timing["share_after"],
             "read_fit_error": read_error, "leak_fit_error_wbl0": fits["wbl0"][4],
             "leak_fit_error_wbl1": fits["wbl1"][4], "fresh_swing": read["swings"][-1] - read["swings"][0],
             "pulse_develop": timing["t_develop"]}
    return values, extra


def refgen_deck(header, netlist):
    """The reference generator bench's deck around signoff's header and cells."""
    body = (ROOT / "benches/refgen.sp").read_text().splitlines()
    lines = ["CLIRE model: trim step of the reference generator", f".include {header}", f".include {netlist}"]
    return "\n".join(lines + body[1:]) + "\n"


def write_parameters(header, netlist, corner, vdd, folder):
    """Run the block simulations in `folder` and write the model's parameters to folder/clire_model.params.

    header and netlist are the SPICE files that set the corner (models, temperature, .param vdd)
    and hold the cells. Returns the path of the parameter file.
    """
    values, _ = measure_blocks(header, netlist, vdd, folder)
    path = Path(folder) / "clire_model.params"
    path.write_text(format_parameters(values, corner))
    return path


# retention


def crossing_hold(holds, margins, limit=RETENTION_MARGIN):
    """Hold at which the margin first falls to `limit`, by linear interpolation between reads.

    A word that misses the limit at the first read has no retention, and gives 0. Raises
    ModelError when no read falls below the limit.
    """
    if len(holds) != len(margins) or not holds:
        raise ModelError("holds and margins differ in number or are empty")
    if any(b <= a for a, b in zip(holds, holds[1:])):
        raise ModelError("holds do not increase")
    for index, margin in enumerate(margins):
        if margin < limit:
            if index == 0:
                return 0.0
            h0, h1, m0, m1 = holds[index - 1], holds[index], margins[index - 1], margins[index]
            return h0 + (m0 - limit) * (h1 - h0) / (m0 - m1)
    raise ModelError(f"the margin is still {margins[-1] * 1e3:.1f} mV after {holds[-1] * 1e6:.1f} us")


MODEL_LINE = re.compile(r"^read hold_ns = ([-0-9.e+]+) margin_mv = ([-0-9.e+]+) one_mv = ([-0-9.e+]+) "
                        r"zero_mv = ([-0-9.e+]+) dout = ([0-9a-fx]+) word = ([0-9a-f]+)$")


def parse_model_reads(text):
    """(holds in s, margins in V, every read's DOUT equal to its word) from the testbench's output."""
    holds, margins, correct = [], [], []
    for line in text.splitlines():
        if line.startswith("read "):
            found = MODEL_LINE.match(line.strip())
            if not found:
                raise ModelError(f"unreadable line from the model: {line}")
            holds.append(float(found[1]) * 1e-9)
            margins.append(float(found[2]) * 1e-3)
            correct.append(found[5] == found[6])
    if "done" not in text.split():
        raise ModelError("the model's testbench did not finish")
    if not holds:
        raise ModelError("the model's testbench made no read")
    return holds, margins, correct


def compile_model(folder, bench="clire_retention_tb"):
    image = Path(folder) / f"{bench}.vvp"
    sources = [str(ROOT / source) for source in MODEL_SOURCES + [f"model/{bench}.sv"]]
    done = subprocess.run(["iverilog", "-g2012", "-I", str(ROOT / "model"), "-o", str(image)] + sources,
                          capture_output=True, text=True)
    if done.returncode:
        raise ModelError(f"iverilog failed: {done.stderr.strip()}")
    return image


def run_model(image, parameters, first_hold, step, reads):
    arguments = ["vvp", "-n", str(image), f"+params={parameters}", f"+first_hold_ns={first_hold * 1e9:.6f}",
                 f"+hold_step_ns={step * 1e9:.6f}", f"+max_reads={reads}", f"+limit_mv={RETENTION_MARGIN * 1e3:g}"]
    done = subprocess.run(arguments, capture_output=True, text=True)
    if done.returncode or "FATAL" in done.stdout:
        raise ModelError(f"the model failed: {(done.stdout + done.stderr).strip()[-400:]}")
    return parse_model_reads(done.stdout)


def model_retention(folder, parameters):
    """Retention of the model: coarse holds until a read fails, then MODEL_FINE_STEPS across the bracket."""
    image = compile_model(folder)
    step = MODEL_COARSE_STEP
    for _ in range(MODEL_WIDENINGS + 1):
        holds, margins, correct = run_model(image, parameters, step, step, MODEL_COARSE_READS)
        if margins[-1] < RETENTION_MARGIN:
            break
        step *= 10
    else:
        raise ModelError(f"the model keeps {margins[-1] * 1e3:.1f} mV after {holds[-1] * 1e6:.0f} us")
    low = holds[-2] if len(holds) > 1 else 0.0
    step = (holds[-1] - low) / MODEL_FINE_STEPS
    fine = run_model(image, parameters, max(low, step / 10), step, MODEL_FINE_STEPS + 2)
    retention = crossing_hold(*fine[:2])
    return {"retention": retention, "fresh_margin": margins[0], "coarse": (holds, margins, correct), "fine": fine}


def hold_margins(record, reads, sample_after, vdd):
    """Worst margin of each read of the hold run: the 1 against REF and REF against the 0, at latch enable."""
    written = crossing(record, "wwl5", vdd / 2, "fall")
    holds, margins, ones, zeros = [], [], [], []
    for index, start in enumerate(reads):
        rise = crossing(record, "rwl5", vdd / 2, "rise", after=start - 0.5e-9, before=start + 1e-9)
        fall = crossing(record, "rwl5", vdd / 2, "fall", after=rise)
        sample = fall + sample_after
        ref = (level_at(record, "ref_a", sample) + level_at(record, "ref_b", sample)) / 2
        one = ref - level_at(record, "rbl_a", sample)
        zero = level_at(record, "rbl_b", sample) - ref
        holds.append(rise - written)
        ones.append(one)
        zeros.append(zero)
        margins.append(min(one, zero))
    return holds, margins, ones, zeros


def transistor_run(header, netlist, vdd, folder, extra, holds, name):
    wiring = decks.wires()
    text, info = decks.hold_deck(header, netlist, wiring, extra["write_pulse"], extra["pulse_develop"],
                                 extra["share_after"], holds)
    run_spice(folder, name, text)
    (Path(folder) / "hold.dat").rename(Path(folder) / f"{name}.dat")
    return hold_margins(load_table(Path(folder) / f"{name}.dat"), info["reads"], extra["sample_after"], vdd)


def transistor_retention(header, netlist, vdd, folder, extra, guess):
    """Retention of the transistors: reads around the model's figure, then a finer pass if the bracket is wide.

    Returns the retention and the reads of the run that decided it.
    """
    fractions = list(TRANSISTOR_FRACTIONS)
    for attempt in range(TRANSISTOR_WIDENINGS + 1):
        holds = [max(fraction * guess, TRANSISTOR_MIN_HOLD) for fraction in fractions]
        found = transistor_run(header, netlist, vdd, folder, extra, holds, f"hold{attempt}")
        measured, margins = found[0], found[1]
        if min(margins) < RETENTION_MARGIN:
            break
        fractions = [fractions[-1] * factor for factor in (1, 1.5, 2, 3, 4)]
    else:
        raise ModelError(f"the transistors keep {margins[-1] * 1e3:.1f} mV after {measured[-1] * 1e6:.0f} us")

    first = next(index for index, margin in enumerate(margins) if margin < RETENTION_MARGIN)
    low = measured[first - 1] if first else 0.0
    high = measured[first]
    if first and high - low <= 0.06 * high:
        return crossing_hold(measured, margins), found

    step = (high - low) / TRANSISTOR_FINE_READS
    holds = [max(low + step * (index + 1), TRANSISTOR_MIN_HOLD) for index in range(TRANSISTOR_FINE_READS)]
    fine = transistor_run(header, netlist, vdd, folder, extra, holds, "hold_fine")
    return crossing_hold(fine[0], fine[1]), fine


TRIM_SEARCH = re.compile(r"^searched code = (\d+) cycles = (\d+)$", re.M)
TRIM_CODE = re.compile(r"^forced code = (\d+) error_mv = ([-0-9.e+]+)$", re.M)


def parse_trim(text):
    """(searched code, cycles to READY, REF error in V at each forced code) from the trim testbench."""
    search = TRIM_SEARCH.findall(text)
    codes = TRIM_CODE.findall(text)
    if len(search) != 1 or "done" not in text.split():
        raise ModelError("the trim testbench did not finish its search and sweep")
    if [int(code) for code, _ in codes] != list(range(16)):
        raise ModelError("the trim testbench did not read all 16 codes in order")
    return int(search[0][0]), int(search[0][1]), [float(error) * 1e-3 for _, error in codes]


def trim_record(folder, parameters):
    """The model's search against the best of the 16 codes, over TRIM_ERRORS_MV of reference error."""
    image = compile_model(folder, "clire_trim_tb")
    text = Path(parameters).read_text()
    if not re.search(r"^ref_error ", text, re.M):
        raise ModelError(f"{parameters} has no ref_error line")
    rows = []
    for error_mv in TRIM_ERRORS_MV:
        path = Path(folder) / f"trim_{error_mv:+d}mv.params"
        path.write_text(re.sub(r"^ref_error .*$", f"ref_error {error_mv * 1e-3:.6g}", text, flags=re.M))
        done = subprocess.run(["vvp", "-n", str(image), f"+params={path}"], capture_output=True, text=True)
        if done.returncode or "FATAL" in done.stdout:
            raise ModelError(f"the trim testbench failed: {(done.stdout + done.stderr).strip()[-400:]}")
        searched, cycles, errors = parse_trim(done.stdout)
        best = min(range(16), key=lambda code: abs(errors[code]))
        rows.append({"ref_error_mv": error_mv, "searched": searched, "best": best, "distance": abs(searched - best),
                     "cycles": cycles, "searched_error_mv": errors[searched] * 1e3, "best_error_mv": errors[best] * 1e3})
    return rows


def checked_reads(model):
    """Every read of the model that keeps a margin must latch the word."""
    holds, margins, correct = model["coarse"]
    wrong = [hold for hold, margin, right in zip(holds, margins, correct) if margin > 0.005 and not right]
    if wrong:
        raise ModelError(f"the model latched a wrong word after {wrong[0] * 1e6:.0f} us with margin left")


def environment():
    return (Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"]), os.environ["SIGNOFF_CORNER"],
            os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])


def record(kind):
    """Records outside CI: the model alone, with its parameters from the block runs at this point."""
    folder, vdd, corner, header, netlist = environment()
    values, _ = measure_blocks(header, netlist, vdd, folder)
    parameters = folder / "clire_model.params"
    parameters.write_text(format_parameters(values, corner))
    found = {"corner": corner, "vdd": vdd, "temp": float(os.environ["SIGNOFF_TEMP"]), "parameters": values}
    if kind == "retention":
        model = model_retention(folder, parameters)
        checked_reads(model)
        found["retention_us"] = model["retention"] * 1e6
        figures = {"retention_us": found["retention_us"], "i_leak1_wbl0_pa": values["i_leak1_wbl0"] * 1e12}
    else:
        found["trim"] = trim_record(folder, parameters)
        figures = {"worst_code_distance": max(row["distance"] for row in found["trim"]),
                   "trim_step_mv": values["trim_step"] * 1e3}
    found["cpu_s"] = figures["cpu_s"] = child_cpu_seconds()
    (folder / "record.json").write_text(json.dumps(found, indent=1))
    post.report(figures)


def write_margins(path, holds, margins):
    """Margin against hold as CSV (hold_us, margin_mv), holds increasing, for the datasheet's plot."""
    rows = sorted(dict(zip(holds, margins)).items())
    if not rows:
        raise ModelError(f"no reads to write into {path}")
    lines = ["hold_us,margin_mv"] + [f"{hold * 1e6:.6g},{margin * 1e3:.6g}" for hold, margin in rows]
    Path(path).write_text("\n".join(lines) + "\n")


def bench():
    folder, vdd, corner, header, netlist = environment()
    values, extra = measure_blocks(header, netlist, vdd, folder)
    parameters = folder / "clire_model.params"
    parameters.write_text(format_parameters(values, corner))

    model = model_retention(folder, parameters)
    checked_reads(model)
    guess = max(model["retention"], TRANSISTOR_SMALLEST_GUESS)
    retention, found = transistor_retention(header, netlist, vdd, folder, extra, guess)
    write_margins(folder / "transistor_margins.csv", found[0], found[1])
    write_margins(folder / "model_margins.csv", model["coarse"][0] + model["fine"][0],
                  model["coarse"][1] + model["fine"][1])

    figures = {"retention_us": model["retention"] * 1e6, "transistor_retention_us": retention * 1e6}
    if retention > 0:
        figures["retention_error_pct"] = abs(model["retention"] - retention) / retention * 100
    else:
        print("model: the transistors miss the margin at the first read, so the error is not defined", file=sys.stderr)
    post.report({
        **figures,
        "model_margin_first_mv": model["fresh_margin"] * 1e3,
        "transistor_first_margin_mv": found[1][0] * 1e3,
        "transistor_first_hold_us": found[0][0] * 1e6,
        "t_develop_ns": values["t_develop"] * 1e9,
        "trim_step_mv": values["trim_step"] * 1e3,
        "c_node_ff": values["c_node"] * 1e15,
        "c_bitline_ff": values["c_bitline"] * 1e15,
        "v_written1_v": values["v_written1"],
        "v_written0_v": values["v_written0"],
        "i_leak1_wbl0_pa": values["i_leak1_wbl0"] * 1e12,
        "i_leak0_wbl1_pa": values["i_leak0_wbl1"] * 1e12,
        "leak_fit_error_pct": max(extra["leak_fit_error_wbl0"], extra["leak_fit_error_wbl1"]) * 100,
        "read_fit_error_pct": extra["read_fit_error"] * 100,
        "latch_delay_ns": values["latch_delay"] * 1e9,
        "cpu_s": child_cpu_seconds(),
    })


def main(argv=None):
    parser = argparse.ArgumentParser(description="model bench, run by signoff")
    parser.add_argument("--record", choices=["retention", "trim"], help="the model alone, for the records outside CI")
    arguments = parser.parse_args(argv)
    if arguments.record:
        record(arguments.record)
    else:
        bench()


if __name__ == "__main__":
    try:
        main()
    except (ModelError, decks.DeckError, waves.WaveError, KeyError, ValueError) as error:
        sys.exit(f"model: {error}")

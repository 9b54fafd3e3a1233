"""Trim bench: the start-up search on transistors, then a read at each of the 16 forced codes.

Run by signoff as a command bench. The deck is written into $SIGNOFF_DIR around the header and
cells that signoff gives, and ngspice runs it there on one thread.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

from . import post, reads, stimulus, waves

ROOT = Path(__file__).resolve().parent.parent
# the array is a listed cell, so signoff's netlist holds it, extracted
SOURCES = ["spice/clire.spice", "spice/clire_decoder.spice", "spice/clire_logic.spice"]
CODE_PINS = [f"tc{bit}" for bit in range(4)]
SIGNALS = (["ready", "xdut.rwl5", "xdut.share_n", "xdut.iso", "xdut.sae", "xdut.ref_a", "xdut.ref_b"] + CODE_PINS
           + [f"xdut.rbl{bit}" for bit in range(16)] + [f"dout{bit}" for bit in range(16)]
           + [f"xdut.xsense{bit}.{side}" for bit in range(16) for side in ("gp", "gn")])
FAILURE = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|unable to open", re.I | re.M)


def resolve(text, folder):
    """The project's netlist with each $ROOT file linked into the run folder.

    ngspice lowercases the paths of XSPICE model parameters (the d_cosim image), so a project
    root with capitals would name a file that does not exist and Icarus would never start.
    The link in the run folder has a lowercase name of its own.
    """
    def link(found):
        target = ROOT / found[1]
        name = target.name.lower()
        if not target.is_file():
            raise waves.WaveError(f"{target} is missing; run make first")
        (folder / name).unlink(missing_ok=True)
        (folder / name).symlink_to(target)
        return name
    return re.sub(r"\$ROOT/([\w./-]+)", link, text)


def deck(folder, header, netlist):
    """The bench deck around signoff's header and cells, with the project's own files linked in."""
    lines = ["CLIRE trim: start-up search, then one read at every forced code",
             f".include {header}", f".include {netlist}"]
    for source in SOURCES:
        text = resolve((ROOT / source).read_text(), folder)
        (folder / Path(source).name).write_text(text)
        lines.append(f".include {Path(source).name}")
    (folder / "stimulus.spice").write_text(stimulus.trim().spice())
    macro = (ROOT / "benches/macro.inc").read_text() + (ROOT / "benches/loads.inc").read_text()
    lines += [line for line in macro.splitlines() if not line.lower().startswith(".include")]
    vectors = " ".join(f"v({name})" for name in SIGNALS)
    lines += [".include stimulus.spice", ".tran 100p {stimulus_end} 0 1n", ".control", "set num_threads=1",
              f"save {vectors}", "run", "rusage", "set wr_singlescale", "set wr_vecnames", f"wrdata trim.dat {vectors}", "quit",
              ".endc", ".end"]
    path = folder / "trim.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


def code_at(record, when, vdd):
    return sum((reads.level(record, pin, when) > vdd / 2) << bit for bit, pin in enumerate(CODE_PINS))


def searched_read(record, schedule, vdd):
    """Times of the read at the searched code."""
    searched = [read for read in schedule.reads() if schedule.cycles[read[0]].tag == "searched"]
    if len(searched) != 1:
        raise waves.WaveError("the schedule has no single searched read")
    cycle, row, _ = searched[0]
    return reads.events(record, schedule, cycle, row, vdd)


def sweep(record, schedule, vdd):
    """{code: reference error in mV} over the 16 forced-code reads."""
    errors = {}
    for index in range(16):
        forced = schedule.index(f"code{index}")
        if len(forced) != 1:
            raise waves.WaveError(f"the schedule has no single read at code {index}")
        read_times = reads.events(record, schedule, forced[0], schedule.cycles[forced[0]].addr, vdd)
        shown = code_at(record, read_times["sae"], vdd)
        if shown != index:
            raise waves.WaveError(f"trim_code shows {shown} in the read forced to code {index}")
        errors[index] = reads.reference_error_mv(record, read_times)
    return errors


def best_code(errors):
    """The swept code whose reference error is smallest in magnitude."""
    return min(errors, key=lambda index: abs(errors[index]))


def figures(record, schedule, vdd):
    times = searched_read(record, schedule, vdd)
    code = code_at(record, times["sae"], vdd)

    # the code is read 2 ns after every edge from the reset release to the searched read
    release = schedule.release()
    edges = [rise for rise in schedule.rises if release < rise < times["start"]]
    codes = [code_at(record, rise + 2e-9, vdd) for rise in edges]
    changes = [index for index in range(1, len(codes)) if codes[index] != codes[index - 1]]
    settle_cycles = changes[-1] + 1 if changes else 1

    errors = sweep(record, schedule, vdd)
    best = best_code(errors)
    return {"settle_cycles": settle_cycles, "searched_code": code, "best_code": best,
            "code_distance": abs(code - best), "searched_error_mv": reads.reference_error_mv(record, times),
            "halves_apart_mv": reads.halves_apart_mv(record, times),
            "best_error_mv": errors[best], "step_mv": (errors[15] - errors[0]) / 15,
            "span_low_mv": errors[0] - errors[8], "span_high_mv": errors[15] - errors[8]}


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    path = deck(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
    with open(folder / "trim.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / "trim.log").read_text(errors="replace")
    if done.returncode or FAILURE.search(text):
        raise waves.WaveError(f"ngspice failed (exit {done.returncode}), see {folder / 'trim.log'}")
    post.report(figures(waves.load(folder / "trim.dat"), stimulus.trim(), vdd))


if __name__ == "__main__":
    try:
        main()
    except (waves.WaveError, KeyError, ValueError) as error:
        sys.exit(f"trim: {error}")

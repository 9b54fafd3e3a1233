"""Logic bench: the control logic around the behavioural model in Icarus, and its reset test.

Run by signoff as a command bench with no corners. The model's parameters come from block
simulations at the corner that signoff gives, and the bench runs once for each reference error of
a sweep over the whole trim span.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCH_SOURCES = ["rtl/clire_ctrl.sv", "model/clire_core.sv", "model/clire_model.sv", "tb/clire_ctrl_tb.sv"]
RESET_SOURCES = ["rtl/clire_ctrl.sv", "tb/clire_ctrl_reset_tb.sv"]

# reference errors in quarter trim steps, from one step beyond code 0 to one beyond code 15
SWEEP_QUARTERS = range(-30, 35)
SEED = 11

SEARCH = re.compile(r"^search \w+ ref_error_mv -?[\d.]+ cycles \d+ code \d+ best \d+$")
FAILURE = re.compile(r"^FAIL \w+: .+$")
SUMMARY = re.compile(r"^summary failures (\d+) checks (\d+)$")
UNKNOWN = re.compile(r"^unknown \w+(\[\d+\])?$")
RESET_SUMMARY = re.compile(r"^summary reset_unknowns (\d+) samples (\d+)$")


class LogicError(Exception):
    pass


def compile_image(sources, top, image):
    """Build one Icarus image from project files, or fail with the compiler's output."""
    paths = [ROOT / source for source in sources]
    missing = [str(path) for path in paths if not path.is_file()]
    if missing:
        raise LogicError(f"missing source {', '.join(missing)}")
    done = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(image), *map(str, paths)],
                          capture_output=True, text=True)
    if done.returncode or not Path(image).is_file():
        raise LogicError(f"iverilog failed for {top}:\n{done.stdout}{done.stderr}")
    return done.stdout + done.stderr


def simulate(image, plusargs, log):
    """Run an image to its end; every line it prints, on either stream, is returned for parsing."""
    done = subprocess.run(["vvp", "-n", str(image), *plusargs], stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                          text=True)
    with open(log, "a") as file:
        file.write(f"$ vvp -n {image} {' '.join(plusargs)}\n{done.stdout}\n")
    if done.returncode:
        raise LogicError(f"vvp exited {done.returncode}:\n{done.stdout}")
    return done.stdout.splitlines()


def bench_result(lines):
    """Failures, checks and the failure lines of one bench run; any other line is an error."""
    summary = None
    failed = []
    for line in lines:
        if summary is not None:
            raise LogicError(f"line after the summary: {line!r}")
        if FAILURE.match(line):
            failed.append(line)
        elif found := SUMMARY.match(line):
            summary = int(found[1]), int(found[2])
        elif not SEARCH.match(line):
            raise LogicError(f"unparsed line: {line!r}")
    if summary is None:
        raise LogicError("the bench ended without its summary")
    failures, checks = summary
    if failures != len(failed) or checks == 0:
        raise LogicError(f"summary of {failures} failures in {checks} checks, {len(failed)} failure lines")
    return failures, checks, failed


def reset_result(lines):
    """Output bits left unknown after reset, from the reset test's lines; any other line is an error."""
    summary = None
    names = []
    for line in lines:
        if summary is not None:
            raise LogicError(f"line after the summary: {line!r}")
        if UNKNOWN.match(line):
            names.append(line.split()[1])
        elif found := RESET_SUMMARY.match(line):
            summary = int(found[1]), int(found[2])
        else:
            raise LogicError(f"unparsed line: {line!r}")
    if summary is None:
        raise LogicError("the reset test ended without its summary")
    unknowns, samples = summary
    if unknowns != len(names) or samples == 0:
        raise LogicError(f"summary of {unknowns} unknown bits in {samples} samples, {len(names)} named")
    return unknowns, names


def parameter(text, name):
    values = [line.split()[1] for line in text.splitlines()
              if not line.lstrip().startswith("#") and len(line.split()) >= 2 and line.split()[0] == name]
    if len(values) != 1:
        raise LogicError(f"{len(values)} lines set {name} in the parameter file")
    return float(values[0])


def with_ref_error(text, volts):
    """The parameter file with its one ref_error line set to volts."""
    parameter(text, "ref_error")
    return re.sub(r"(?m)^ref_error\s+\S+", f"ref_error {volts:.6e}", text)


def parameters(folder):
    """The model's parameter file, from block simulations at signoff's corner."""
    from . import model
    path = model.write_parameters(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                                  os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"]), folder)
    return Path(path).read_text()


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    log = folder / "logic.log"
    log.write_text("")

    bench = folder / "clire_ctrl_tb.vvp"
    reset = folder / "clire_ctrl_reset_tb.vvp"
    with open(log, "a") as file:
        file.write(compile_image(BENCH_SOURCES, "clire_ctrl_tb", bench))
        file.write(compile_image(RESET_SOURCES, "clire_ctrl_reset_tb", reset))

    base = parameters(folder)
    step = parameter(base, "trim_step")
    if not step > 0:
        raise LogicError(f"trim_step {step} is not positive")

    failures = 0
    for quarter in SWEEP_QUARTERS:
        path = folder / f"params_{quarter:+d}.txt"
        path.write_text(with_ref_error(base, quarter * step / 4))
        found, _, failed = bench_result(simulate(bench, [f"+params={path}", f"+seed={SEED + quarter}"], log))
        failures += found
        for line in failed:
            print(f"ref_error {quarter / 4:+.2f} steps: {line}", file=sys.stderr)

    unknowns, names = reset_result(simulate(reset, [f"+seed={SEED}"], log))
    if names:
        print(f"unknown after reset: {' '.join(names)}", file=sys.stderr)

    print(f"failures = {failures}")
    print(f"reset_unknowns = {unknowns}")


if __name__ == "__main__":
    try:
        main()
    except (LogicError, KeyError, ValueError, OSError) as error:
        sys.exit(f"logic: {error}")

#!/usr/bin/env python3
"""Run the stock OpenROAD flow on clire_ctrl and print its violations, slacks and power."""

import json
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW_DIR = ROOT / "flow"
WORK = ROOT / "build" / "flow"
DESIGN = "clire_ctrl"
SDC = FLOW_DIR / "clire_ctrl.sdc"
THREADS = 2

LIB_DIR = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/lib"
CORNERS = {
    "slow": LIB_DIR / "sky130_fd_sc_hd__ss_100C_1v60.lib",
    "fast": LIB_DIR / "sky130_fd_sc_hd__ff_n40C_1v95.lib",
    "typ": LIB_DIR / "sky130_fd_sc_hd__tt_025C_1v80.lib",
}

SLACK_LINE = re.compile(r"^\s*(-?\d+\.\d+)\s+slack \((MET|VIOLATED)\)\s*$")
POWER_LINE = re.compile(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+%\s*$")


class FlowError(Exception):
    pass


# report parsing

def worst_slack(text, what):
    """Least slack of the paths in a report_checks report."""
    if "No paths found" in text:
        raise FlowError(f"{what}: no constrained path")
    slacks = []
    for line in text.splitlines():
        if "slack" in line:
            match = SLACK_LINE.match(line)
            if not match:
                raise FlowError(f"{what}: unreadable slack line: {line.strip()}")
            slacks.append(float(match.group(1)))
    if not slacks:
        raise FlowError(f"{what}: no slack in the report")
    return min(slacks)


def total_power_mw(text):
    """Total power of a report_power report, in mW."""
    totals = [line for line in text.splitlines() if line.startswith("Total")]
    if len(totals) != 1:
        raise FlowError(f"power report has {len(totals)} Total lines")
    match = POWER_LINE.match(totals[0])
    if not match:
        raise FlowError(f"unreadable power line: {totals[0].strip()}")
    try:
        internal, switching, leakage, total = (float(value) for value in match.groups())
    except ValueError as error:
        raise FlowError(f"unreadable power line: {totals[0].strip()}") from error
    if not all(math.isfinite(value) for value in (internal, switching, leakage, total)):
        raise FlowError(f"unreadable power line: {totals[0].strip()}")
    if total <= 0 or abs(internal + switching + leakage - total) > 0.01 * total:
        raise FlowError(f"power parts do not add up: {totals[0].strip()}")
    return total * 1e3


def route_violations(text):
    """Violations left by the detailed router, from its metrics file."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"route metrics are not JSON: {error}") from error
    key = "detailedroute__route__drc_errors"
    value = metrics.get(key) if isinstance(metrics, dict) else None
    if not isinstance(value, int) or isinstance(value, bool) or value < 0:
        raise FlowError(f"route metrics have no count under {key}")
    return value


# flow

def run(command, log, cwd):
    with open(log, "w") as out:
        result = subprocess.run(command, cwd=cwd, stdout=out, stderr=subprocess.STDOUT,
                                stdin=subprocess.DEVNULL)
    if result.returncode != 0:
        tail = Path(log).read_text(errors="replace").splitlines()[-20:]
        raise FlowError(f"{command[0]} exited {result.returncode}, log {log}:\n" + "\n".join(tail))


def run_flow(timing_only):
    results = WORK / "results/sky130hd" / DESIGN / "base"
    logs = WORK / "logs/sky130hd" / DESIGN / "base"
    if timing_only:
        subprocess.run(["rm", "-rf", str(WORK / "sta")], check=True)
        return results, logs
    if WORK.exists():
        subprocess.run(["rm", "-rf", str(WORK)], check=True)
    WORK.mkdir(parents=True)
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise FlowError("FLOW_HOME is not set")
    run(["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={FLOW_DIR / 'config.mk'}",
         f"WORK_HOME={WORK}", f"NUM_CORES={THREADS}", "finish"], WORK / "flow.log", WORK)
    return results, logs


# Unannotated drivers with no load are the tree's dummy loads and unused adder
# outputs, so each listed driver is printed with its load count.
ANNOTATION_TCL = """
with_output_to_variable text { report_parasitic_annotation -report_unannotated }
set out [open {%s} w]
foreach line [split $text "\\n"] {
  if {[regexp {^\\s+(\\S+/\\S+)\\s*$} $line -> name]} {
    set net [get_nets -quiet -of_objects [get_pins $name]]
    set loads 0
    if {$net ne ""} {
      set loads [llength [get_pins -quiet -of_objects $net -filter "direction == input"]]
      incr loads [llength [get_ports -quiet -of_objects $net]]
    }
    puts $out "unannotated $name loads $loads"
  } elseif {[string trim $line] ne ""} {
    puts $out $line
  }
}
close $out
"""


def sta_script(corner, results, reports):
    lines = [
        f"read_liberty {CORNERS[corner]}",
        f"read_verilog {results / '6_final.v'}",
        f"link_design {DESIGN}",
        f"read_sdc {SDC}",
        f"read_spef {results / '6_final.spef'}",
        "set_propagated_clock [all_clocks]",
        f"check_setup -verbose > {reports / 'check_setup.rpt'}",
        ANNOTATION_TCL % (reports / "annotation.rpt"),
        f"report_checks -path_delay max -group_path_count 1 -digits 4 > {reports / 'setup.rpt'}",
        f"report_checks -path_delay min -group_path_count 1 -digits 4 > {reports / 'hold.rpt'}",
    ]
    if corner == "typ":
        # the flow's default activity, stated so that the figure carries it
        lines.append("set_power_activity -input -activity 0.1")
        lines.append(f"report_power -digits 6 > {reports / 'power.rpt'}")
    return "\n".join(lines) + "\nexit\n"


def check_annotation(text, corner):
    """Every driver that has a load carries extracted parasitics."""
    counts = re.findall(r"^Found (\d+) unannotated drivers\.$", text, re.MULTILINE)
    if len(counts) != 1:
        raise FlowError(f"{corner}: unreadable parasitic annotation report")
    listed = re.findall(r"^unannotated (\S+) loads (\d+)$", text, re.MULTILINE)
    if len(listed) != int(counts[0]):
        raise FlowError(f"{corner}: annotation report lists {len(listed)} of {counts[0]} drivers")
    loaded = [pin for pin, loads in listed if int(loads)]
    if loaded:
        raise FlowError(f"{corner}: loaded drivers without parasitics: {' '.join(loaded)}")


def read_report(path):
    if not path.is_file() or path.stat().st_size == 0:
        raise FlowError(f"missing report {path}")
    return path.read_text()


def main(argv):
    # --timing-only reads the last flow run again
    try:
        results, logs = run_flow("--timing-only" in argv)
        figures = {"route_violations": route_violations(read_report(logs / "5_2_route.json"))}
        for corner in CORNERS:
            reports = WORK / "sta" / corner
            reports.mkdir(parents=True)
            script = reports / "sta.tcl"
            script.write_text(sta_script(corner, results, reports))
            run(["sta", "-no_splash", "-threads", str(THREADS), "-exit", str(script)], reports / "sta.log", reports)
            check_annotation(read_report(reports / "annotation.rpt"), corner)
            setup_problems = (reports / "check_setup.rpt").read_text().strip()
            if setup_problems:
                raise FlowError(f"{corner}: check_setup reports: {setup_problems}")
            if corner == "typ":
                figures["power_typ_mw"] = total_power_mw(read_report(reports / "power.rpt"))
            else:
                figures[f"setup_slack_{corner}_ns"] = worst_slack(read_report(reports / "setup.rpt"), f"{corner} setup")
                figures[f"hold_slack_{corner}_ns"] = worst_slack(read_report(reports / "hold.rpt"), f"{corner} hold")
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    finally:
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        print(f"flow: {usage.ru_utime + usage.ru_stime:.0f} CPU seconds in tools", file=sys.stderr)

    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

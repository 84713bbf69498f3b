#!/usr/bin/env python3
import argparse
import itertools
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "yerlatch_ctrl" / "config.mk"
CORNERS = ("slow", "fast")
FLOW_FOLDERS = ("logs", "objects", "reports", "results")

# finish runs routing and the final report. `make lvs` is left out because it fails as
# installed on this machine
TARGETS = ("finish",)

# the routed design at both corners with the flow's own parasitics and constraints
TIMING_TCL = """\
define_corners {*}$::env(CORNERS)
foreach corner $::env(CORNERS) {
  foreach lib $::env([string toupper $corner]_LIB_FILES) {
    read_liberty -corner $corner $lib
  }
}
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(RESULTS_DIR)/6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]

# the derate as the session holds it, written back out
write_sdc -no_timestamp $::env(TIMING_DIR)/session.sdc

set report [open $::env(TIMING_DIR)/timing.rpt w]
sta::redirect_string_begin
report_units
puts -nonewline $report [sta::redirect_string_end]

foreach corner $::env(CORNERS) {
  puts $report "slack $corner max [worst_slack -corner $corner -max]"
  puts $report "slack $corner min [worst_slack -corner $corner -min]"
}

# unconnected outputs (CTS dummy loads, tie cells) have no parasitics and no loads
sta::redirect_string_begin
report_parasitic_annotation -report_unannotated
set annotation [sta::redirect_string_end]
set bare 0
foreach line [split $annotation "\\n"] {
  set pin [string trim $line]
  if { $pin eq "" || [string match "Found *" $pin] } {
    continue
  }
  set net [get_nets -quiet -of_objects [get_pins $pin]]
  if { $net eq "" || $net eq "NULL" } {
    continue
  }
  set loads [get_pins -quiet -of_objects $net -filter "direction==input"]
  set ports [get_ports -quiet -of_objects $net]
  if { [llength $loads] + [llength $ports] > 0 } {
    incr bare
  }
}
puts $report "unannotated loaded drivers $bare"
close $report
"""

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class FlowError(Exception):
    pass


def read(path):
    try:
        return pathlib.Path(path).read_text()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}")


def route_violations(route_log, drc_report):
    if "Complete detail routing" not in route_log:
        raise FlowError("detailed routing did not complete in its log")
    counts = re.findall(r"Number of violations = (\d+)\.?\s*$", route_log, re.MULTILINE)
    if not counts:
        raise FlowError("no violation count in the detailed router's log")
    logged = int(counts[-1])

    # the flow ends without error with violations left, and its DRC report is empty when the
    # route is clean, so the log's count is read and the report must agree with it
    reported = len(re.findall(r"^\s*violation type:", drc_report, re.MULTILINE))
    if reported != logged:
        raise FlowError(f"router log gives {logged} violations, its DRC report {reported}")
    return logged


def corner_slacks(report):
    units = re.findall(r"^\s*time\s+1(ns|ps)\s*$", report, re.MULTILINE)
    if len(units) != 1:
        raise FlowError("no single time unit in the timing report")
    scale = {"ns": 1.0, "ps": 1e-3}[units[0]]

    slacks = {}
    for line in report.splitlines():
        words = line.split()
        if not words or words[0] != "slack":
            continue
        if len(words) != 4 or words[2] not in ("max", "min") or not re.fullmatch(NUMBER, words[3]):
            raise FlowError(f"unreadable slack line: {line.strip()}")
        key = (words[1], words[2])
        if key in slacks:
            raise FlowError(f"{key[1]} slack of corner {key[0]} given twice")
        value = float(words[3]) * scale
        # OpenSTA gives a slack of about 1e30 where no path is constrained
        if not math.isfinite(value) or abs(value) > 1e6:
            raise FlowError(f"{key[1]} slack of corner {key[0]} is unconstrained: {words[3]}")
        slacks[key] = value

    missing = [f"{corner} {kind}" for corner in CORNERS for kind in ("max", "min")
               if (corner, kind) not in slacks]
    if missing:
        raise FlowError(f"no slack for {', '.join(missing)}")

    bare = re.findall(r"^unannotated loaded drivers (\d+)\s*$", report, re.MULTILINE)
    if len(bare) != 1:
        raise FlowError("no parasitic annotation count in the timing report")
    if int(bare[0]):
        raise FlowError(f"{bare[0]} driven nets have no parasitics")
    return slacks


def worst_slacks(slacks):
    setup = min(slacks[(corner, "max")] for corner in CORNERS)
    hold = min(slacks[(corner, "min")] for corner in CORNERS)
    return setup, hold


def derate_pct(sdc):
    factors = {"early": {}, "late": {}}
    for line in sdc.splitlines():
        words = line.split()
        if not words or words[0] != "set_timing_derate":
            continue
        flags = {word[1:] for word in words[1:] if re.fullmatch(r"-[a-z_]+", word)}
        values = [word for word in words[1:] if not re.fullmatch(r"-[a-z_]+", word)]
        unknown = flags - {"early", "late", "rise", "fall", "clock", "data", "cell_delay", "net_delay", "cell_check"}
        if unknown or len(values) != 1 or not re.fullmatch(NUMBER, values[0]):
            raise FlowError(f"unreadable derate: {line.strip()}")
        sides = [side for side in ("early", "late") if side in flags]
        if len(sides) != 1:
            raise FlowError(f"derate is neither early nor late: {line.strip()}")
        # no delay flag derates cell and net delays; no path flag, clock and data
        delays = [kind for kind in ("cell_delay", "net_delay", "cell_check") if kind in flags]
        paths = [kind for kind in ("clock", "data") if kind in flags] or ["clock", "data"]
        edges = [edge for edge in ("rise", "fall") if edge in flags] or ["rise", "fall"]
        for key in itertools.product(delays or ["cell_delay", "net_delay"], paths, edges):
            factors[sides[0]][key] = float(values[0])
    if not factors["early"] and not factors["late"]:
        raise FlowError("no set_timing_derate in the timing session")

    # the smallest margin over every cell and net delay, with none counting as zero
    margins = []
    for key in itertools.product(("cell_delay", "net_delay"), ("clock", "data"), ("rise", "fall")):
        margins.append(1 - factors["early"].get(key, 1.0))
        margins.append(factors["late"].get(key, 1.0) - 1)
    return round(100 * min(margins), 3)


def figures(route_log, drc_report, timing_report, session_sdc):
    violations = route_violations(read(route_log), read(drc_report))
    setup, hold = worst_slacks(corner_slacks(read(timing_report)))
    derate = derate_pct(read(session_sdc))
    return {"route_violations": violations, "setup_slack_ns": round(setup, 4),
            "hold_slack_ns": round(hold, 4), "derate_pct": derate}


def flow_variables(work, names):
    command = ["make", "--no-print-directory", "-f", os.path.join(os.environ["FLOW_HOME"], "Makefile"),
               f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}"] + [f"print-{name}" for name in names]
    result = subprocess.run(command, cwd=work, capture_output=True, text=True)
    if result.returncode:
        raise FlowError(f"make print- failed: {result.stderr.strip()}")
    variables = {}
    for line in result.stdout.splitlines():
        name, separator, value = line.partition(": ")
        if separator and name in names:
            variables[name] = value.strip()
    missing = [name for name in names if not variables.get(name)]
    if missing:
        raise FlowError(f"the flow does not set {', '.join(missing)}")
    return variables


def run(command, cwd, log, env=None):
    with open(log, "w") as output:
        result = subprocess.run(command, cwd=cwd, stdout=output, stderr=subprocess.STDOUT, env=env)
    if result.returncode:
        tail = read(log).splitlines()[-20:]
        raise FlowError(f"{command[0]} exited with {result.returncode}, see {log}:\n" + "\n".join(tail))


def run_flow(work):
    for folder in FLOW_FOLDERS:
        shutil.rmtree(work / folder, ignore_errors=True)
    run(["make", "-f", os.path.join(os.environ["FLOW_HOME"], "Makefile"), f"DESIGN_CONFIG={CONFIG}",
         f"WORK_HOME={work}", *TARGETS], work, work / "flow.log")


def run_timing(work):
    names = ["CORNERS", "RESULTS_DIR", "LOG_DIR", "REPORTS_DIR", "NUM_CORES"]
    names += [f"{corner.upper()}_LIB_FILES" for corner in CORNERS]
    variables = flow_variables(work, names)
    if tuple(variables["CORNERS"].split()) != CORNERS:
        raise FlowError(f"the flow's corners are {variables['CORNERS']}, not {' '.join(CORNERS)}")

    timing = work / "timing"
    shutil.rmtree(timing, ignore_errors=True)
    timing.mkdir()
    (timing / "timing.tcl").write_text(TIMING_TCL)
    environment = dict(os.environ, TIMING_DIR=str(timing), **variables)
    run(["openroad", "-no_init", "-no_splash", "-threads", variables["NUM_CORES"], "-exit",
         str(timing / "timing.tcl")], timing, timing / "timing.log", env=environment)
    return variables


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--work", help="run folder (default: $SIGNOFF_DIR, else build/flow/ctrl)")
    parser.add_argument("--report-only", action="store_true", help="read a finished run again")
    arguments = parser.parse_args(argv)

    work = arguments.work or os.environ.get("SIGNOFF_DIR") or str(ROOT / "build" / "flow" / "ctrl")
    work = pathlib.Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    try:
        if not os.environ.get("FLOW_HOME") or not os.environ.get("PDK_ROOT"):
            raise FlowError("FLOW_HOME and PDK_ROOT must be set")
        if not arguments.report_only:
            run_flow(work)
        variables = run_timing(work)
        timing = work / "timing"
        values = figures(pathlib.Path(variables["LOG_DIR"]) / "5_2_route.log",
                         pathlib.Path(variables["REPORTS_DIR"]) / "5_route_drc.rpt",
                         timing / "timing.rpt", timing / "session.sdc")
    except FlowError as error:
        print(f"ctrl_flow: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

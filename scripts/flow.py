#!/usr/bin/env python3
"""Routed flow of the calibration logic"""
import argparse
import json
import math
import os
import pathlib
import re
import shutil
import signal
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent
FLOW_HOME = pathlib.Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
PDK_ROOT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
LIBERTY_DIR = PDK_ROOT / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"
CORNERS = {
    "slow": "sky130_fd_sc_hd__ss_n40C_1v60.lib",
    "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib",
}
TYPICAL = "sky130_fd_sc_hd__tt_025C_1v80.lib"

DESIGN = "lpf_sar"
PLATFORM = "sky130hd"
VARIANT = "base"
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "constraint.sdc"
WORK = ROOT / "build" / "flow"
FOLDERS = {kind: WORK / kind / PLATFORM / DESIGN / VARIANT for kind in ("logs", "objects", "reports", "results")}
SESSIONS = WORK / "sessions"
RECORD = ROOT / "lpf" / "logic_power.json"

NUM_CORES = 2
FLOW_SECONDS = 900
SESSION_SECONDS = 120
RECORD_TOLERANCE = 0.10
TOOLS = ("make", "openroad", "yosys", "klayout")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class FlowError(RuntimeError):
    """A flow step, a tool or a report that failed"""


def progress(text):
    print(text, file=sys.stderr, flush=True)


# report parsing

def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise FlowError("%s is not a number: %r" % (what, text)) from None
    if not math.isfinite(value):
        raise FlowError("%s is not finite: %r" % (what, text))
    return value


def worst_slacks(text):
    """Worst setup and hold slack (ns) from report_worst_slack -max and -min"""
    found = {}
    for side in ("max", "min"):
        lines = re.findall(r"^worst slack %s (\S+)\s*$" % side, text, re.M)
        if len(lines) != 1:
            raise FlowError("expected one 'worst slack %s' line, found %d" % (side, len(lines)))
        found[side] = number(lines[0], "worst slack %s" % side)
    return found["max"], found["min"]


def route_violations(log_text, report_text):
    """Violations left by detailed routing, from its log, checked against its DRC report"""
    finished = log_text.rfind("DRT-0198] Complete detail routing")
    if finished < 0:
        raise FlowError("the detailed-route log never reports a finished routing")
    counts = re.findall(r"DRT-0199\]\s+Number of violations = (\d+)\.", log_text[:finished])
    if not counts:
        raise FlowError("the detailed-route log holds no violation count")
    violations = int(counts[-1])
    listed = len(re.findall(r"^\s*violation type:", report_text, re.M))
    if listed != violations:
        raise FlowError("the detailed-route log counts %d violations and its DRC report lists %d"
                        % (violations, listed))
    return violations


def total_power_w(text):
    """Total power (W) from the Total row of report_power"""
    rows = re.findall(r"^Total\s+(%s)\s+(%s)\s+(%s)\s+(%s)\s+[\d.]+%%\s*$" % ((NUMBER,) * 4), text, re.M)
    if len(rows) != 1:
        raise FlowError("expected one Total row in report_power, found %d" % len(rows))
    internal, switching, leakage, total = (number(value, "power") for value in rows[0])
    if abs(internal + switching + leakage - total) > 1e-3 * abs(total) + 1e-15:
        raise FlowError("the Total row of report_power does not add up")
    return total


# tools

def check_tools():
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    if missing:
        raise FlowError("not on PATH: %s" % ", ".join(missing))
    needed = [FLOW_HOME / "Makefile", CONFIG, SDC] + [LIBERTY_DIR / name for name in (*CORNERS.values(), TYPICAL)]
    absent = [str(path) for path in needed if not path.is_file()]
    if absent:
        raise FlowError("missing: %s" % ", ".join(absent))


def run_make():
    """The stock ORFS flow up to the final report, logged under build/flow"""
    for folder in FOLDERS.values():
        shutil.rmtree(folder, ignore_errors=True)
    WORK.mkdir(parents=True, exist_ok=True)
    log_path = WORK / "flow.log"
    command = [
        "make", "--no-print-directory", "-f", str(FLOW_HOME / "Makefile"),
        "DESIGN_CONFIG=%s" % CONFIG, "WORK_HOME=%s" % WORK, "FLOW_VARIANT=%s" % VARIANT,
        "NUM_CORES=%d" % NUM_CORES, "finish",
    ]
    # Keep the final report's image writer out of /tmp
    runtime = WORK / "runtime"
    runtime.mkdir(mode=0o700, exist_ok=True)
    environment = dict(os.environ, FLOW_HOME=str(FLOW_HOME), PDK_ROOT=str(PDK_ROOT), XDG_RUNTIME_DIR=str(runtime))
    progress("flow: running ORFS on %s, log in %s" % (DESIGN, log_path.relative_to(ROOT)))
    start = time.monotonic()
    with open(log_path, "w") as log:
        # Run from build/flow, because the final report writes a scratch file into its working folder
        process = subprocess.Popen(command, cwd=WORK, env=environment, stdout=log, stderr=subprocess.STDOUT,
                                   start_new_session=True)
        seen = 0
        while process.poll() is None:
            time.sleep(2)
            seen = echo_stages(log_path, seen)
            if time.monotonic() - start > FLOW_SECONDS:
                os.killpg(process.pid, signal.SIGTERM)
                process.wait()
                raise FlowError("the flow ran over %d s and was stopped" % FLOW_SECONDS)
        echo_stages(log_path, seen)
    if process.returncode != 0:
        raise FlowError("the flow failed (exit %d), see %s" % (process.returncode, log_path))
    progress("flow: finished in %.0f s" % (time.monotonic() - start))


def echo_stages(log_path, seen):
    lines = log_path.read_text(errors="replace").splitlines()
    for line in lines[seen:]:
        if line.startswith("Running ") and ", stage " in line:
            progress("flow: " + line)
    return len(lines)


def read_report(path):
    try:
        return path.read_text()
    except OSError as error:
        raise FlowError("can't read %s: %s" % (path, error)) from None


def run_session(name, liberty, commands):
    """One OpenROAD session on the routed design with its SPEF, one liberty loaded"""
    results = FOLDERS["results"]
    for artefact in ("6_final.odb", "6_final.spef"):
        if not (results / artefact).is_file():
            raise FlowError("the flow left no %s" % artefact)
    SESSIONS.mkdir(parents=True, exist_ok=True)
    script = SESSIONS / (name + ".tcl")
    # Read the SPEF again after the SDC, which sets port loads after measuring the tree
    script.write_text("\n".join([
        "read_liberty %s" % (LIBERTY_DIR / liberty),
        "read_db %s" % (results / "6_final.odb"),
        "read_spef %s" % (results / "6_final.spef"),
        "set ::clock_tree_built 1",
        "source %s" % SDC,
        "read_spef %s" % (results / "6_final.spef"),
        *commands,
        "",
    ]))
    log = SESSIONS / (name + ".log")
    try:
        result = subprocess.run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(script)],
                                cwd=SESSIONS, capture_output=True, text=True, timeout=SESSION_SECONDS)
    except subprocess.TimeoutExpired:
        raise FlowError("the %s session ran over %d s" % (name, SESSION_SECONDS)) from None
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise FlowError("the %s session failed (exit %d), see %s" % (name, result.returncode, log))
    return result.stdout


# figures

def corner_slack(corner):
    text = run_session(corner, CORNERS[corner], ["report_worst_slack -max -digits 4",
                                                 "report_worst_slack -min -digits 4"])
    setup, hold = worst_slacks(text)
    progress("slack_%s: setup %.4f ns, hold %.4f ns" % (corner, setup, hold))
    return min(setup, hold)


def logic_power_uw():
    # Hold the logic in its state after calibration
    # Inputs are quiet and the latched enable is low, so the gated clock stops and only clk,
    # its input buffer and the gate's two clock pins switch. Case analysis on the latch output
    # crashes report_power in OpenROAD 26Q2, so the state is set as switching activity.
    text = run_session("typical", TYPICAL, [
        "set latch [get_cells -filter {ref_name =~ sky130_fd_sc_hd__dlxtn*}]",
        "if {[llength $latch] != 1} { error \"expected one clock gate latch, found [llength $latch]\" }",
        "set_power_activity -input -activity 0",
        "set_power_activity -pins [get_pins -of_objects $latch -filter {direction == output}] -activity 0 -duty 0",
        "report_power -digits 6",
    ])
    return total_power_w(text) * 1e6


def check_record(power):
    """Fail when the committed figure no longer matches a fresh run"""
    if not RECORD.exists():
        return
    try:
        recorded = float(json.loads(RECORD.read_text())["logic_power_uw"])
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise FlowError("can't read the logic power in %s: %s" % (RECORD, error)) from None
    change = abs(power - recorded) / recorded if recorded else math.inf
    progress("logic_power_uw: %.4g against %.4g recorded in %s" % (power, recorded, RECORD.relative_to(ROOT)))
    if change > RECORD_TOLERANCE:
        raise FlowError("logic_power_uw %.4g is %.0f%% off the %.4g recorded in %s, rerun make flow-record"
                        % (power, 100 * change, recorded, RECORD.relative_to(ROOT)))


def write_record(path, figures):
    record = {
        "logic_power_uw": float("%.4g" % figures["logic_power_uw"]),
        "generator": "scripts/flow.py",
        "note": "generated, do not edit",
        "liberty": TYPICAL,
        "clock_mhz": 16,
        "state": "after calibration: cal_done high, clock gate closed, inputs quiet",
        "parasitics": "routed design, 6_final.spef",
    }
    path.write_text(json.dumps(record, indent=2) + "\n")
    progress("recorded logic_power_uw in %s" % path)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--record", metavar="JSON", help="write the logic power figure to this file")
    arguments = parser.parse_args()

    try:
        # Place and route
        check_tools()
        run_make()

        # Read the routing result
        logs = FOLDERS["logs"]
        violations = route_violations(read_report(logs / "5_2_route.log"),
                                      read_report(FOLDERS["reports"] / "5_route_drc.rpt"))
        progress("route_violations: %d" % violations)

        # Time each corner and take the power
        figures = {
            "slack_slow_ns": corner_slack("slow"),
            "slack_fast_ns": corner_slack("fast"),
            "route_violations": violations,
            "logic_power_uw": logic_power_uw(),
        }

        # Record or check the committed power figure
        if arguments.record:
            write_record(ROOT / arguments.record, figures)
        else:
            check_record(figures["logic_power_uw"])
    except (FlowError, OSError) as error:
        progress("flow: %s" % error)
        return 1

    print("slack_slow_ns = %.4f" % figures["slack_slow_ns"])
    print("slack_fast_ns = %.4f" % figures["slack_fast_ns"])
    print("route_violations = %d" % figures["route_violations"])
    print("logic_power_uw = %.4g" % figures["logic_power_uw"])
    return 0


if __name__ == "__main__":
    sys.exit(main())

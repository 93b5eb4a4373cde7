#!/usr/bin/env python3
# ==============================================================================
# run_flow.py  Riesine logic through the stock OpenROAD flow, timed at two corners
# ==============================================================================
# Prints only its three figures; everything else goes to run_flow.log.

import argparse
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from riesine_tools.netlist import subckt_lines  # noqa: E402

BUILT_NETLIST = ROOT / "build" / "logic" / "riesine_logic.spice"
CONFIG = ROOT / "flow" / "riesine_logic" / "config.mk"
SDC = ROOT / "flow" / "riesine_logic" / "constraint.sdc"
DESIGN = "riesine_logic"
PLATFORM = "sky130hd"
NUM_CORES = 2
LIBERTY = {
    "slow": "sky130_fd_sc_hd__ss_n40C_1v60.lib",
    "fast": "sky130_fd_sc_hd__ff_100C_1v95.lib",
}
FLOW_FOLDERS = ("logs", "objects", "reports", "results", "sta")
# OpenSTA gives about 1e30 where no path is timed
UNTIMED_NS = 1e6

STA_TCL = """\
# One corner of the routed block: its Liberty, the committed SDC, the flow's parasitics
read_liberty $::env(RIESINE_LIBERTY)
read_db $::env(RIESINE_ODB)
read_sdc $::env(RIESINE_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(RIESINE_SPEF)
check_setup -verbose
report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4
report_check_types -max_slew -max_capacitance -max_fanout -violators
report_clock_latency
puts "setup_slack_ns [format %.4f [worst_slack -max]]"
puts "hold_slack_ns [format %.4f [worst_slack -min]]"
"""


class FlowError(Exception):
    pass


# ------------------------------------------------------------------------------
# Parsing
# ------------------------------------------------------------------------------

def parse_slack(text, kind):
    """The one '<kind>_slack_ns VALUE' line of a corner's timing report, in ns."""
    if kind not in ("setup", "hold"):
        raise ValueError(f"kind is setup or hold, not {kind!r}")
    found = re.findall(rf"^{kind}_slack_ns[ \t]+(.*?)[ \t]*$", text, re.M)
    if not found:
        raise FlowError(f"no {kind}_slack_ns line in the timing report")
    if len(found) > 1:
        raise FlowError(f"{len(found)} {kind}_slack_ns lines in the timing report, expected one")
    try:
        value = float(found[0])
    except ValueError:
        raise FlowError(f"{kind}_slack_ns is not a number: {found[0]!r}") from None
    if not math.isfinite(value) or abs(value) >= UNTIMED_NS:
        raise FlowError(f"{kind}_slack_ns is {found[0]}: no path was timed")
    return value


def worst_slack(slacks, corners=tuple(LIBERTY)):
    """The least of the corners' slacks ({corner: ns}); every corner must be there."""
    missing = [corner for corner in corners if corner not in slacks]
    if missing:
        raise FlowError(f"no slack for corner {', '.join(missing)}")
    return min(slacks[corner] for corner in corners)


def parse_route_violations(text):
    """Violations left after the last detailed-route iteration (DRT-0199 in the route log)."""
    found = re.findall(r"Number of violations\s*=\s*(\S+?)\.?\s*$", text, re.M)
    if not found:
        raise FlowError("no 'Number of violations' line in the detailed-route log")
    try:
        return int(found[-1])
    except ValueError:
        raise FlowError(f"violation count is not a whole number: {found[-1]!r}") from None


def count_drc_report(text):
    """Entries in the detailed router's DRC report (empty when routing is clean)."""
    return len(re.findall(r"^\s*violation type:", text, re.M))


# ------------------------------------------------------------------------------
# Running
# ------------------------------------------------------------------------------

def need_tool(name):
    path = shutil.which(name)
    if not path:
        raise FlowError(f"{name} is not on PATH")
    return path


def need_file(path, what):
    if not path.is_file():
        raise FlowError(f"{what} is missing: {path}")
    return path


def run(command, log, env, cwd):
    """Runs a command with its output appended to the log; returns its exit status."""
    log.write(f"\n$ {' '.join(str(part) for part in command)}\n")
    log.flush()
    status = subprocess.run([str(part) for part in command], stdout=log, stderr=subprocess.STDOUT,
                            env=env, cwd=cwd).returncode
    log.flush()
    return status


def last_error(log_path):
    lines = [line.strip() for line in log_path.read_text(errors="replace").splitlines()
             if re.search(r"\berror\b", line, re.I)]
    return f" (last error line: {lines[-1]})" if lines else ""


def prerequisites():
    """The flow's home and the corners' Liberty files, once every tool and input is there."""
    for tool in ("make", "yosys", "openroad"):
        need_tool(tool)
    need_file(CONFIG, "the flow configuration")
    need_file(SDC, "the SDC")
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise FlowError("FLOW_HOME is not set")
    need_file(Path(flow_home) / "Makefile", "the flow's Makefile")
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise FlowError("PDK_ROOT is not set")
    kit = Path(pdk_root) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"
    liberty = {corner: need_file(kit / name, f"the {corner} Liberty") for corner, name in LIBERTY.items()}
    return flow_home, liberty


def run_flow(flow_home, out, log, log_path):
    # abc hangs where TMPDIR is long
    env = dict(os.environ, TMPDIR="/tmp")
    command = ["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={out}",
               f"NUM_CORES={NUM_CORES}"]
    start = time.monotonic()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    status = run(command, log, env, out)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    wall = time.monotonic() - start
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    log.write(f"\nflow: {wall:.1f} s wall, {cpu:.1f} s CPU, {NUM_CORES} threads\n")
    log.flush()
    if status != 0:
        raise FlowError(f"the flow failed (make exited {status}); see {log_path}{last_error(log_path)}")


def time_corner(corner, liberty, results, out, log):
    """Times the routed block at one corner; returns (setup, hold) slack in ns."""
    sta = out / "sta"
    sta.mkdir(exist_ok=True)
    script = sta / "sta.tcl"
    script.write_text(STA_TCL)
    report = sta / f"{corner}.rpt"
    env = dict(os.environ,
               RIESINE_LIBERTY=str(liberty),
               RIESINE_ODB=str(need_file(results / "6_final.odb", "the routed block")),
               RIESINE_SPEF=str(need_file(results / "6_final.spef", "the routed block's parasitics")),
               RIESINE_SDC=str(SDC))
    command = [need_tool("openroad"), "-no_init", "-no_splash", "-threads", NUM_CORES, "-exit",
               script]
    log.write(f"\n$ {' '.join(str(part) for part in command)}  > {report}\n")
    log.flush()
    with open(report, "w") as handle:
        status = subprocess.run([str(part) for part in command], stdout=handle,
                                stderr=subprocess.STDOUT, env=env, cwd=sta).returncode
    text = report.read_text(errors="replace")
    log.write(text)
    log.flush()
    if status != 0:
        raise FlowError(f"OpenSTA failed at the {corner} corner (exit {status}); see {report}")
    try:
        return parse_slack(text, "setup"), parse_slack(text, "hold")
    except FlowError as error:
        raise FlowError(f"{corner} corner: {error}; see {report}") from None


def route_violations(out):
    logs = out / "logs" / PLATFORM / DESIGN / "base"
    reports = out / "reports" / PLATFORM / DESIGN / "base"
    counted = parse_route_violations(need_file(logs / "5_2_route.log", "the detailed-route log").read_text())
    listed = count_drc_report(need_file(reports / "5_route_drc.rpt", "the detailed-route DRC report").read_text())
    return max(counted, listed)


def check_simulated_netlist():
    """Under signoff, the logic it simulates is the one built from the RTL that the flow takes."""
    path = os.environ.get("SIGNOFF_NETLIST")
    if not path:
        return
    try:
        simulated = subckt_lines(path, DESIGN)
        built = subckt_lines(need_file(BUILT_NETLIST, "the built logic netlist (make logic)"), DESIGN)
    except OSError as error:
        raise FlowError(f"netlist: {error}") from None
    if simulated is None or built is None:
        raise FlowError(f"{DESIGN} is missing from {path} or {BUILT_NETLIST}")
    if simulated != built:
        raise FlowError(f"the simulated {DESIGN} differs from the one built from rtl/{DESIGN}.sv")


def output_folder(option):
    if option:
        return Path(option).resolve()
    if os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"]).resolve()
    return ROOT / "build" / "flow"


def main():
    parser = argparse.ArgumentParser(description="Riesine logic through the stock OpenROAD flow, timed at two corners")
    parser.add_argument("--out", help="output folder (default: $SIGNOFF_DIR, else build/flow)")
    args = parser.parse_args()

    flow_home, liberty = prerequisites()
    check_simulated_netlist()
    out = output_folder(args.out)
    out.mkdir(parents=True, exist_ok=True)
    # The flow's make is incremental and does not follow config.mk: start clean
    for name in FLOW_FOLDERS:
        shutil.rmtree(out / name, ignore_errors=True)
    log_path = out / "run_flow.log"

    with open(log_path, "w") as log:
        run_flow(flow_home, out, log, log_path)
        results = out / "results" / PLATFORM / DESIGN / "base"
        setup, hold = {}, {}
        for corner in LIBERTY:
            setup[corner], hold[corner] = time_corner(corner, liberty[corner], results, out, log)
            log.write(f"\n{corner}: setup slack {setup[corner]:.4f} ns, hold slack {hold[corner]:.4f} ns\n")
        violations = route_violations(out)
        figures = (f"setup_slack_ns={worst_slack(setup):.4f}",
                   f"hold_slack_ns={worst_slack(hold):.4f}",
                   f"route_violations={violations}")
        log.write("\n" + "\n".join(figures) + "\n")
    print("\n".join(figures))


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"run_flow: error: {error}", file=sys.stderr)
        sys.exit(1)

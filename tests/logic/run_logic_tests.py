#!/usr/bin/env python3
# ==============================================================================
# run_logic_tests.py  Runs the RTL, gate-level and converter tests
# ==============================================================================

import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, ROOT)

from riesine_tools.netlist import subckt_lines  # noqa: E402

BUILD = os.path.join(ROOT, "build", "logic")
SIM = os.path.join(BUILD, "sim")
KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.ref", "sky130_fd_sc_hd")
BENCH_DIR = os.path.join(ROOT, "tests", "logic")  # holds tb_common.svh
BENCH = os.path.join(BENCH_DIR, "riesine_logic_tb.sv")
RTL = os.path.join(ROOT, "rtl", "riesine_logic.sv")
MODEL_BENCH = os.path.join(BENCH_DIR, "riesine_model_tb.sv")
MODEL = os.path.join(ROOT, "rtl", "riesine_model.sv")
NETLIST = os.path.join(BUILD, "riesine_logic.v")
SYNTHESISED = os.path.join(BUILD, "riesine_logic_synth.v")
LIMITS = os.path.join(ROOT, "scripts", "check_logic_limits.tcl")
GARBLED = os.path.join(ROOT, "tests", "cases", "converter_garbled.v")
TOOLS = ("make", "yosys", "openroad", "sta", "iverilog", "vvp")
LIMIT_FIGURES = ("max_slew_violations", "max_capacitance_violations", "max_fanout_violations")


class Tally:
    def __init__(self):
        self.passed = 0
        self.failed = 0

    def fail(self, text):
        self.failed += 1
        print(f"FAIL {text}")

    def read(self, label, output):
        """Count PASS and FAIL lines. A run without its closing count failed."""
        for line in output.splitlines():
            if line.startswith("PASS "):
                self.passed += 1
                print(f"{label}: {line}")
            elif line.startswith("FAIL "):
                self.failed += 1
                print(f"{label}: {line}")
            elif line.startswith("  "):
                print(f"{label}: {line.strip()}")
        if not re.search(r"^failures = \d+$", output, re.M):
            self.fail(f"{label}: run ended without a result")


def run(command, log):
    with open(log, "w", encoding="utf-8") as handle:
        result = subprocess.run(command, cwd=ROOT, stdout=subprocess.PIPE,
                                stderr=subprocess.STDOUT, text=True)
        handle.write(result.stdout)
    return result


def simulate(tally, label, sources, defines):
    image = os.path.join(SIM, f"{label}.vvp")
    compiled = run(["iverilog", "-g2012", "-I", BENCH_DIR, *defines, "-o", image, *sources],
                   os.path.join(SIM, f"{label}_compile.log"))
    if compiled.returncode != 0:
        tally.fail(f"{label}: compile failed, see build/logic/sim/{label}_compile.log")
        return
    result = run(["vvp", "-n", image], os.path.join(SIM, f"{label}.log"))
    tally.read(label, result.stdout)
    if result.returncode != 0:
        tally.fail(f"{label}: vvp exited with {result.returncode}")


def limit_violations(label, netlist):
    """Slew, load and fanout violations that OpenSTA finds, or None when it did not finish."""
    environment = dict(os.environ, NETLIST=netlist)
    log = os.path.join(SIM, f"limits_{label}.log")
    with open(log, "w", encoding="utf-8") as handle:
        result = subprocess.run(["sta", "-no_splash", "-exit", LIMITS], cwd=ROOT, env=environment,
                                stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        handle.write(result.stdout)
    counts = {}
    for line in result.stdout.splitlines():
        match = re.fullmatch(r"(\w+) = (\d+)", line.strip())
        if match and match.group(1) in LIMIT_FIGURES:
            counts[match.group(1)] = int(match.group(2))
    if result.returncode != 0 or "Error" in result.stdout or set(counts) != set(LIMIT_FIGURES):
        return None
    return counts


def check_limits(tally):
    """The netlist meets the library's limits, and the check sees a netlist that does not."""
    counts = limit_violations("mapped", NETLIST)
    if counts is None:
        tally.fail("limits: OpenSTA did not report on the mapped netlist, see build/logic/sim/limits_mapped.log")
    elif any(counts.values()):
        tally.fail(f"limits: mapped netlist violates the library limits {counts}")
    else:
        tally.passed += 1
        print("limits: PASS mapped netlist within max slew, capacitance and fanout at tt, ss and ff")

    # abc's netlist before the resizer drives the divider's step from one nor4_1
    counts = limit_violations("synthesised", SYNTHESISED)
    if counts is not None and counts["max_slew_violations"] > 0:
        tally.passed += 1
        print(f"limits: PASS netlist before buffering reported ({counts['max_slew_violations']} slew violations)")
    else:
        tally.fail(f"limits: netlist before buffering not reported as violating ({counts})")

    if limit_violations("garbled", GARBLED) is None:
        tally.passed += 1
        print("limits: PASS garbled netlist refused")
    else:
        tally.fail("limits: garbled netlist gave a result")


def check_simulated_netlist(tally):
    """The netlist that signoff simulates holds the same logic as the one tested here."""
    path = os.environ.get("SIGNOFF_NETLIST")
    if not path:
        return
    built = os.path.join(BUILD, "riesine_logic.spice")
    try:
        simulated = subckt_lines(path, "riesine_logic")
        tested = subckt_lines(built, "riesine_logic")
    except OSError as error:
        tally.fail(f"netlist: {error}")
        return
    if simulated is None or tested is None:
        tally.fail("netlist: riesine_logic is missing from the simulated or the built netlist")
    elif simulated != tested:
        tally.fail("netlist: the simulated riesine_logic differs from the tested one")
    else:
        tally.passed += 1
        print(f"netlist: PASS the simulated riesine_logic equals the tested one ({len(tested) - 1} cells)")


def main(argv):
    # Under signoff the count of failures is the figure, so a run that reached
    # its count exits 0 and the row judges it. make logic-test exits 1 on any.
    if argv[1:] not in ([], ["--figure"]):
        sys.stderr.write("usage: run_logic_tests.py [--figure]\n")
        return 2
    figure = argv[1:] == ["--figure"]
    tally = Tally()
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]

    if missing:
        tally.fail(f"missing tools: {' '.join(missing)}")
    else:
        os.makedirs(SIM, exist_ok=True)
        built = run(["make", "--no-print-directory", "logic"], os.path.join(SIM, "make_logic.log"))
        if built.returncode != 0:
            tally.fail("make logic failed, see build/logic/sim/make_logic.log")

        simulate(tally, "rtl", [BENCH, RTL], [])
        simulate(tally, "model", [MODEL_BENCH, MODEL, RTL], [])
        if built.returncode == 0:
            kit = os.path.join(KIT, "verilog")
            simulate(tally, "gate",
                     [BENCH, os.path.join(kit, "primitives.v"),
                      os.path.join(kit, "sky130_fd_sc_hd.v"), NETLIST],
                     ["-DFUNCTIONAL", "-DUNIT_DELAY=#1"])

        if built.returncode == 0:
            check_limits(tally)

        converter = subprocess.run([sys.executable, os.path.join(ROOT, "tests", "logic", "test_converter.py")],
                                   cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        tally.read("converter", converter.stdout)
        if built.returncode == 0:
            check_simulated_netlist(tally)

    print(f"failures = {tally.failed}")
    print(f"{tally.passed} passed, {tally.failed} failed")
    return 0 if figure or tally.failed == 0 else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))

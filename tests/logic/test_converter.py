#!/usr/bin/env python3
# ==============================================================================
# test_converter.py  Checks verilog_to_spice.py on hand-written netlists
# ==============================================================================

import os
import subprocess
import shutil
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
CASES = os.path.join(ROOT, "tests", "cases")
CONVERTER = os.path.join(ROOT, "scripts", "verilog_to_spice.py")
KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.ref", "sky130_fd_sc_hd")
CELLS = os.path.join(KIT, "spice", "sky130_fd_sc_hd.spice")
LIBERTY = os.path.join(KIT, "lib", "sky130_fd_sc_hd__tt_025C_1v80.lib")
SCRATCH = os.path.join(ROOT, "build", "logic", "converter")


def run(case, output, *options):
    command = [sys.executable, CONVERTER, "--cells", CELLS, "--liberty", LIBERTY, *options,
               os.path.join(CASES, case), output]
    return subprocess.run(command, capture_output=True, text=True)


def main():
    passed = failed = 0

    def report(ok, name, detail=""):
        nonlocal passed, failed
        if ok:
            passed += 1
            print(f"PASS {name}")
        else:
            failed += 1
            print(f"FAIL {name} {detail}".rstrip())

    shutil.rmtree(SCRATCH, ignore_errors=True)
    os.makedirs(SCRATCH)

    # Known answer, with a pin order that differs from the Verilog one
    output = os.path.join(SCRATCH, "small.spice")
    result = run("converter_small.v", output)
    with open(os.path.join(CASES, "converter_small.spice"), encoding="utf-8") as handle:
        expected = handle.read()
    produced = ""
    if os.path.exists(output):
        with open(output, encoding="utf-8") as handle:
            produced = handle.read()
    report(result.returncode == 0 and produced == expected,
           "converter known answer", result.stderr.strip())

    # Port order given on the command line
    output = os.path.join(SCRATCH, "small_ports.spice")
    result = run("converter_small.v", output, "--ports", "q_n,q,d,rst_n,clk")
    header = ""
    if os.path.exists(output):
        with open(output, encoding="utf-8") as handle:
            header = [line for line in handle if line.startswith(".subckt")][0]
    report(result.returncode == 0 and header.split() == [".subckt", "small_ring", "vddl", "vss", "qn",
                                                           "q0", "q1", "d0", "d1", "rstn", "clk"],
           "converter port order", header.strip() or result.stderr.strip())
    for order in ("q_n,q,d,clk", "q_n,q,d,rst_n,clk,clk", "q_n,q,d,rst_n,clock"):
        output = os.path.join(SCRATCH, "small_bad_ports.spice")
        result = run("converter_small.v", output, "--ports", order)
        report(result.returncode != 0 and not os.path.exists(output),
               f"converter rejects port order {order}", f"exit {result.returncode}")

    # Rejected inputs
    for case in ("converter_garbled.v", "converter_constant.v"):
        output = os.path.join(SCRATCH, case + ".spice")
        result = run(case, output)
        report(result.returncode != 0 and not os.path.exists(output),
               f"converter rejects {case}", f"exit {result.returncode}")

    print(f"failures = {failed}")
    print(f"{passed} passed, {failed} failed")
    return 0 if failed == 0 else 1


if __name__ == "__main__":
    sys.exit(main())

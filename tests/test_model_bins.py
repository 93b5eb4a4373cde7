# ==============================================================================
# test_model_bins.py  The model-bin check on the circuits and on a known case
# ==============================================================================

import glob
import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "scripts", "check_model_bins.py")
CASE = os.path.join(ROOT, "tests", "cases", "model_bins_bad.spice")


def check(*args):
    return subprocess.run([sys.executable, SCRIPT, *args], capture_output=True, text=True,
                          timeout=900)


def test_every_circuit_geometry_is_clean():
    netlists = sorted(glob.glob(os.path.join(ROOT, "spice", "*.spice")))
    done = check(*netlists)
    assert done.returncode == 0, done.stdout + done.stderr
    assert " 0 fatal" in done.stdout


def test_known_bad_bins_are_named_at_ss_only():
    done = check("--temps", "27", CASE)
    assert done.returncode == 1
    lines = [line for line in done.stdout.splitlines() if "is fatal" in line]
    assert sorted(lines) == [
        "model bins: sky130_fd_pr__pfet_01v8 w=1 l=20 is fatal at ss, 27 C",
        "model bins: sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.5 is fatal at ss, 27 C",
    ]


def test_netlist_without_mosfet_and_missing_file_fail(tmp_path):
    empty = tmp_path / "empty.spice"
    empty.write_text("* no device\nr1 a b 1k\n")
    assert check(str(empty)).returncode == 2
    assert check(str(tmp_path / "missing.spice")).returncode == 2


def test_mosfet_line_without_size_fails(tmp_path):
    garbled = tmp_path / "garbled.spice"
    garbled.write_text("xm1 d g s b sky130_fd_pr__nfet_01v8 l=0.5 w=1\n")
    done = check(str(garbled))
    assert done.returncode == 2
    assert "garbled.spice:1" in done.stderr

# ==============================================================================
# test_makefile.py  Build plan of the main job on a fresh clone
# ==============================================================================

import os
import shutil
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def plan(folder, target):
    result = subprocess.run(["make", "-n", "--no-print-directory", target], cwd=folder,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                            timeout=60, env={**os.environ, "PDK_ROOT": "/nonexistent"})
    assert result.returncode == 0, result.stdout
    return result.stdout.splitlines()


@pytest.fixture
def fresh_clone(tmp_path):
    # A copy without build/, so the real build folder is never touched
    shutil.copy(os.path.join(ROOT, "Makefile"), tmp_path)
    shutil.copy(os.path.join(ROOT, "requirements.txt"), tmp_path)
    for folder in ("rtl", "scripts", "riesine_tools"):
        shutil.copytree(os.path.join(ROOT, folder), tmp_path / folder)
    return tmp_path


def test_top_plans_the_array_layout_before_the_run(fresh_clone):
    lines = plan(fresh_clone, "top")
    draw = [index for index, line in enumerate(lines)
            if "magic" in line and "scripts/draw_array.tcl" in line]
    logic = [index for index, line in enumerate(lines) if "scripts/verilog_to_spice.py" in line]
    run = [index for index, line in enumerate(lines) if line.startswith("signoff sim ")]
    assert len(draw) == 1 and len(logic) == 1 and len(run) == 1
    assert draw[0] < run[0] and logic[0] < run[0]


def test_top_skips_a_layout_that_is_up_to_date(fresh_clone):
    array = fresh_clone / "build" / "array"
    array.mkdir(parents=True)
    (array / "riesine_array.gds").write_text("")
    lines = plan(fresh_clone, "top")
    assert not any("scripts/draw_array.tcl" in line for line in lines)
    assert any(line.startswith("signoff sim ") for line in lines)

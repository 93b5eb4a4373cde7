# ==============================================================================
# test_flow_report.py  Known-answer tests of the flow script's report parsing
# ==============================================================================
# The flow itself is not run here.

import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("run_flow", ROOT / "scripts" / "run_flow.py")
run_flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run_flow)


def case(name):
    return (CASES / name).read_text()


# ------------------------------------------------------------------------------
# Slack
# ------------------------------------------------------------------------------

def test_known_slack_is_read_back_exactly():
    text = case("flow_sta_slow.txt")
    assert run_flow.parse_slack(text, "setup") == 156.6493
    assert run_flow.parse_slack(text, "hold") == 0.3730


def test_path_slack_lines_are_not_taken_for_the_figure():
    # The report's own 'slack (MET)' lines hold other numbers
    assert run_flow.parse_slack(case("flow_sta_fast.txt"), "setup") == 159.0279


def test_negative_slack_stays_negative():
    text = case("flow_sta_negative.txt")
    assert run_flow.parse_slack(text, "setup") == -1.25
    assert run_flow.parse_slack(text, "hold") == -0.042


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_of_two_corners_in_either_order(order):
    reports = {"slow": case("flow_sta_slow.txt"), "fast": case("flow_sta_fast.txt")}
    setup = {corner: run_flow.parse_slack(reports[corner], "setup") for corner in order}
    hold = {corner: run_flow.parse_slack(reports[corner], "hold") for corner in order}
    assert run_flow.worst_slack(setup) == 156.6493
    assert run_flow.worst_slack(hold) == 0.2083


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_keeps_a_negative_corner(order):
    values = {"slow": -0.042, "fast": 0.2083}
    assert run_flow.worst_slack({corner: values[corner] for corner in order}) == -0.042


def test_missing_corner_is_refused():
    with pytest.raises(run_flow.FlowError, match="fast"):
        run_flow.worst_slack({"slow": 1.0})
    with pytest.raises(run_flow.FlowError):
        run_flow.worst_slack({})


@pytest.mark.parametrize("name, kind, says", [
    ("flow_sta_missing.txt", "setup", "no setup_slack_ns"),
    ("flow_sta_missing.txt", "hold", "no hold_slack_ns"),
    ("flow_sta_garbled.txt", "setup", "not a number"),
    ("flow_sta_garbled.txt", "hold", "no hold_slack_ns"),
    ("flow_sta_untimed.txt", "setup", "no path was timed"),
])
def test_missing_or_garbled_slack_is_refused(name, kind, says):
    with pytest.raises(run_flow.FlowError, match=says):
        run_flow.parse_slack(case(name), kind)


def test_two_figures_of_one_kind_are_refused():
    text = case("flow_sta_slow.txt") + case("flow_sta_fast.txt")
    with pytest.raises(run_flow.FlowError, match="expected one"):
        run_flow.parse_slack(text, "setup")


# ------------------------------------------------------------------------------
# Route violations
# ------------------------------------------------------------------------------

def test_route_violations_are_the_last_count():
    assert run_flow.parse_route_violations(case("flow_route.txt")) == 0
    assert run_flow.parse_route_violations(case("flow_route_left.txt")) == 3


def test_missing_route_count_is_refused():
    with pytest.raises(run_flow.FlowError, match="Number of violations"):
        run_flow.parse_route_violations(case("flow_route_missing.txt"))
    with pytest.raises(run_flow.FlowError):
        run_flow.parse_route_violations("")


def test_drc_report_entries_are_counted():
    assert run_flow.count_drc_report(case("flow_route_drc.txt")) == 2
    assert run_flow.count_drc_report("") == 0


def test_route_figure_takes_the_larger_of_log_and_report(tmp_path):
    logs = tmp_path / "logs" / "sky130hd" / "riesine_logic" / "base"
    reports = tmp_path / "reports" / "sky130hd" / "riesine_logic" / "base"
    logs.mkdir(parents=True)
    (logs / "5_2_route.log").write_text(case("flow_route.txt"))
    with pytest.raises(run_flow.FlowError, match="DRC report is missing"):
        run_flow.route_violations(tmp_path)
    reports.mkdir(parents=True)
    (reports / "5_route_drc.rpt").write_text(case("flow_route_drc.txt"))
    assert run_flow.route_violations(tmp_path) == 2


# ------------------------------------------------------------------------------
# Output folder and failures
# ------------------------------------------------------------------------------

def test_output_folder(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert run_flow.output_folder(None) == ROOT / "build" / "flow"
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert run_flow.output_folder(None) == tmp_path.resolve()
    assert run_flow.output_folder(str(tmp_path / "own")) == (tmp_path / "own").resolve()


def test_missing_flow_fails_without_figures(tmp_path):
    env = {key: value for key, value in os.environ.items() if key != "FLOW_HOME"}
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "run_flow.py"), "--out", str(tmp_path)],
                            capture_output=True, text=True, env=env, cwd=ROOT, timeout=60)
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr.startswith("run_flow: error:")


# ------------------------------------------------------------------------------
# Simulated netlist
# ------------------------------------------------------------------------------

LOGIC = """.subckt riesine_logic clk rst
x1 clk n1 sky130_fd_sc_hd__inv_1
+ extra
x2 n1 rst sky130_fd_sc_hd__buf_1
.ends
"""


def test_simulated_netlist_must_equal_the_built_one(tmp_path, monkeypatch):
    built = tmp_path / "built.spice"
    built.write_text(LOGIC)
    same = tmp_path / "same.spice"
    same.write_text("* reordered\n" + LOGIC.replace("x1 clk n1 sky130_fd_sc_hd__inv_1\n+ extra\n", "")
                    .replace(".ends", "x1 clk n1 sky130_fd_sc_hd__inv_1 extra\n.ends"))
    other = tmp_path / "other.spice"
    other.write_text(LOGIC.replace("buf_1", "buf_2"))
    monkeypatch.setattr(run_flow, "BUILT_NETLIST", built)

    monkeypatch.setenv("SIGNOFF_NETLIST", str(same))
    run_flow.check_simulated_netlist()
    monkeypatch.setenv("SIGNOFF_NETLIST", str(other))
    with pytest.raises(run_flow.FlowError):
        run_flow.check_simulated_netlist()
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "none.spice"))
    with pytest.raises(run_flow.FlowError):
        run_flow.check_simulated_netlist()

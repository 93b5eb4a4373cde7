# ==============================================================================
# test_lag_table.py  Known-answer tests of the lag table
# ==============================================================================

import importlib.util
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("lag_table", ROOT / "scripts" / "lag_table.py")
lag_table = importlib.util.module_from_spec(spec)
spec.loader.exec_module(lag_table)


def run_folder(base, corner, text):
    log = base / corner / "spec" / "lag" / corner / "run.log"
    log.parent.mkdir(parents=True)
    log.write_text(text)
    return base / corner


def synthetic(lags_by_corner, code=0):
    """Runs whose code reads the given lags per fsel; every other point reads 100 deg."""
    runs = {}
    for corner, lags in lags_by_corner.items():
        readings = {}
        for fsel in lag_table.SETTINGS:
            for other in lag_table.CODES:
                lag = lags[fsel] if other == code else 100.0
                readings[fsel, other] = lag_table.Reading(0.1 * fsel, lag, 40.0)
        runs[corner] = readings
    return runs


# ------------------------------------------------------------------------------
# Reading a run
# ------------------------------------------------------------------------------

def test_half_step_is_added_to_the_printed_lag():
    readings = lag_table.parse_log((CASES / "lag_tt.log").read_text())
    assert lag_table.HALF_STEP_DEG == pytest.approx(2.8125)
    assert readings[3, 0].lag_deg == pytest.approx(22.0403 + 2.8125, abs=1e-6)
    assert readings[2, 2].lag_deg == pytest.approx(54.5489 + 2.8125, abs=1e-6)
    assert readings[3, 0].attenuation_db == pytest.approx(-0.0962344, abs=1e-9)
    assert readings[0, 0].attenuation_db == pytest.approx(73.0512, abs=1e-9)
    assert readings[3, 0].image_db == pytest.approx(32.7399, abs=1e-9)


def test_code_frequencies():
    assert lag_table.frequency(0) == 39062.5
    assert lag_table.frequency(2) == 9765.625
    assert lag_table.frequency(13) == pytest.approx(4.76837158, abs=1e-8)


def test_garbled_figure_fails():
    with pytest.raises(lag_table.LagTableError, match="lag_f3_d0_deg"):
        lag_table.parse_log((CASES / "lag_garbled.log").read_text())


def test_empty_figure_of_a_failed_meas_fails():
    text = re.sub(r"(?m)^lag_f1_d4_deg = .*$", "lag_f1_d4_deg = ", (CASES / "lag_tt.log").read_text())
    assert "lag_f1_d4_deg = \n" in text
    with pytest.raises(lag_table.LagTableError, match="lag_f1_d4_deg"):
        lag_table.parse_log(text)


def test_missing_figure_fails():
    lines = (CASES / "lag_tt.log").read_text().splitlines()
    text = "\n".join(line for line in lines if not line.startswith("image_f0_d13_db"))
    with pytest.raises(lag_table.LagTableError, match="image_f0_d13_db missing"):
        lag_table.parse_log(text)


def test_phase_not_starting_at_dc_fails():
    text = re.sub(r"(?m)^dc_phase_f3_deg = .*$", "dc_phase_f3_deg = 180", (CASES / "lag_tt.log").read_text())
    with pytest.raises(lag_table.LagTableError, match="fsel 3"):
        lag_table.parse_log(text)


def test_missing_corner_and_missing_run_fail(tmp_path):
    text = (CASES / "lag_tt.log").read_text()
    folders = [run_folder(tmp_path, corner, text) for corner in ("tt", "slow")]
    with pytest.raises(lag_table.LagTableError, match="fast"):
        lag_table.read_runs(folders)
    with pytest.raises(lag_table.LagTableError, match="found 0"):
        lag_table.read_runs(folders + [tmp_path / "fast"])
    assert lag_table.main([str(folder) for folder in folders] + [str(tmp_path / "fast")]) == 1


# ------------------------------------------------------------------------------
# Choice of setting
# ------------------------------------------------------------------------------

def test_lowest_cutoff_inside_the_window_wins():
    runs = synthetic({"tt": [60.0, 30.0, 12.0, 9.0], "slow": [70.0, 34.0, 11.0, 8.5],
                      "fast": [80.0, 20.0, 13.0, 9.5]})
    choice = lag_table.recommend(runs, 0)
    assert (choice.fsel, choice.inside) == (1, True)


def test_one_corner_outside_moves_the_choice_up():
    runs = synthetic({"tt": [60.0, 30.0, 12.0, 9.0], "slow": [70.0, 36.0, 11.0, 8.5],
                      "fast": [80.0, 20.0, 13.0, 9.5]})
    choice = lag_table.recommend(runs, 0)
    assert (choice.fsel, choice.inside) == (2, True)


@pytest.mark.parametrize("order", [("tt", "slow", "fast"), ("fast", "slow", "tt")])
def test_closest_setting_when_none_fits(order):
    # fsel 2 is 5 deg above at its worst corner, fsel 3 is 2 deg below
    lags = {"tt": [90.0, 60.0, 40.0, 7.0], "slow": [95.0, 65.0, 37.0, 6.0],
            "fast": [99.0, 70.0, 36.0, 7.5]}
    runs = synthetic({corner: lags[corner] for corner in order})
    choice = lag_table.recommend(runs, 0)
    assert (choice.fsel, choice.inside) == (3, False)
    row = lag_table.row(choice)
    assert "| 6.0 to 7.5 |" in row
    assert "lag below" in row


@pytest.mark.parametrize("swap", [False, True])
def test_closest_setting_above_the_window(swap):
    # fsel 2 is 2 deg above, fsel 3 is 4 deg below, read in both corner orders
    first, second = [90.0, 60.0, 36.0, 5.0], [95.0, 65.0, 37.0, 4.0]
    if swap:
        first, second = second, first
    runs = synthetic({"tt": first, "slow": second, "fast": first})
    choice = lag_table.recommend(runs, 0)
    assert (choice.fsel, choice.inside) == (2, False)
    row = lag_table.row(choice)
    assert "| 36.0 to 37.0 |" in row
    assert "lag above" in row


def test_table_of_three_runs(tmp_path):
    text = (CASES / "lag_tt.log").read_text()
    folders = [run_folder(tmp_path, corner, text) for corner in lag_table.CORNERS]
    output = tmp_path / "table.md"
    assert lag_table.main([str(folder) for folder in folders] + ["--output", str(output)]) == 0
    lines = output.read_text().splitlines()
    assert len(lines) == 2 + 14
    assert lines[2].startswith("| 0 | 39.06 kHz | 3 | 200 kHz | -0.10 |")
    assert "| 24.9 | 24.9 to 24.9 |" in lines[2]
    assert lines[5].startswith("| 3 | 4.883 kHz | 2 | 20 kHz |")

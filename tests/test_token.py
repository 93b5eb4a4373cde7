# ==============================================================================
# test_token.py  Known-answer tests of the clock-by-clock RTL comparison
# ==============================================================================

import numpy as np
import pytest

from riesine_tools import logic_alone_post, token
from riesine_tools.measure import MeasureError

VDD = 1.8
PERIOD = 200e-9
FIRST_EDGE = 50e-9
RELEASE_EDGE = 3
CLOCKS = 140
STEP = 1e-9
NAMES = token.TOKEN_LINES + token.COUNT_LINES


@pytest.fixture(scope="module")
def expected(tmp_path_factory):
    return token.reference(str(tmp_path_factory.mktemp("reference")), CLOCKS)


def reset_state():
    state = {name: 0 for name in NAMES}
    state["sel16"] = 1
    state["slope"] = 1
    for bit in range(6):
        state[f"count_{bit}"] = 1
    return state


def waveforms(rows, clocks=CLOCKS):
    """Clock, reset and lines that take row j 2.5 ns after the j-th edge after release.

    Time points sit only where the clock and the lines move and where they are
    sampled, in whole nanoseconds from the start of each clock period.
    """
    offsets = np.array([0, 1, 2, 3, 4, 20, 60, 99, 100, 101, 102, 150, 199])
    periods = np.arange(RELEASE_EDGE + clocks + 1)
    nanoseconds = np.concatenate(([0], (FIRST_EDGE * 1e9 + PERIOD * 1e9 * periods[:, None] + offsets).ravel()))
    time = nanoseconds * 1e-9
    period = np.concatenate(([-1], np.repeat(periods, offsets.size)))
    offset = np.concatenate(([0], np.tile(offsets, periods.size)))

    clock = np.where((period >= 0) & (offset >= 1) & (offset <= 99), VDD, 0.0)
    switched = offset >= 3
    reset = np.where((period < RELEASE_EDGE) | ((period == RELEASE_EDGE) & ~switched), VDD, 0.0)

    # row in force at each time point, 0 being the reset state
    index = np.clip(period - RELEASE_EDGE - 1 + switched, 0, clocks)
    start = reset_state()
    lines = {}
    for name in NAMES:
        levels = np.concatenate(([start[name]], rows[name][:clocks])).astype(float) * VDD
        lines[name] = levels[index]
    return time, clock, reset, lines


def copy_rows(expected):
    return {name: expected[name].copy() for name in NAMES}


def errors(time, clock, reset, lines, expected, rail=None):
    edges, bits = token.sample(time, clock, reset, lines, VDD, rail=rail)
    return token.token_errors(bits, expected), token.count_errors(bits, expected), edges, bits


# ------------------------------------------------------------------------------
# RTL reference
# ------------------------------------------------------------------------------

def position(expected, clock):
    return [k for k in range(token.TAPS) if expected[f"sel{k}"][clock - 1]]


def test_reference_waits_64_clocks_on_tap_16(expected):
    for clock in range(1, 64):
        assert position(expected, clock) == [16]
        assert expected["slope"][clock - 1] == 1
    assert position(expected, 64) == [17]


def test_reference_steps_every_two_clocks_at_div_0(expected):
    for clock in range(64, 94, 2):
        tap = 17 + (clock - 64) // 2
        assert position(expected, clock) == [tap]
        assert position(expected, clock + 1) == [tap]


def test_reference_slope_falls_on_arrival_at_tap_32(expected):
    assert position(expected, 93) == [31]
    assert expected["slope"][92] == 1
    assert position(expected, 94) == [32]
    assert expected["slope"][93] == 0
    assert position(expected, 96) == [31]


def test_reference_count_reloads_at_zero(expected):
    def count(clock):
        return sum(int(expected[f"count_{bit}"][clock - 1]) << bit for bit in range(token.WIDTH))
    assert [count(clock) for clock in (1, 2, 63, 64, 65)] == [62, 61, 0, 1, 0]


def test_reference_refuses_failing_icarus_run(tmp_path):
    broken = tmp_path / "broken.sv"
    broken.write_text("module riesine_logic (input logic clk;\nendmodule\n")
    with pytest.raises(MeasureError):
        token.reference(str(tmp_path), 10, rtl=str(broken))


def test_reference_refuses_short_output(tmp_path):
    stopped = tmp_path / "stopped.sv"
    stopped.write_text(open(token.RTL).read() + "\nmodule stop; initial #1500 $finish; endmodule\n")
    with pytest.raises(MeasureError):
        token.reference(str(tmp_path), 10, rtl=str(stopped))


# ------------------------------------------------------------------------------
# Sampling and comparison
# ------------------------------------------------------------------------------

def test_clean_sequence_has_no_error(expected):
    token_count, count_count, edges, _ = errors(*waveforms(expected), expected)
    assert (token_count, count_count) == (0, 0)
    assert edges.size == CLOCKS
    assert edges[0] == pytest.approx(FIRST_EDGE + (RELEASE_EDGE + 1) * PERIOD + 0.5e-9, abs=1e-12)


def test_release_just_before_its_edge_counts_from_the_next_edge(expected):
    time, clock, reset, lines = waveforms(expected)
    release_edge = FIRST_EDGE + RELEASE_EDGE * PERIOD
    # reset crosses half of vdd 0.1 ns before the clock does, as on a 10 ns grid
    early = (time > release_edge - 1e-9) & (time < release_edge + 3.5e-9)
    reset = np.where(early, 0.0, reset)
    time = time.copy()
    token_count, count_count, edges, _ = errors(time, clock, reset, lines, expected)
    assert (token_count, count_count) == (0, 0)
    assert edges[0] == pytest.approx(FIRST_EDGE + (RELEASE_EDGE + 1) * PERIOD + 0.5e-9, abs=1e-12)


def test_second_token_is_one_error(expected):
    rows = copy_rows(expected)
    rows["sel5"][39] = 1
    token_count, count_count, edges, bits = errors(*waveforms(rows), expected)
    assert (token_count, count_count) == (1, 0)
    listed = token.listing(edges, bits, expected, token.TOKEN_LINES)
    assert len(listed) == 1 and listed[0].startswith("clock 40 ") and "sel5 1 (RTL 0)" in listed[0]


def test_shifted_sequence_is_many_errors(expected):
    rows = {name: np.concatenate(([reset_state()[name]], expected[name][:-1])) for name in NAMES}
    token_count, count_count, _, _ = errors(*waveforms(rows), expected)
    # every step is a clock late, and the count differs at every clock
    assert token_count >= (CLOCKS - 64) // 2
    assert count_count == CLOCKS


def test_flipped_slope_is_one_error(expected):
    rows = copy_rows(expected)
    rows["slope"][100] ^= 1
    assert errors(*waveforms(rows), expected)[:2] == (1, 0)


def test_count_bit_is_its_own_error(expected):
    rows = copy_rows(expected)
    rows["count_12"][70] = 1
    assert errors(*waveforms(rows), expected)[:2] == (0, 1)


def test_falling_edge_sampling_is_caught(expected):
    time, clock, reset, lines = waveforms(expected)
    token_count, _, _, _ = errors(time, VDD - clock, reset, lines, expected)
    assert token_count >= (CLOCKS - 64) // 2


def test_undecided_level_is_an_error_not_a_crash(expected):
    time, clock, reset, lines = waveforms(expected)
    edges, _ = token.sample(time, clock, reset, lines, VDD)
    at = np.searchsorted(time, edges[10] + token.SAMPLE_DELAY)
    lines["sel16"] = lines["sel16"].copy()
    lines["sel16"][at - 1:at + 1] = 0.5 * VDD
    token_count, _, _, bits = errors(time, clock, reset, lines, expected)
    assert token_count == 1
    assert bits["sel16"][10] == token.UNDECIDED


def test_levels_follow_the_rail(expected):
    time, clock, reset, lines = waveforms(expected)
    low_rail = np.full_like(time, 1.0)
    # a 0.9 V line is a 1 on a 1.0 V rail and undecided on 1.8 V
    assert errors(time, clock, reset, lines, expected, rail=low_rail)[:2] == (0, 0)
    halved = {name: wave / 2 for name, wave in lines.items()}
    assert errors(time, clock, reset, halved, expected)[0] == CLOCKS
    assert errors(time, clock, reset, halved, expected, rail=low_rail)[:2] == (0, 0)


def test_compare_runs_the_reference_itself(expected, tmp_path):
    rows = copy_rows(expected)
    rows["sel16"][20] = 0
    time, clock, reset, lines = waveforms(rows, clocks=40)
    count, edges, listed = token.compare(time, clock, reset, lines, VDD, str(tmp_path))
    assert (count, edges.size) == (1, 40)
    assert listed == [f"clock 21 at {edges[20] * 1e6:.4f} us: sel16 0 (RTL 1)"]


def test_reset_never_released_is_refused(expected):
    time, clock, reset, lines = waveforms(expected)
    with pytest.raises(MeasureError):
        token.sample(time, clock, np.full_like(time, VDD), lines, VDD)


def test_reference_shorter_than_run_is_refused(expected):
    time, clock, reset, lines = waveforms(expected)
    edges, bits = token.sample(time, clock, reset, lines, VDD)
    short = {name: wave[:50] for name, wave in expected.items()}
    with pytest.raises(MeasureError):
        token.token_errors(bits, short)


# ------------------------------------------------------------------------------
# Rail dip
# ------------------------------------------------------------------------------

def dipped_rail(first, second):
    time = np.arange(0, 1e-6, 0.1e-9)
    rail = np.full_like(time, 1.8)
    for edge, depth in ((200e-9, first), (600e-9, second)):
        inside = (time > edge) & (time < edge + 10e-9)
        rail[inside] -= depth * np.sin(np.pi * (time[inside] - edge) / 10e-9)
    return time, rail


def test_rail_dip_is_the_largest_in_both_orders():
    assert token.rail_dip(*dipped_rail(0.1, 0.2), [200e-9, 600e-9]) == pytest.approx(0.2, rel=1e-3)
    assert token.rail_dip(*dipped_rail(0.2, 0.1), [200e-9, 600e-9]) == pytest.approx(0.2, rel=1e-3)


def test_rail_dip_ignores_a_dip_outside_the_window():
    time, rail = dipped_rail(0.1, 0.2)
    assert token.rail_dip(time, rail, [200e-9, 570e-9]) == pytest.approx(0.1, rel=1e-3)


# ------------------------------------------------------------------------------
# Post script on files
# ------------------------------------------------------------------------------

def write_run(folder, rows, log=True):
    time, clock, reset, lines = waveforms(rows)
    columns = {"time": time, "v(vdd)": np.full_like(time, VDD), "v(clk)": clock,
               "v(hold)": reset, "v(vddl)": np.full_like(time, VDD)}
    columns |= {logic_alone_post.LINES[name]: wave for name, wave in lines.items()}
    data = np.column_stack(list(columns.values()))
    np.savetxt(folder / logic_alone_post.WAVES, data, fmt="%.9e", header=" ".join(columns), comments="")
    if log:
        (folder / logic_alone_post.LOG).write_text(
            "Total analysis time (seconds) = 12.5\n\nAccepted timepoints = 4321\n")


def printed(capsys):
    return dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)


def test_post_script_figures(expected, tmp_path, capsys):
    rows = copy_rows(expected)
    rows["sel3"][80] = 1
    write_run(tmp_path, rows)
    assert logic_alone_post.main(["logic_alone_post", str(tmp_path)]) == 0
    figures = printed(capsys)
    assert int(figures["token_errors"]) == 1
    assert int(figures["count_errors"]) == 0
    assert int(figures["clocks"]) == CLOCKS
    assert float(figures["rail_dip_mv"]) == pytest.approx(0, abs=1e-9)
    assert float(figures["cpu_s"]) == 12.5
    assert int(figures["time_points"]) == 4321
    assert not [path for path in tmp_path.iterdir() if path.name.startswith("reference_")]


def test_post_script_fails_without_rusage(expected, tmp_path):
    write_run(tmp_path, expected, log=False)
    assert logic_alone_post.main(["logic_alone_post", str(tmp_path)]) == 1


def test_post_script_fails_on_missing_file(tmp_path):
    assert logic_alone_post.main(["logic_alone_post", str(tmp_path)]) == 1


def test_garbled_waveform_file_is_refused(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("time v(clk)\n0 1.8\n1e-9 x\n")
    with pytest.raises(MeasureError):
        token.read_waveforms(path, ("time", "v(clk)"))
    path.write_text("time v(clk)\n0 1.8 7\n")
    with pytest.raises(MeasureError):
        token.read_waveforms(path, ("time", "v(clk)"))


def test_missing_column_is_refused(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("time v(clk)\n0 1.8\n1e-9 0\n")
    with pytest.raises(MeasureError):
        token.read_waveforms(path, ("time", "v(hold)"))
    with pytest.raises(MeasureError):
        token.read_waveforms(tmp_path / "absent.txt", ("time",))


def test_reference_in_a_relative_folder(tmp_path, monkeypatch, expected):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "relative").mkdir()
    rows = token.reference("relative", 70)
    assert all((rows[name] == expected[name][:70]).all() for name in NAMES)

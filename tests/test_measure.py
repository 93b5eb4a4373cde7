# ==============================================================================
# test_measure.py  Known-answer tests of the top bench measurements
# ==============================================================================

import math

import numpy as np
import pytest

from riesine_tools import measure, token, top_post

VDD = 1.8
FREQ = 39062.5
PERIOD = 1 / FREQ


def staircase_free_sine(lag_deg, amplitude=0.1, start=0.0, stop=8 * PERIOD, step=10e-9):
    """Sine of known lag behind a square cosine that is high while it rises."""
    time = np.arange(start, stop, step)
    phase = 2 * math.pi * FREQ * time
    lag = math.radians(lag_deg)
    sine = 0.9 + amplitude * np.sin(phase - lag)
    cosine = np.where(np.cos(phase) > 0, VDD, 0.0)
    return time, sine, cosine


def noisy_sine(freq, stop, drift=0.0, noise=0.5e-3, seed=7):
    """Sine with a third harmonic 40 dB down, white noise and a linear drift."""
    time = np.arange(0, stop, 10e-9)
    phase = 2 * math.pi * freq * time + 0.3
    noise_samples = np.random.default_rng(seed).normal(0, noise, time.size)
    sine = 0.9 + 0.1 * np.sin(phase) + 1e-3 * np.sin(3 * phase) + drift * time + noise_samples
    return time, sine


def test_fitted_frequency_of_noisy_sine():
    # 1.14 periods, as the top bench's settled span at the typical corner
    time, sine = noisy_sine(FREQ, 1.14 * PERIOD)
    assert measure.fitted_frequency(time, sine, 0, time[-1], 0.97 * FREQ) \
        == pytest.approx(FREQ, abs=10)


def test_fitted_frequency_is_not_pulled_by_a_harmonic():
    # without noise the third harmonic leaves the fitted fundamental exact
    time, sine = noisy_sine(FREQ, 1.14 * PERIOD, noise=0)
    assert measure.fitted_frequency(time, sine, 0, time[-1], 1.03 * FREQ) \
        == pytest.approx(FREQ, abs=0.1)


def test_fitted_frequency_reads_a_doubled_frequency():
    time, sine = noisy_sine(2 * FREQ, 2.3 * PERIOD)
    assert measure.fitted_frequency(time, sine, 0, time[-1], 1.9 * FREQ) \
        == pytest.approx(2 * FREQ, abs=10)


def test_fitted_frequency_beats_two_crossings_on_slow_noise():
    # 0.5 mV of noise that wanders over a microsecond, as the simulator's
    # period-to-period differences of the sine, over 1.6 periods and 20 seeds
    errors = {"crossings": [], "fit": []}
    for seed in range(20):
        time = np.arange(0, 1.6 * PERIOD, 10e-9)
        knots = np.arange(0, time[-1] + 2e-6, 1e-6)
        wander = np.interp(time, knots, np.random.default_rng(seed).normal(0, 0.5e-3, knots.size))
        sine = 0.9 + 0.1 * np.sin(2 * math.pi * FREQ * time + 0.3) + wander
        edges, _ = measure.last_periods(time, sine, 0, time[-1], 1, direction=-1)
        crossing = measure.frequency(edges)
        errors["crossings"].append(crossing - FREQ)
        errors["fit"].append(measure.fitted_frequency(time, sine, edges[0], time[-1], crossing)
                             - FREQ)
    spread = {name: math.sqrt(np.mean(np.square(values))) for name, values in errors.items()}
    assert spread["fit"] < 0.75 * spread["crossings"]
    assert spread["fit"] < 25


def test_fitted_frequency_refuses_short_flat_and_garbled_spans():
    time, sine = noisy_sine(FREQ, 2 * PERIOD)
    with pytest.raises(measure.MeasureError):
        measure.fitted_frequency(time, sine, 0, 0.8 * PERIOD, FREQ)
    with pytest.raises(measure.MeasureError):
        measure.fitted_frequency(time, np.full_like(time, 0.9), 0, time[-1], FREQ)
    garbled = sine.copy()
    garbled[100] = float("nan")
    with pytest.raises(measure.MeasureError):
        measure.fitted_frequency(time, garbled, 0, time[-1], FREQ)
    with pytest.raises(measure.MeasureError):
        measure.fitted_frequency(time, sine, 0, time[-1], 0.0)


def test_fitted_frequency_refuses_a_guess_far_off():
    # from half the frequency the sine fits as the second harmonic, and from
    # 0.7 of it the fit leaves 20 % of its guess
    time, sine = noisy_sine(FREQ, 2.5 * PERIOD)
    for guess in (FREQ / 2, 0.7 * FREQ):
        with pytest.raises(measure.MeasureError):
            measure.fitted_frequency(time, sine, 0, time[-1], guess)


# ------------------------------------------------------------------------------
# Crossings and frequency
# ------------------------------------------------------------------------------

def test_crossings_direction_and_interpolation():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    signal = np.array([0.0, 1.0, 0.0, 1.0, 0.0])
    assert measure.crossings(time, signal, 0.25, 1) == pytest.approx([0.25, 2.25])
    assert measure.crossings(time, signal, 0.25, -1) == pytest.approx([1.75, 3.75])


def test_frequency_of_known_sine():
    time, sine, _ = staircase_free_sine(20)
    edges, _ = measure.last_periods(time, sine, 0, time[-1], 3)
    assert measure.frequency(edges) == pytest.approx(FREQ, rel=1e-4)


def test_last_periods_in_both_directions():
    time, sine, _ = staircase_free_sine(0, stop=2.2 * PERIOD)
    rising, _ = measure.last_periods(time, sine, 0, time[-1], 1)
    falling, _ = measure.last_periods(time, sine, 0, time[-1], 1, direction=-1)
    # the midline is the window's mean, so the crossings move by the same amount
    assert rising[1] - rising[0] == pytest.approx(PERIOD, abs=20e-9)
    assert falling[1] - falling[0] == pytest.approx(PERIOD, abs=20e-9)
    assert rising[0] == pytest.approx(PERIOD, abs=0.05 * PERIOD)
    assert falling[0] == pytest.approx(0.5 * PERIOD, abs=0.05 * PERIOD)


def test_frequency_needs_two_crossings():
    with pytest.raises(measure.MeasureError):
        measure.frequency([1e-6])


# ------------------------------------------------------------------------------
# Amplitude
# ------------------------------------------------------------------------------

def test_peak_to_peak_is_twice_the_amplitude():
    time, sine, _ = staircase_free_sine(20, amplitude=0.1)
    edges, _ = measure.last_periods(time, sine, 0, time[-1], 3)
    assert measure.peak_to_peak(time, sine, edges) == pytest.approx(0.2, rel=1e-3)


# ------------------------------------------------------------------------------
# Midline
# ------------------------------------------------------------------------------

def test_mean_over_whole_periods_skips_the_wait():
    # 20 us held at 0.95 V, then a sine centred at 0.915 V on an uneven time base
    time = np.unique(np.concatenate((np.arange(0, 20e-6, 50e-9),
                                     np.arange(20e-6, 20e-6 + 3 * PERIOD, 7e-9))))
    sine = np.where(time < 20e-6, 0.95,
                    0.915 + 0.1 * np.sin(2 * math.pi * FREQ * (time - 20e-6) + 0.4))
    edges, _ = measure.last_periods(time, sine, 20e-6, time[-1], 2, direction=-1)
    assert measure.mean_over(time, sine, edges[0], edges[-1]) == pytest.approx(0.915, abs=0.1e-3)
    assert measure.mean_over(time, sine, 0, time[-1]) > 0.92


def test_mean_over_a_ramp_and_its_reverse():
    time = np.linspace(0, 1e-6, 101)
    ramp = 0.8 + 0.2 * time / 1e-6
    assert measure.mean_over(time, ramp, 0.25e-6, 0.75e-6) == pytest.approx(0.9, abs=1e-9)
    assert measure.mean_over(time, ramp[::-1], 0, 0.5e-6) == pytest.approx(0.95, abs=1e-9)
    assert measure.mean_over(time, ramp, 0, 0.5e-6) == pytest.approx(0.85, abs=1e-9)


def test_mean_over_refuses_bad_spans_and_garbled_signals():
    time = np.linspace(0, 1e-6, 101)
    ramp = 0.8 + 0.2 * time / 1e-6
    for begin, end in ((0.5e-6, 0.5e-6), (0.6e-6, 0.4e-6), (-1e-9, 0.5e-6), (0.5e-6, 2e-6),
                       (0.5e-6, 0.52e-6)):
        with pytest.raises(measure.MeasureError):
            measure.mean_over(time, ramp, begin, end)
    garbled = ramp.copy()
    garbled[40] = float("nan")
    with pytest.raises(measure.MeasureError):
        measure.mean_over(time, garbled, 0, 1e-6)


# ------------------------------------------------------------------------------
# Lag
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("lag", [8.0, 21.0, 35.0])
def test_lag_of_known_sine(lag):
    time, sine, cosine = staircase_free_sine(lag)
    edges, _ = measure.last_periods(time, sine, 0, time[-1], 3)
    assert measure.lag_degrees(time, sine, cosine, VDD, edges) == pytest.approx(lag, abs=0.2)


def test_lead_is_not_read_as_small_lag():
    time, sine, cosine = staircase_free_sine(-10)
    edges, _ = measure.last_periods(time, sine, 0, time[-1], 3)
    assert measure.lag_degrees(time, sine, cosine, VDD, edges) == pytest.approx(350, abs=0.2)


def test_inverted_cosine_moves_lag_by_half_a_period():
    time, sine, cosine = staircase_free_sine(20)
    edges, _ = measure.last_periods(time, sine, 0, time[-1], 3)
    swapped = VDD - cosine
    assert measure.lag_degrees(time, sine, swapped, VDD, edges) == pytest.approx(200, abs=0.2)


def test_lag_needs_a_cosine_edge():
    time, sine, _ = staircase_free_sine(20)
    edges, _ = measure.last_periods(time, sine, 0, time[-1], 3)
    with pytest.raises(measure.MeasureError):
        measure.lag_degrees(time, sine, np.zeros_like(time), VDD, edges)


# ------------------------------------------------------------------------------
# Wake-up
# ------------------------------------------------------------------------------

def growing_sine(release, rise):
    """Sine that starts at release and reaches full amplitude with time constant rise."""
    time = np.arange(0, release + 8 * PERIOD, 10e-9)
    after = np.clip(time - release, 0, None)
    envelope = np.where(time > release, 1 - np.exp(-after / rise), 0)
    sine = 0.9 + 0.1 * envelope * np.sin(2 * math.pi * FREQ * after)
    return time, sine


def test_wake_up_of_known_envelope():
    release = 20e-6
    rise = 5e-6
    time, sine = growing_sine(release, rise)
    # 2 % of amplitude is reached 3.9 time constants after release (19.6 us),
    # so the first period judged whole ends at the second crossing after it
    wake = measure.wake_up(time, sine, release, time[-1], 0.2, 0.9, PERIOD)
    assert wake == pytest.approx(2 * PERIOD, rel=0.02)


def test_wake_up_slower_envelope_takes_longer():
    release = 20e-6
    fast = measure.wake_up(*growing_sine(release, 2e-6), release, release + 8 * PERIOD, 0.2, 0.9, PERIOD)
    slow = measure.wake_up(*growing_sine(release, 12e-6), release, release + 8 * PERIOD, 0.2, 0.9, PERIOD)
    # with 12 us the second period still averages 95 % of full swing, the third 99.5 %
    assert fast < slow
    assert slow == pytest.approx(3 * PERIOD, rel=0.02)


def test_wake_up_fails_when_never_settled():
    time, sine = growing_sine(20e-6, 5e-6)
    with pytest.raises(measure.MeasureError):
        measure.wake_up(time, sine, 20e-6, time[-1], 0.4, 0.9, PERIOD)


# ------------------------------------------------------------------------------
# Worst pick
# ------------------------------------------------------------------------------

def test_largest_in_both_orders():
    assert measure.largest([1.5, 3.0]) == 3.0
    assert measure.largest([3.0, 1.5]) == 3.0


def test_largest_rejects_empty_and_nan():
    with pytest.raises(measure.MeasureError):
        measure.largest([])
    with pytest.raises(measure.MeasureError):
        measure.largest([1.0, float("nan")])


# ------------------------------------------------------------------------------
# Post script on files
# ------------------------------------------------------------------------------

RELEASE = 2e-6
REENTRY = 96e-6
HOLD_EDGE = 13          # third clock edge after pd falls


def ring_rows(folder, clocks):
    """The RTL's select lines and slope for the clocks after release."""
    return token.reference(str(folder), clocks)


def write_run(folder, rows, lag=20.0, supply="2.5\n", walk_start=0.0, stop=128e-6, midline=0.9):
    time = np.arange(0, stop, 10e-9)
    after = np.clip(time - RELEASE - walk_start, 0, None)
    phase = 2 * math.pi * FREQ * after
    active = (time > RELEASE) & (time < REENTRY)
    sine = np.where(active, midline + 0.1 * np.sin(phase - math.radians(lag)), 0.9)
    cosine = np.where(active & (np.cos(phase) > 0), VDD, 0.0)
    pd = np.where(active, 0.0, VDD)

    # clock edges at 50 ns + k 200 ns, lines move 3 ns after an edge
    cycle = np.floor((time - 50e-9) / 200e-9)
    clock = np.where((time - 50e-9) % 200e-9 < 100e-9, VDD, 0.0)
    clock[time < 50e-9] = 0.0
    moved = (time - 50e-9) % 200e-9 >= 3e-9
    row = (cycle - HOLD_EDGE - 1 + moved).astype(int)
    hold = np.where((row < 0) | (time >= REENTRY), VDD, 0.0)
    clocks = len(rows["slope"])
    columns = {"time": time, "v(vdd)": np.full_like(time, VDD), "v(pd)": pd, "v(clk)": clock,
               "v(sine)": sine, "v(cosine)": cosine, "v(xdut.vddl)": np.full_like(time, VDD),
               "v(xdut.hold)": hold}
    for name in token.TOKEN_LINES:
        start = 1 if name in ("sel16", "slope") else 0
        levels = np.concatenate(([start], rows[name][:clocks]))
        columns[f"v(xdut.{name})"] = VDD * levels[np.clip(row, 0, clocks)]
    with open(folder / "top_wave.txt", "w") as handle:
        handle.write(" ".join(columns) + "\n")
        for values in zip(*columns.values()):
            handle.write(" ".join(f"{value:.9e}" for value in values) + "\n")
    if supply is not None:
        (folder / "top_supply.txt").write_text(supply)


@pytest.fixture(scope="module")
def rows(tmp_path_factory):
    return ring_rows(tmp_path_factory.mktemp("reference"), 500)


def printed_figures(text):
    return dict(line.split(" = ") for line in text.splitlines() if " = " in line)


def test_post_script_figures(tmp_path, capsys, rows):
    write_run(tmp_path, rows, lag=20.0)
    assert top_post.main(["top_post", str(tmp_path)]) == 0
    printed = printed_figures(capsys.readouterr().out)
    assert int(printed["token_errors"]) == 0
    assert int(printed["clocks"]) == 466
    assert float(printed["freq_khz"]) == pytest.approx(39.0625, rel=1e-4)
    assert float(printed["vpp_mv"]) == pytest.approx(200, rel=2e-3)
    assert float(printed["lag_deg"]) == pytest.approx(20, abs=0.3)
    assert float(printed["ipd_ua"]) == pytest.approx(2.5)
    assert float(printed["wake_us"]) < 2 * PERIOD * 1e6 + 1


def test_post_script_takes_largest_current(tmp_path, capsys, rows):
    write_run(tmp_path, rows, supply="4.0 0.5\n")
    assert top_post.main(["top_post", str(tmp_path)]) == 0
    assert "ipd_ua = 4\n" in capsys.readouterr().out
    write_run(tmp_path, rows, supply="0.5 4.0\n")
    assert top_post.main(["top_post", str(tmp_path)]) == 0
    assert "ipd_ua = 4\n" in capsys.readouterr().out


def test_wake_up_without_crossing_at_walk_start():
    # the sine starts at its peak, so no crossing marks the start of the walk
    release = 20e-6
    time = np.arange(0, release + 6 * PERIOD, 10e-9)
    after = np.clip(time - release, 0, None)
    sine = np.where(time > release, 0.9 + 0.1 * np.cos(2 * math.pi * FREQ * after), 0.9)
    wake = measure.wake_up(time, sine, release, time[-1], 0.2, 0.9, PERIOD)
    assert wake == pytest.approx(1.75 * PERIOD, rel=0.02)


def test_post_script_fails_on_missing_file(tmp_path):
    assert top_post.main(["top_post", str(tmp_path)]) == 1


def test_post_script_stops_after_first_walk_and_a_half(tmp_path, capsys, rows):
    # token waits 64 clocks on the middle tap, then walks; the bench stops
    # 55 us after release, before the third upward crossing
    write_run(tmp_path, rows, lag=0.0, walk_start=13.4e-6, stop=RELEASE + 55e-6)
    assert top_post.main(["top_post", str(tmp_path)]) == 0
    printed = printed_figures(capsys.readouterr().out)
    assert float(printed["freq_khz"]) == pytest.approx(39.0625, rel=1e-4)
    assert float(printed["vpp_mv"]) == pytest.approx(200, rel=2e-3)
    # first period ends 39.0 us after release, read at the window's mean level
    assert 39.0 < float(printed["wake_us"]) < 40.0


def test_post_script_without_power_down_reading(tmp_path, capsys, rows):
    write_run(tmp_path, rows, supply=None)
    assert top_post.main(["top_post", str(tmp_path)]) == 0
    assert "ipd_ua" not in capsys.readouterr().out


def test_post_script_counts_token_errors(tmp_path, capsys, rows):
    # differing clocks are a figure for the token_errors row, not a failed run
    wrong = {name: values.copy() for name, values in rows.items()}
    wrong["sel3"][200] = 1
    wrong["slope"][300] = 1 - wrong["slope"][300]
    write_run(tmp_path, wrong)
    assert top_post.main(["top_post", str(tmp_path)]) == 0
    output = capsys.readouterr().out
    printed = printed_figures(output)
    assert int(printed["token_errors"]) == 2
    assert "token: clock 201 " in output
    assert "token: clock 301 " in output
    for name in ("clocks", "freq_khz", "crossing_freq_khz", "vpp_mv", "lag_deg", "wake_us",
                 "midline_v", "ipd_ua"):
        assert name in printed
    assert float(printed["vpp_mv"]) == pytest.approx(200, rel=2e-3)


def test_post_script_prints_token_errors_when_the_sine_is_flat(tmp_path, capsys, rows):
    wrong = {name: values.copy() for name, values in rows.items()}
    wrong["sel3"][200] = 1
    write_run(tmp_path, wrong)
    text = (tmp_path / "top_wave.txt").read_text().splitlines()
    column = text[0].split().index("v(sine)")
    flat = [text[0]]
    for line in text[1:]:
        fields = line.split()
        fields[column] = "9.0e-01"
        flat.append(" ".join(fields))
    (tmp_path / "top_wave.txt").write_text("\n".join(flat) + "\n")
    assert top_post.main(["top_post", str(tmp_path)]) == 1
    printed = printed_figures(capsys.readouterr().out)
    assert int(printed["token_errors"]) == 1
    assert "vpp_mv" not in printed


def test_post_script_midline_over_the_settled_period(tmp_path, capsys, rows):
    # a 13.4 us wait 50 mV below the midline and 1.6 periods of sine leave the
    # mean from release to the end of the run 1.4 mV high
    write_run(tmp_path, rows, lag=30.0, walk_start=13.4e-6, stop=RELEASE + 55e-6, midline=0.912)
    assert top_post.main(["top_post", str(tmp_path)]) == 0
    printed = printed_figures(capsys.readouterr().out)
    assert float(printed["midline_v"]) == pytest.approx(0.912, abs=0.3e-3)
    write_run(tmp_path, rows, lag=30.0, walk_start=13.4e-6, stop=RELEASE + 55e-6, midline=0.888)
    assert top_post.main(["top_post", str(tmp_path)]) == 0
    printed = printed_figures(capsys.readouterr().out)
    assert float(printed["midline_v"]) == pytest.approx(0.888, abs=0.3e-3)


def test_post_script_fails_without_select_line(tmp_path, rows):
    write_run(tmp_path, rows)
    text = (tmp_path / "top_wave.txt").read_text().replace("v(xdut.sel7)", "v(xdut.spare)")
    (tmp_path / "top_wave.txt").write_text(text)
    assert top_post.main(["top_post", str(tmp_path)]) == 1


def test_post_script_fails_on_garbled_file(tmp_path, rows):
    write_run(tmp_path, rows)
    (tmp_path / "top_wave.txt").write_text("time v(vdd)\n0 1.8 7\n")
    assert top_post.main(["top_post", str(tmp_path)]) == 1


def test_post_script_fails_on_garbled_supply(tmp_path, rows):
    write_run(tmp_path, rows, supply="many\n")
    assert top_post.main(["top_post", str(tmp_path)]) == 1

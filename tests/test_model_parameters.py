# ==============================================================================
# test_model_parameters.py  Fits and readers of the model's parameters
# ==============================================================================

import math
import os

import numpy as np
import pytest

from riesine_tools import model_bench, model_parameters as mp

CASES = os.path.join(os.path.dirname(__file__), "cases")


def lowpass(frequency, f0, q, gain=1.0):
    s = 2j * math.pi * np.asarray(frequency)
    w0 = 2 * math.pi * f0
    return gain * w0 ** 2 / (s ** 2 + s * w0 / q + w0 ** 2)


FREQUENCY = np.logspace(3, 7, 81)


# ------------------------------------------------------------------------------
# Biquad, buffer pole and dac capacitance
# ------------------------------------------------------------------------------

def test_biquad_fit_reads_gain_w0_and_q():
    gain, floor, w0, q = mp.biquad_fit(FREQUENCY, lowpass(FREQUENCY, 150e3, 0.93, 0.99))
    assert gain == pytest.approx(0.99, rel=1e-4)
    assert floor < 0.01
    assert w0 / (2 * math.pi) == pytest.approx(150e3, rel=1e-2)
    assert q == pytest.approx(0.93, rel=1e-2)


def test_biquad_fit_tells_q_apart():
    low = mp.biquad_fit(FREQUENCY, lowpass(FREQUENCY, 150e3, 0.5))[3]
    high = mp.biquad_fit(FREQUENCY, lowpass(FREQUENCY, 150e3, 1.0))[3]
    assert low == pytest.approx(0.5, rel=1e-2)
    assert high == pytest.approx(1.0, rel=1e-2)


def test_biquad_fit_reads_the_floor_at_the_images():
    response = 0.04 + 0.96 * lowpass(FREQUENCY, 140e3, 0.8)
    gain, floor, w0, q = mp.biquad_fit(FREQUENCY, response)
    images = 64 * 5e6 / 128
    assert floor == pytest.approx(abs(0.04 + 0.96 * lowpass(images, 140e3, 0.8)) / abs(response[0]),
                                  rel=1e-3)
    assert w0 / (2 * math.pi) == pytest.approx(140e3, rel=2e-2)
    assert q == pytest.approx(0.8, rel=2e-2)


def test_biquad_fit_refuses_a_highpass_and_a_short_sweep():
    s = 2j * math.pi * FREQUENCY
    with pytest.raises(mp.ParameterError):
        mp.biquad_fit(FREQUENCY, s / (s + 2 * math.pi * 1e3))
    with pytest.raises(mp.ParameterError):
        mp.biquad_fit(FREQUENCY[:40], lowpass(FREQUENCY[:40], 150e3, 0.7))


def test_single_pole_reads_its_pole_and_refuses_a_lead():
    pole = 2 * math.pi * 1.8e6
    response = 1 / (1 + 2j * math.pi * FREQUENCY / pole)
    assert mp.single_pole(FREQUENCY, response, 39.0625e3) == pytest.approx(pole, rel=1e-3)
    with pytest.raises(mp.ParameterError):
        mp.single_pole(FREQUENCY, np.conj(response), 39.0625e3)


def test_shunt_capacitance_of_r_parallel_c():
    impedance = 1 / (1 / 75e3 + 2j * math.pi * FREQUENCY * 0.1e-12)
    assert mp.shunt_capacitance(FREQUENCY, impedance) == pytest.approx(0.1e-12, rel=1e-6)
    with pytest.raises(mp.ParameterError):
        mp.shunt_capacitance(FREQUENCY, np.conj(impedance))


# ------------------------------------------------------------------------------
# OTA table
# ------------------------------------------------------------------------------

def sweep(current):
    steps = np.round(np.arange(-0.1, 0.1 + 0.01, 0.02), 6)
    differential = np.tile(steps, len(mp.OTA_MODES))
    values = np.concatenate([current(steps, mode) for mode in mp.OTA_MODES])
    return differential, values


def test_ota_table_of_a_tanh_transconductor():
    gm = 4e-6
    limit = 0.15
    differential, current = sweep(
        lambda vd, mode: gm * (1 + 0.1 * (mode - 0.9)) * limit * np.tanh(vd / limit))
    magnitudes, modes, table = mp.ota_table(differential, current)
    assert list(modes) == list(mp.OTA_MODES)
    expected = limit * np.tanh(0.1 / limit) / 0.1 / (limit * np.tanh(0.02 / limit) / 0.02)
    assert table[1, -1] == pytest.approx(expected, rel=1e-6)
    assert table[1, 0] == pytest.approx(1.0)
    assert table[2, 0] / table[0, 0] == pytest.approx(1.01 / 0.99, rel=1e-6)


def test_ota_table_refuses_an_inverted_or_short_sweep():
    differential, current = sweep(lambda vd, mode: 4e-6 * vd)
    with pytest.raises(mp.ParameterError):
        mp.ota_table(differential, -current)
    with pytest.raises(mp.ParameterError):
        mp.ota_table(differential[:-1], current[:-1])


# ------------------------------------------------------------------------------
# Readers
# ------------------------------------------------------------------------------

def tap_output(skip=None, garble=None):
    lines = []
    for k in range(mp.TAPS):
        if k == skip:
            continue
        value = 0.8 + 0.2 * k / 32
        lines.append(f"tap_open {k} {value}")
        loaded = "x" if k == garble else f"{value + 50e3 * 1e-6}"
        lines.append(f"tap_loaded {k} {loaded}")
    return "\n".join(lines)


def test_tap_readings_give_voltage_and_resistance():
    voltages, resistances = mp.tap_readings(tap_output())
    assert voltages[32] == pytest.approx(1.0)
    assert resistances == pytest.approx(np.full(mp.TAPS, 50e3), rel=1e-6)


def test_tap_readings_refuse_a_missing_or_garbled_tap():
    with pytest.raises(mp.ParameterError):
        mp.tap_readings(tap_output(skip=7))
    with pytest.raises(mp.ParameterError):
        mp.tap_readings(tap_output(garble=7))


def test_wrdata_columns_refuse_a_missing_file_and_a_short_table(tmp_path):
    with pytest.raises(mp.ParameterError):
        mp.wrdata_columns(str(tmp_path / "none.txt"), 1)
    path = tmp_path / "short.txt"
    path.write_text("1 2 1 3\n2 4 2 5\n")
    with pytest.raises(mp.ParameterError):
        mp.wrdata_columns(str(path), 3)
    scale, (first, second) = mp.wrdata_columns(str(path), 2)
    assert list(second) == [3, 5]


def test_parameter_file_lines(tmp_path):
    path = tmp_path / "parameters.txt"
    mp.write({"dac_c": [1.2e-13], "filter_w0": [1, 2, 3, 4]}, str(path))
    assert path.read_text().splitlines() == ["dac_c 1 1.2e-13", "filter_w0 4 1 2 3 4"]


# ------------------------------------------------------------------------------
# Model amplitude
# ------------------------------------------------------------------------------

def test_last_period_vpp_reads_the_last_period_only():
    time = np.arange(4 * model_bench.CLOCKS_PER_PERIOD)
    amplitude = np.where(time < 3 * model_bench.CLOCKS_PER_PERIOD, 0.2, 0.1)
    samples = 0.9 + amplitude * np.sin(2 * math.pi * time / model_bench.CLOCKS_PER_PERIOD)
    assert model_bench.last_period_vpp(samples) == pytest.approx(0.2, rel=1e-3)
    with pytest.raises(model_bench.BenchError):
        model_bench.last_period_vpp(samples[:10])


def test_amplitude_error_sign_and_scale():
    assert model_bench.amplitude_error_pct(204.0, 200.0) == pytest.approx(2.0)
    assert model_bench.amplitude_error_pct(200.0, 204.0) == pytest.approx(-1.9607843)
    with pytest.raises(model_bench.BenchError):
        model_bench.amplitude_error_pct(200.0, 0.0)


def test_clock_samples_take_the_point_after_each_edge():
    time = np.linspace(0, 10e-6, 10001)
    samples = model_bench.clock_samples(time, time, 4, 2.05e-6)
    assert samples == pytest.approx([9.251e-6, 9.451e-6, 9.651e-6, 9.851e-6], abs=1e-12)
    with pytest.raises(model_bench.BenchError):
        model_bench.clock_samples(time, time, 100, 2.05e-6)

# ==============================================================================
# model_parameters.py  Real-number model parameters from block runs
# ==============================================================================
"""The decks benches/model_taps.sp, model_filter.sp and model_blocks.sp run
at the command bench's own corner and sample. Their results set the model's
taps, dac capacitance, biquad, OTA gm table and buffer. The settings other
than 200 kHz keep their designed cutoff and Q with no floor, and the start
hold times keep the wake bench's typical figures, because no block run here
measures them.
"""

import math
import os
import re

import numpy as np

from riesine_tools import spice_run

BENCHES = os.path.join(spice_run.ROOT, "benches")
DECKS = ("model_taps", "model_filter", "model_blocks")
TAPS = 33
MIDDLE = 16
PROBE_CURRENT = 1e-6
OUTPUT_FREQUENCY = 5e6 / 128
IMAGE_FREQUENCY = 64 * OUTPUT_FREQUENCY
DESIGNED_CUTOFFS = (200.0, 2e3, 20e3, 200e3)
DESIGNED_Q = 1 / math.sqrt(2)
HOLD_TIMES = (1611e-6, 265e-6, 18e-6, 9.1e-6)
BUFFER_DELAY = 3e-6
OTA_STEP = 0.02
OTA_MODES = (0.8, 0.9, 1.0)


class ParameterError(ValueError):
    """A block run did not give what the model needs."""


# ------------------------------------------------------------------------------
# Readers
# ------------------------------------------------------------------------------

def tap_readings(output):
    """Open and loaded dac voltage of every tap from the taps deck's output."""
    readings = {"tap_open": {}, "tap_loaded": {}}
    for line in output.splitlines():
        match = re.fullmatch(r"(tap_open|tap_loaded) (\d+) (\S+)", line.strip())
        if match:
            try:
                readings[match.group(1)][int(match.group(2))] = float(match.group(3))
            except ValueError as error:
                raise ParameterError(f"unreadable tap line: {line.strip()}") from error
    for name, values in readings.items():
        if sorted(values) != list(range(TAPS)):
            raise ParameterError(f"{name} is missing for taps {sorted(set(range(TAPS)) - set(values))}")
    voltages = np.array([readings["tap_open"][k] for k in range(TAPS)])
    resistances = (np.array([readings["tap_loaded"][k] for k in range(TAPS)]) - voltages) / PROBE_CURRENT
    if not np.all(np.isfinite(voltages)) or np.any(resistances <= 0):
        raise ParameterError("a tap reads no positive source resistance")
    return voltages, resistances


def named_value(output, name):
    """The value of a 'name value' line."""
    found = re.findall(rf"^{name} (\S+)\s*$", output, re.M)
    if len(found) != 1:
        raise ParameterError(f"{name} is printed {len(found)} times")
    try:
        return float(found[0])
    except ValueError as error:
        raise ParameterError(f"{name} is not a number: {found[0]}") from error


def wrdata_columns(path, count):
    """Scale and count vectors from an ngspice wrdata file."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise ParameterError(f"{path}: {error}") from error
    if table.shape[1] != 2 * count or table.shape[0] < 2:
        raise ParameterError(f"{path}: {table.shape[1]} columns, not {2 * count}")
    if not np.all(np.isfinite(table)):
        raise ParameterError(f"{path}: non-finite value")
    return table[:, 0], [table[:, 2 * i + 1] for i in range(count)]


# ------------------------------------------------------------------------------
# Fits
# ------------------------------------------------------------------------------

def shunt_capacitance(frequency, impedance):
    """C across a node from its impedance, Im(1/Z) = wC, up to 1 MHz."""
    frequency = np.asarray(frequency)
    values = np.imag(1.0 / np.asarray(impedance)) / (2 * math.pi * frequency)
    chosen = values[frequency <= 1e6]
    if chosen.size == 0 or np.any(chosen <= 0):
        raise ParameterError("the dac impedance shows no capacitance")
    return float(np.median(chosen))


def interpolate(frequency, response, at):
    """Complex response at one frequency, by log frequency, magnitude and phase."""
    frequency = np.asarray(frequency)
    if not frequency[0] <= at <= frequency[-1]:
        raise ParameterError(f"the response does not reach {at:g} Hz")
    x = np.log(frequency)
    magnitude = np.interp(math.log(at), x, abs(np.asarray(response)))
    phase = np.interp(math.log(at), x, np.unwrap(np.angle(response)))
    return magnitude * complex(math.cos(phase), math.sin(phase))


def biquad_fit(frequency, response, at=OUTPUT_FREQUENCY, images=IMAGE_FREQUENCY):
    """DC gain, high-frequency floor, w0 and Q of the biquad.

    The model's biquad is H = g (d + (1 - d) H2) with H2 a second-order
    lowpass. g is the response at the lowest frequency and d its magnitude at
    the staircase images over g. w0 and Q make H exact at the output
    frequency, where 1/H2 = 1 - x^2 + j x/Q with x = w/w0.
    """
    gain = abs(np.asarray(response)[0])
    if not gain > 0:
        raise ParameterError("the biquad has no DC gain")
    floor = abs(interpolate(frequency, response, images)) / gain
    if not floor < 0.5:
        raise ParameterError(f"the biquad passes {floor:.3g} of its DC gain at the images")
    second = (interpolate(frequency, response, at) / gain - floor) / (1 - floor)
    inverse = 1 / second
    ratio_squared = 1 - inverse.real
    if not 0 < ratio_squared < 1 or not inverse.imag > 0:
        raise ParameterError(f"the response at {at:g} Hz is not that of a lowpass below its cutoff")
    ratio = math.sqrt(ratio_squared)
    return gain, floor, 2 * math.pi * at / ratio, ratio / inverse.imag


def single_pole(frequency, response, at):
    """Pole of a first-order lag from its phase at one frequency."""
    phase = np.interp(math.log(at), np.log(frequency), np.unwrap(np.angle(response)))
    if not -math.pi / 2 < phase < 0:
        raise ParameterError(f"the buffer phase at {at:g} Hz is {math.degrees(phase):.3f} degrees")
    return 2 * math.pi * at / math.tan(-phase)


def ota_table(differential, current):
    """Normalised large-signal gm over |vd| and common mode.

    The sweep runs vd from -0.1 to 0.1 V in 20 mV steps at each common mode
    of OTA_MODES, as benches/model_blocks.sp does. The odd part of the current over vd, divided by the
    small-signal gm at 0.9 V, is the table. Its vd = 0 row is the small-signal
    gm at each common mode.
    """
    differential = np.round(np.asarray(differential), 6)
    current = np.asarray(current)
    steps = np.round(np.arange(-0.1, 0.1 + OTA_STEP / 2, OTA_STEP), 6)
    modes = np.array(OTA_MODES)
    if differential.size != modes.size * steps.size or not np.allclose(
            differential, np.tile(steps, modes.size)):
        raise ParameterError("the OTA sweep is not the expected grid")
    rows = current.reshape(modes.size, steps.size)
    middle = int(np.argmin(abs(modes - 0.9)))
    zero = steps.size // 2
    reference = (rows[middle, zero + 1] - rows[middle, zero - 1]) / (2 * OTA_STEP)
    if not reference > 0:
        raise ParameterError("the OTA's gm at 0.9 V is not positive")
    magnitudes = steps[zero:]
    table = np.empty((modes.size, magnitudes.size))
    for j in range(modes.size):
        row = rows[j]
        table[j, 0] = (row[zero + 1] - row[zero - 1]) / (2 * OTA_STEP) / reference
        for i in range(1, magnitudes.size):
            table[j, i] = (row[zero + i] - row[zero - i]) / (2 * magnitudes[i]) / reference
    return magnitudes, modes, table


# ------------------------------------------------------------------------------
# Runs and file
# ------------------------------------------------------------------------------

def measure(folder, header=None, netlist=None):
    """Run the three decks in folder and return the model's parameters."""
    outputs = {}
    for deck in DECKS:
        outputs[deck] = spice_run.run(os.path.join(BENCHES, f"{deck}.sp"), folder, deck,
                                      header, netlist)

    voltages, resistances = tap_readings(outputs["model_taps"])
    frequency, (dac_re, dac_im) = wrdata_columns(os.path.join(folder, "model_taps_ac.txt"), 2)
    array_c = shunt_capacitance(frequency, dac_re + 1j * dac_im)

    frequency, columns = wrdata_columns(os.path.join(folder, "model_filter_ac.txt"), 6)
    current = columns[0] + 1j * columns[1]
    filtered = columns[2] + 1j * columns[3]
    buffered = columns[4] + 1j * columns[5]
    nearest = int(np.argmin(abs(np.log(frequency / 1e6))))
    input_c = float(np.imag(current[nearest]) / (2 * math.pi * frequency[nearest]))
    gain, floor, w0, q = biquad_fit(frequency, filtered)
    pole = single_pole(frequency, buffered, OUTPUT_FREQUENCY)

    differential, (ota_current,) = wrdata_columns(os.path.join(folder, "model_blocks_ota.txt"), 1)
    magnitudes, modes, table = ota_table(differential, ota_current)
    buffer_in, (buffer_out,) = wrdata_columns(os.path.join(folder, "model_blocks_buffer.txt"), 1)

    cutoffs = [2 * math.pi * f for f in DESIGNED_CUTOFFS[:3]] + [w0]
    return {
        "tap_v": voltages,
        "tap_r": resistances,
        "dac_c": [array_c + max(input_c, 0.0)],
        "filter_w0": cutoffs,
        "filter_q": [DESIGNED_Q] * 3 + [q],
        "filter_floor": [0.0, 0.0, 0.0, floor],
        "filter_gain": [gain],
        "filter_offset": [named_value(outputs["model_filter"], "filter_offset")],
        "ota_vd": magnitudes,
        "ota_vcm": modes,
        "ota_g": table.ravel(),
        "buffer_in": buffer_in,
        "buffer_out": buffer_out,
        "buffer_pole": [pole],
        "hold_time": HOLD_TIMES,
        "buffer_delay": [BUFFER_DELAY],
    }


def write(parameters, path):
    """The model's parameter file, a line of 'name count values' each."""
    with open(path, "w", encoding="utf-8") as handle:
        for name, values in parameters.items():
            values = list(values)
            text = " ".join(f"{float(value):.10g}" for value in values)
            handle.write(f"{name} {len(values)} {text}\n")

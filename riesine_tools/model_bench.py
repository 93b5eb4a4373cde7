# ==============================================================================
# model_bench.py  Command benches of the real-number model
# ==============================================================================
"""Usage: python3 -m riesine_tools.model_bench sfdr|agreement|long

Both run under signoff, at its corner and sample, in $SIGNOFF_DIR. They
extract the model's parameters from the block decks, run the model in
Icarus at div 0 and fsel 3, and print their figures, one 'name = value' a
line. sfdr prints sfdr_db over 16 coherent periods. agreement also runs the
analog path deck on transistors and prints the model's amplitude error
against it, with the reference drift of that run. long, outside CI, runs
21 periods of the analog path on transistors and prints the SFDR of its last
16 periods, sampled once a clock, beside the model's.
"""

import math
import os
import shutil
import subprocess
import sys

import numpy as np

from riesine_tools import analog_path_post, measure, model_parameters, spectrum, spice_run, token

ROOT = spice_run.ROOT
MODEL_SOURCES = [os.path.join(ROOT, "benches", "model_sine_tb.sv"),
                 os.path.join(ROOT, "rtl", "riesine_model.sv"),
                 os.path.join(ROOT, "rtl", "riesine_logic.sv")]
ANALOG_PATH = os.path.join(ROOT, "benches", "analog_path.sp")
LONG_RUN = os.path.join(ROOT, "benches", "long_sfdr.sp")
CLOCK = 200e-9
# t_pd of benches/long_sfdr.sp and the first edge of its select sequence
LONG_FIRST_EDGE = 2e-6 + 50e-9
PERIODS = 16
CLOCKS_PER_PERIOD = 128


class BenchError(RuntimeError):
    """The bench could not produce its figures."""


def run_model(folder, parameters, samples, periods=PERIODS):
    """Compile and run the model's sine bench, return its samples."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on PATH")
    image = os.path.join(folder, "model_sine.vvp")
    log = os.path.join(folder, "model_sine.log")
    with open(log, "w", encoding="utf-8") as handle:
        compiled = subprocess.run(["iverilog", "-g2012", "-o", image, *MODEL_SOURCES],
                                  stdout=handle, stderr=subprocess.STDOUT)
        if compiled.returncode != 0:
            raise BenchError(f"the model did not compile, see {log}")
        ran = subprocess.run(["vvp", "-n", image, f"+riesine_parameters={parameters}",
                              f"+samples={samples}", f"+periods={periods}"],
                             cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    if ran.returncode != 0:
        raise BenchError(f"the model run failed, see {log}")
    with open(log, encoding="utf-8") as handle:
        text = handle.read()
    if "FATAL" in text.upper() or "ERROR" in text.upper():
        raise BenchError(f"the model run reported an error, see {log}")
    return spectrum.read_samples(samples)


def model_run(folder):
    """Parameters from the block decks, then the model's samples."""
    parameters = model_parameters.measure(folder)
    path = os.path.join(folder, "model_parameters.txt")
    model_parameters.write(parameters, path)
    return run_model(folder, path, os.path.join(folder, "model_sine.txt"))


def last_period_vpp(samples):
    """Peak-to-peak of the last whole period, in volts."""
    if samples.size < CLOCKS_PER_PERIOD:
        raise BenchError("the model wrote less than one period")
    last = samples[-CLOCKS_PER_PERIOD:]
    return float(last.max() - last.min())


def amplitude_error_pct(model_vpp, circuit_vpp):
    """The model's amplitude against the transistors', in percent."""
    if not circuit_vpp > 0 or not model_vpp > 0:
        raise BenchError("an amplitude is not positive")
    return 100 * (model_vpp - circuit_vpp) / circuit_vpp


def sfdr(folder):
    samples = model_run(folder)
    value, worst, fundamental = spectrum.sfdr_db(samples, PERIODS)
    return {"sfdr_db": value, "worst_bin": worst, "fundamental_mv": fundamental * 1e3}


def agreement(folder):
    spice_run.run(ANALOG_PATH, folder, "analog_path")
    waves = token.read_waveforms(os.path.join(folder, analog_path_post.WAVE_FILE),
                                 analog_path_post.COLUMNS)
    circuit = analog_path_post.figures(waves)
    model_vpp = last_period_vpp(model_run(folder)) * 1e3
    circuit_vpp = circuit["last_vpp_mv"]
    return {
        "amplitude_error_pct": amplitude_error_pct(model_vpp, circuit_vpp),
        "model_vpp_mv": model_vpp,
        "circuit_vpp_mv": circuit_vpp,
        "reference_drift_pct": circuit["reference_drift_pct"],
    }


def clock_samples(time, signal, count, first_edge):
    """The last count samples of a waveform, 1 ns after each rising clock edge.

    The model's bench samples 1 ns after its edges, and the staircase images
    alias onto one bin whose level depends on that phase, so the transistor
    run is sampled at the same point of its own clock.
    """
    last = first_edge + CLOCK * math.floor((time[-1] - first_edge - 1e-9) / CLOCK) + 1e-9
    times = last - CLOCK * np.arange(count)[::-1]
    if times[0] < max(time[0], first_edge):
        raise BenchError("the run is shorter than the samples it must give")
    return np.interp(times, time, signal)


def long_compare(folder):
    spice_run.run(LONG_RUN, folder, "long_sfdr")
    waves = token.read_waveforms(os.path.join(folder, "long_sfdr_wave.txt"),
                                 analog_path_post.COLUMNS)
    samples = clock_samples(waves["time"], waves["v(sine)"], PERIODS * CLOCKS_PER_PERIOD,
                            LONG_FIRST_EDGE)
    circuit, circuit_bin, _ = spectrum.sfdr_db(samples, PERIODS)
    model, model_bin, _ = spectrum.sfdr_db(model_run(folder), PERIODS)
    return {"circuit_sfdr_db": circuit, "circuit_worst_bin": circuit_bin,
            "model_sfdr_db": model, "model_worst_bin": model_bin}


def main(argv):
    benches = {"sfdr": sfdr, "agreement": agreement, "long": long_compare}
    if len(argv) != 2 or argv[1] not in benches:
        sys.stderr.write(__doc__)
        return 2
    try:
        _, _, folder = spice_run.environment()
        figures = benches[argv[1]](folder)
    except (OSError, BenchError, spice_run.SpiceError, model_parameters.ParameterError,
            spectrum.SpectrumError, measure.MeasureError) as error:
        sys.stderr.write(f"model_bench: {error}\n")
        return 1
    for name, value in figures.items():
        if not np.isfinite(value):
            sys.stderr.write(f"model_bench: {name} is not finite\n")
            return 1
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

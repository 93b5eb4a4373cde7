# ==============================================================================
# plot_datasheet.py  Datasheet plots from one sign-off run
# ==============================================================================
"""Usage: python3 -m riesine_tools.plot_datasheet RUN_FOLDER RUN_NAME [OUT_FOLDER]

RUN_FOLDER is the build/signoff/riesine folder of a signoff run. The plots
go to OUT_FOLDER (default doc/) and name RUN_NAME in their titles.
"""

import glob
import math
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from riesine_tools import measure, spectrum  # noqa: E402
from riesine_tools.plot_top import read_all  # noqa: E402

SETTINGS = ("200 Hz", "2 kHz", "20 kHz", "200 kHz")
PERIODS = 16


def one_file(folder, pattern, first=False):
    """The single file under folder that matches pattern, or the first of several."""
    found = sorted(glob.glob(os.path.join(folder, "**", pattern), recursive=True))
    if not found or (len(found) > 1 and not first):
        raise measure.MeasureError(f"{len(found)} files match {pattern} under {folder}")
    return found[0]


def top_plot(path, run, output):
    waves = read_all(path)
    time = waves["time"]
    release = measure.release_time(time, waves["v(pd)"], float(np.median(waves["v(vdd)"])))
    shown = (time >= release) & (time <= release + 56e-6)
    time_us = (time[shown] - release) * 1e6
    figure, axes = plt.subplots(2, 1, figsize=(7, 4.5), sharex=True)
    axes[0].plot(time_us, waves["v(sine)"][shown], label="sine")
    axes[0].plot(time_us, waves["v(xdut.dac)"][shown], label="dac", linewidth=0.6)
    axes[0].set_ylabel("V")
    axes[0].legend(loc="lower left")
    axes[1].plot(time_us, waves["v(cosine)"][shown], color="tab:green")
    axes[1].set_ylabel("cosine (V)")
    axes[1].set_xlabel("time after release (us)")
    figure.suptitle(f"Sine and cosine at 39.06 kHz, top bench, tt, extracted array\n{run}",
                    fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=90)
    plt.close(figure)


def filter_plot(path, run, output):
    waves = read_all(path)
    figure, axis = plt.subplots(figsize=(7, 4))
    for setting, name in enumerate(SETTINGS):
        response = waves[f"g{setting}"]
        axis.semilogx(waves["frequency"], response - response[0], label=f"fsel {setting}, {name}")
    axis.set_ylim(-60, 5)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("gain (dB)")
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=8)
    axis.set_title(f"Filter responses into the buffer and load, tt, schematic\n{run}", fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=90)
    plt.close(figure)


def spectrum_plot(path, run, output, sample):
    samples = spectrum.read_samples(path)
    amplitude = spectrum.amplitude_spectrum(samples, PERIODS)
    value, _, fundamental = spectrum.sfdr_db(samples, PERIODS)
    bins = np.arange(1, amplitude.size)
    level = 20 * np.log10(np.maximum(amplitude[1:], 1e-12) / fundamental)
    frequency = bins / PERIODS * 5e6 / 128
    figure, axis = plt.subplots(figsize=(7, 4))
    axis.vlines(frequency, -140, level, linewidth=0.8)
    axis.set_xscale("log")
    axis.set_ylim(-140, 5)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("dBc")
    axis.grid(True, which="both", linewidth=0.3)
    axis.set_title(f"Model spectrum at 39.06 kHz, fsel 3, tt, {sample}, SFDR {value:.1f} dB\n{run}",
                   fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=90)
    plt.close(figure)


def main(argv):
    if len(argv) not in (3, 4):
        sys.stderr.write(__doc__)
        return 2
    folder, run = argv[1], argv[2]
    out = argv[3] if len(argv) == 4 else "doc"
    try:
        top_plot(one_file(os.path.join(folder, "spec", "top", "tt"), "top_wave.txt"), run,
                 os.path.join(out, "riesine_top.png"))
        filter_plot(one_file(os.path.join(folder, "spec", "filter", "tt"), "filter_response.txt"),
                    run, os.path.join(out, "riesine_filter.png"))
        runs = os.path.join(folder, "spec", "model_sfdr")
        path = one_file(runs, "tt*/model_sine.txt", first=True)
        sample = os.path.relpath(os.path.dirname(path), runs)
        spectrum_plot(path, run, os.path.join(out, "riesine_spectrum.png"),
                      "run " + sample if sample != "." else "nominal")
    except (OSError, measure.MeasureError, spectrum.SpectrumError, KeyError) as error:
        sys.stderr.write(f"plot_datasheet: {error}\n")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

# ==============================================================================
# plot_top.py  Plots the top bench waveforms to a PNG
# ==============================================================================
"""Usage: python3 -m riesine_tools.plot_top RUN_FOLDER OUTPUT_PNG"""

import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from riesine_tools import measure  # noqa: E402


def read_all(path):
    with open(path) as handle:
        names = [name.lower() for name in handle.readline().split()]
    data = np.loadtxt(path, skiprows=1)
    if data.ndim != 2 or data.shape[1] != len(names):
        raise measure.MeasureError(f"{path} does not match its header")
    return {name: data[:, index] for index, name in enumerate(names)}


def plot(folder, output):
    waves = read_all(f"{folder}/top_wave.txt")
    time_us = waves["time"] * 1e6
    figure, axes = plt.subplots(3, 1, figsize=(8, 6.5), sharex=True)

    axes[0].plot(time_us, waves["v(xdut.dac)"], color="0.6", linewidth=0.6, label="dac")
    axes[0].plot(time_us, waves["v(sine)"], color="C0", linewidth=1.0, label="sine")
    axes[0].set_ylabel("V")
    axes[0].legend(loc="upper right", fontsize=8)

    axes[1].plot(time_us, waves["v(cosine)"], color="C1", linewidth=0.8, label="cosine")
    axes[1].plot(time_us, waves["v(pd)"], color="C3", linewidth=0.8, label="pd")
    axes[1].plot(time_us, waves["v(xdut.vddl)"], color="C2", linewidth=0.8, label="logic rail")
    axes[1].set_ylabel("V")
    axes[1].legend(loc="upper right", fontsize=8)

    current = -waves["vdd#branch"] * 1e6
    axes[2].plot(time_us, current, color="C4", linewidth=0.5)
    axes[2].set_ylabel("supply, uA")
    axes[2].set_xlabel("time, us")

    for axis in axes:
        axis.grid(True, linewidth=0.3)
    corner = os.path.basename(os.path.normpath(folder))
    figure.suptitle(f"Riesine top bench, 39.06 kHz, run folder {corner}", fontsize=10)
    figure.tight_layout()
    figure.savefig(output, dpi=80)


def main(argv):
    if len(argv) != 3:
        sys.stderr.write(__doc__ + "\n")
        return 2
    try:
        plot(argv[1], argv[2])
    except (OSError, ValueError, KeyError) as error:
        sys.stderr.write(f"plot_top: {error}\n")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

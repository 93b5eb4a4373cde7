# ==============================================================================
# analog_path_post.py  Settled amplitude of the analog path bench
# ==============================================================================
"""Usage: python3 -m riesine_tools.analog_path_post [RUN_FOLDER]

Reads analog_path_wave.txt, which benches/analog_path.sp writes in the run
folder (default: $SIGNOFF_DIR, else the current folder), and prints
reference_vpp_mv, last_vpp_mv, reference_drift_pct, reference_start_us,
vpp_mv and freq_khz.
"""

import os
import sys

import numpy as np

from riesine_tools import measure, token

COLUMNS = ("time", "v(vdd)", "v(pd)", "v(sine)")
WAVE_FILE = "analog_path_wave.txt"

# The top bench runs 56 us after release and takes its last whole period
# between downward crossings as settled, so the same window here finds the
# same period.
TOP_ACTIVE = 56e-6
DIRECTION = -1
AFTER_REFERENCE = 3


def figures(waves):
    """Reference and last periods of the sine, and their amplitude drift."""
    time = waves["time"]
    sine = waves["v(sine)"]
    vdd = float(np.median(waves["v(vdd)"]))
    release = measure.release_time(time, waves["v(pd)"], vdd)
    end = float(time[-1])
    if end < release + TOP_ACTIVE:
        raise measure.MeasureError("the run ends before the top bench's window")

    reference, _ = measure.last_periods(time, sine, release, release + TOP_ACTIVE, 1,
                                        DIRECTION)

    # Starting half a period into the reference keeps its closing crossing
    # in the window whichever way the new midline moves it.
    middle = 0.5 * (reference[0] + reference[1])
    settled, _ = measure.last_periods(time, sine, middle, end, AFTER_REFERENCE, DIRECTION)
    last = settled[-2:]

    reference_vpp = measure.peak_to_peak(time, sine, reference)
    last_vpp = measure.peak_to_peak(time, sine, last)
    guess = measure.frequency(settled)
    freq = measure.fitted_frequency(time, sine, settled[0], settled[-1], guess)
    return {
        "reference_vpp_mv": reference_vpp * 1e3,
        "last_vpp_mv": last_vpp * 1e3,
        "reference_drift_pct": 100 * (reference_vpp - last_vpp) / last_vpp,
        "reference_start_us": (reference[0] - release) * 1e6,
        "vpp_mv": last_vpp * 1e3,
        "freq_khz": freq / 1e3,
    }


def main(argv):
    if len(argv) > 2:
        sys.stderr.write(__doc__)
        return 2
    folder = argv[1] if len(argv) == 2 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        waves = token.read_waveforms(os.path.join(folder, WAVE_FILE), COLUMNS)
        results = figures(waves)
    except (OSError, measure.MeasureError) as error:
        sys.stderr.write(f"analog_path_post: {error}\n")
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

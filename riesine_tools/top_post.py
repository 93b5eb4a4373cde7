# ==============================================================================
# top_post.py  Figures of the top bench from its waveform file
# ==============================================================================
"""Usage: python3 -m riesine_tools.top_post [RUN_FOLDER]

Reads top_wave.txt, and top_supply.txt where the run read the power-down
current, which benches/top.sp writes in the run folder (default: $SIGNOFF_DIR,
else the current folder), and prints token_errors, clocks, freq_khz (from a
sine fit over the settled span), crossing_freq_khz (from the settled period's
two crossings), vpp_mv, lag_deg, wake_us, midline_v (the mean over the settled
period) and ipd_ua. Differing clocks are printed, not refused, because the
token_errors row judges them. It exits 1 only when a figure cannot be read.
"""

import os
import sys
import tempfile

import numpy as np

from riesine_tools import measure, token

SELECT = {name: f"v(xdut.{name})" for name in token.TOKEN_LINES}
COLUMNS = ("time", "v(vdd)", "v(pd)", "v(clk)", "v(sine)", "v(cosine)", "v(xdut.vddl)",
           "v(xdut.hold)", *SELECT.values())
SETTLED_PERIODS = 1

# The settled period runs between the first two downward crossings after the
# wait, so the run can stop half a period earlier than upward crossings need.
SETTLED_DIRECTION = -1
LISTED = 5


def read_supply(path):
    """Power-down currents in uA, one for each entry into power-down."""
    with open(path) as handle:
        fields = handle.read().split()
    if not fields:
        raise measure.MeasureError(f"{path}: no current")
    try:
        return [float(field) for field in fields]
    except ValueError:
        raise measure.MeasureError(f"{path}: not a number") from None


def figures(waves):
    """The top bench's analog figures from its waveforms."""
    time = waves["time"]
    sine = waves["v(sine)"]
    cosine = waves["v(cosine)"]
    vdd = float(np.median(waves["v(vdd)"]))
    release = measure.release_time(time, waves["v(pd)"], vdd)
    stop = measure.reentry_time(time, waves["v(pd)"], vdd, release)

    edges, level = measure.last_periods(time, sine, release, stop, SETTLED_PERIODS,
                                        SETTLED_DIRECTION)
    vpp = measure.peak_to_peak(time, sine, edges)
    # The fit spans the settled period and whatever the run holds after it.
    crossing_freq = measure.frequency(edges)
    freq = measure.fitted_frequency(time, sine, edges[0], stop, crossing_freq)
    return {
        "freq_khz": freq / 1e3,
        "crossing_freq_khz": crossing_freq / 1e3,
        "vpp_mv": vpp * 1e3,
        "lag_deg": measure.lag_degrees(time, sine, cosine, vdd, edges),
        "wake_us": measure.wake_up(time, sine, release, stop, vpp, level, 1 / freq) * 1e6,
        "midline_v": measure.mean_over(time, sine, edges[0], edges[-1]),
    }


def token_figures(waves, scratch):
    """Clocks at which the select lines or the slope differ from the RTL, and a listing."""
    vdd = float(np.median(waves["v(vdd)"]))
    lines = {name: waves[column] for name, column in SELECT.items()}
    errors, edges, listed = token.compare(waves["time"], waves["v(clk)"], waves["v(xdut.hold)"],
                                          lines, vdd, scratch, rail=waves["v(xdut.vddl)"])
    return {"token_errors": errors, "clocks": edges.size}, listed[:LISTED]


def show(results):
    for name, value in results.items():
        print(f"{name} = {value:.6g}")


def main(argv):
    if len(argv) > 2:
        sys.stderr.write(__doc__)
        return 2
    folder = argv[1] if len(argv) == 2 else os.environ.get("SIGNOFF_DIR", ".")
    supply = os.path.join(folder, "top_supply.txt")

    # Token figures are printed before the analog ones, so that a run whose
    # sine cannot be measured still shows the clocks that went wrong.
    try:
        waves = token.read_waveforms(os.path.join(folder, "top_wave.txt"), COLUMNS)
        with tempfile.TemporaryDirectory(dir=folder, prefix="reference_") as scratch:
            results, listed = token_figures(waves, scratch)
        show(results)
        for line in listed:
            print(f"token: {line}")

        results = figures(waves)
        if os.path.exists(supply):
            results["ipd_ua"] = measure.largest(read_supply(supply))
    except (OSError, measure.MeasureError) as error:
        sys.stderr.write(f"top_post: {error}\n")
        return 1
    show(results)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

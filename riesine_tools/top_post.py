# ==============================================================================
# top_post.py  Figures of the top bench from its waveform file
# ==============================================================================
"""Usage: python3 -m riesine_tools.top_post [RUN_FOLDER]

Reads top_wave.txt and top_supply.txt, which benches/top.sp writes, from the
run folder (default: $SIGNOFF_DIR, else the current folder) and prints
freq_khz, vpp_mv, lag_deg, wake_us and ipd_ua.
"""

import os
import sys

import numpy as np

from riesine_tools import measure

COLUMNS = ("time", "v(vdd)", "v(pd)", "v(sine)", "v(cosine)")
SETTLED_PERIODS = 2


def read_waveforms(path):
    """Columns of an ngspice wrdata file with one time scale and names."""
    with open(path) as handle:
        header = handle.readline().split()
        if not header:
            raise measure.MeasureError(f"{path} is empty")
        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(header):
                raise measure.MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise measure.MeasureError(f"{path}:{number}: not a number") from None
    if not rows:
        raise measure.MeasureError(f"{path} has no data")
    data = np.array(rows)
    names = [name.lower() for name in header]
    waves = {}
    for column in COLUMNS:
        if column not in names:
            raise measure.MeasureError(f"{path} has no column {column}")
        waves[column] = data[:, names.index(column)]
    return waves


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
    """The top bench's figures from its waveforms."""
    time = waves["time"]
    sine = waves["v(sine)"]
    cosine = waves["v(cosine)"]
    vdd = float(np.median(waves["v(vdd)"]))
    release = measure.release_time(time, waves["v(pd)"], vdd)
    stop = measure.reentry_time(time, waves["v(pd)"], vdd, release)

    edges, level = measure.last_periods(time, sine, release, stop, SETTLED_PERIODS)
    vpp = measure.peak_to_peak(time, sine, edges)
    freq = measure.frequency(edges)
    return {
        "freq_khz": freq / 1e3,
        "vpp_mv": vpp * 1e3,
        "lag_deg": measure.lag_degrees(time, sine, cosine, vdd, edges),
        "wake_us": measure.wake_up(time, sine, release, stop, vpp, level, 1 / freq) * 1e6,
        "midline_v": level,
    }


def main(argv):
    if len(argv) > 2:
        sys.stderr.write(__doc__)
        return 2
    if len(argv) == 2:
        folder = argv[1]
    else:
        folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        results = figures(read_waveforms(os.path.join(folder, "top_wave.txt")))
        results["ipd_ua"] = measure.largest(read_supply(os.path.join(folder, "top_supply.txt")))
    except (OSError, measure.MeasureError) as error:
        sys.stderr.write(f"top_post: {error}\n")
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

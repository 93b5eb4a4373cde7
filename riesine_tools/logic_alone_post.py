# ==============================================================================
# logic_alone_post.py  Figures of the logic-alone bench
# ==============================================================================
"""Usage: python3 -m riesine_tools.logic_alone_post [RUN_FOLDER]

Reads logic_wave.txt and run.log, which benches/logic_alone.sp writes, from
the run folder (default: $SIGNOFF_DIR, else the current folder) and prints
token_errors, count_errors, rail_dip_mv, clocks, cpu_s, time_points and
cpu_s_per_us, then the first differing clocks.
"""

import os
import re
import sys
import tempfile

import numpy as np

from riesine_tools import token
from riesine_tools.measure import MeasureError

WAVES = "logic_wave.txt"
LOG = "run.log"
DIV = 0
LINES = {name: f"v({name})" for name in token.TOKEN_LINES}
LINES |= {name: f"v(xlogic.{name})" for name in token.COUNT_LINES}
COLUMNS = ("time", "v(vdd)", "v(clk)", "v(hold)", "v(vddl)", *LINES.values())
LISTED = 5


def analysis_time(path):
    """CPU seconds of the analysis and accepted time points, from ngspice's rusage."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise MeasureError(str(error)) from None
    seconds = re.findall(r"(?m)^Total analysis time \(seconds\) = (\S+)", text)
    points = re.findall(r"(?m)^Accepted timepoints = (\d+)", text)
    if not seconds or not points:
        raise MeasureError(f"{path} holds no rusage report")
    try:
        return float(seconds[-1]), int(points[-1])
    except ValueError:
        raise MeasureError(f"{path}: rusage report is not a number") from None


def figures(waves, scratch):
    """Errors against the RTL and the rail dip, with a listing of the first errors."""
    time = waves["time"]
    vdd = float(np.median(waves["v(vdd)"]))
    lines = {name: waves[column] for name, column in LINES.items()}
    edges, bits = token.sample(time, waves["v(clk)"], waves["v(hold)"], lines, vdd,
                               rail=waves["v(vddl)"])
    expected = token.reference(scratch, edges.size, DIV)

    results = {
        "token_errors": token.token_errors(bits, expected),
        "count_errors": token.count_errors(bits, expected),
        "rail_dip_mv": token.rail_dip(time, waves["v(vddl)"], edges) * 1e3,
        "clocks": edges.size,
    }
    listed = token.listing(edges, bits, expected, token.TOKEN_LINES + token.COUNT_LINES, LISTED)
    return results, listed


def main(argv):
    if len(argv) > 2:
        sys.stderr.write(__doc__)
        return 2
    folder = argv[1] if len(argv) == 2 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        waves = token.read_waveforms(os.path.join(folder, WAVES), COLUMNS)
        with tempfile.TemporaryDirectory(dir=folder, prefix="reference_") as scratch:
            results, listed = figures(waves, scratch)
        cpu, points = analysis_time(os.path.join(folder, LOG))
    except (OSError, MeasureError) as error:
        sys.stderr.write(f"logic_alone_post: {error}\n")
        return 1

    results["cpu_s"] = cpu
    results["time_points"] = points
    results["cpu_s_per_us"] = cpu / (waves["time"][-1] * 1e6)
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    for line in listed:
        print(f"  {line}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

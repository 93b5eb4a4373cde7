# ==============================================================================
# token.py  Select lines, slope and count against the RTL
# ==============================================================================
"""Clock-by-clock comparison of simulated logic outputs with the RTL.

The reference comes from rtl/riesine_logic.sv itself, run in Icarus Verilog
by ring_reference.sv. Simulated lines are read as bits a fixed delay after
each rising clock edge that follows the release of reset.
"""

import os
import re
import subprocess

import numpy as np

from riesine_tools import measure
from riesine_tools.measure import MeasureError, crossings

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
RTL = os.path.join(ROOT, "rtl", "riesine_logic.sv")
DRIVER = os.path.join(HERE, "ring_reference.sv")

TAPS = 33
WIDTH = 14
TOKEN_LINES = tuple(f"sel{k}" for k in range(TAPS)) + ("slope",)
COUNT_LINES = tuple(f"count_{k}" for k in range(WIDTH))

SAMPLE_DELAY = 100e-9
LOW_FRACTION = 0.2
HIGH_FRACTION = 0.8
UNDECIDED = -1

ROW = re.compile(rf"(\d+) ([01]{{{TAPS}}}) ([01]) ([01]{{{WIDTH}}})")


# ------------------------------------------------------------------------------
# RTL reference
# ------------------------------------------------------------------------------

def _run(command, folder, log):
    try:
        result = subprocess.run(command, cwd=folder, stdout=subprocess.PIPE,
                                stderr=subprocess.STDOUT, text=True, timeout=300)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise MeasureError(f"{command[0]}: {error}") from None
    with open(os.path.join(folder, log), "w") as handle:
        handle.write(result.stdout)
    if result.returncode != 0:
        lines = result.stdout.strip().splitlines()
        raise MeasureError(f"{command[0]} exited with {result.returncode}: "
                           f"{lines[-1] if lines else 'no output'}")
    return result.stdout


def reference(folder, clocks, div=0, rtl=RTL):
    """The RTL's lines after each of clocks rising edges following release.

    Returns {line name: int8 array of length clocks} for TOKEN_LINES and
    COUNT_LINES. Icarus compiles and runs in folder, which the caller owns.
    """
    if clocks < 1:
        raise MeasureError("the reference needs at least one clock")
    if not 0 <= div <= 15:
        raise MeasureError(f"div {div} is not a 4-bit code")
    folder = os.path.abspath(folder)
    image = os.path.join(folder, "ring_reference.vvp")
    _run(["iverilog", "-g2012", "-o", image,
          f"-Pring_reference.CLOCKS={clocks}", f"-Pring_reference.DIV={div}",
          DRIVER, rtl], folder, "ring_reference_compile.log")
    output = _run(["vvp", "-n", image], folder, "ring_reference.log")

    rows = []
    for line in output.splitlines():
        match = ROW.fullmatch(line.strip())
        if match:
            if int(match[1]) != len(rows) + 1:
                raise MeasureError(f"reference clock {match[1]} out of order")
            rows.append(match[2] + match[3] + match[4])
    if len(rows) != clocks or f"done {clocks}" not in output:
        raise MeasureError(f"the reference gave {len(rows)} of {clocks} clocks")

    bits = np.array([[int(bit) for bit in row] for row in rows], dtype=np.int8)
    names = TOKEN_LINES + COUNT_LINES
    return {name: bits[:, index] for index, name in enumerate(names)}


# ------------------------------------------------------------------------------
# Waveform file
# ------------------------------------------------------------------------------

def read_waveforms(path, columns):
    """Named columns of an ngspice wrdata file with one time scale and names."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            if not header:
                raise MeasureError(f"{path} is empty")
            rows = []
            for number, line in enumerate(handle, start=2):
                fields = line.split()
                if not fields:
                    continue
                if len(fields) != len(header):
                    raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
                try:
                    rows.append([float(field) for field in fields])
                except ValueError:
                    raise MeasureError(f"{path}:{number}: not a number") from None
    except OSError as error:
        raise MeasureError(str(error)) from None
    if not rows:
        raise MeasureError(f"{path} has no data")
    data = np.array(rows)
    names = [name.lower() for name in header]
    waves = {}
    for column in columns:
        if column.lower() not in names:
            raise MeasureError(f"{path} has no column {column}")
        waves[column] = data[:, names.index(column.lower())]
    return waves


# ------------------------------------------------------------------------------
# Waveform sampling
# ------------------------------------------------------------------------------

def clock_edges(time, clock, reset, vdd):
    """Rising clock edges after the first release of reset, up to its return."""
    falls = crossings(time, reset, vdd / 2, -1)
    if falls.size == 0:
        raise MeasureError("reset is never released")
    release = falls[0]
    rises = crossings(time, reset, vdd / 2, 1)
    rises = rises[rises > release]
    stop = rises[0] if rises.size else np.inf

    # The release flip-flops drop reset just after a rising edge, so on a
    # waveform written at a coarse step the two crossings can swap. Edges
    # within a quarter period after the release are never counting edges.
    edges = crossings(time, clock, vdd / 2, 1)
    if edges.size < 2:
        raise MeasureError("fewer than two rising clock edges")
    guard = 0.25 * float(np.median(np.diff(edges)))
    edges = edges[(edges > release + guard) & (edges < stop)]
    if edges.size == 0:
        raise MeasureError("no rising clock edge after reset release")
    return edges


def sample(time, clock, reset, lines, vdd, rail=None, delay=SAMPLE_DELAY):
    """Bits of each line a delay after each rising edge that follows release.

    lines maps names to waveforms. A level between 20 % and 80 % of the rail
    at that moment reads UNDECIDED, as does every line while the rail is below
    half of vdd. Edges whose sample falls after the last time point are
    dropped. Returns (edges, {name: int8 array}).
    """
    if not lines:
        raise MeasureError("no line to sample")
    time = np.asarray(time, dtype=float)
    if rail is None:
        rail = np.full_like(time, vdd)
    checked = measure._check(time, clock, reset, rail, *lines.values())
    time, clock, reset, rail = checked[:4]
    waves = dict(zip(lines, checked[4:]))

    edges = clock_edges(time, clock, reset, vdd)
    edges = edges[edges + delay <= time[-1]]
    if edges.size == 0:
        raise MeasureError("the run ends before the first sample")
    at = edges + delay
    supply = np.interp(at, time, rail)
    dead = supply < vdd / 2

    bits = {}
    for name, wave in waves.items():
        fraction = np.interp(at, time, wave) / np.where(dead, 1.0, supply)
        value = np.full(at.size, UNDECIDED, dtype=np.int8)
        value[fraction >= HIGH_FRACTION] = 1
        value[fraction <= LOW_FRACTION] = 0
        value[dead] = UNDECIDED
        bits[name] = value
    return edges, bits


# ------------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------------

def mismatches(bits, expected, names):
    """Indices of the clocks at which any named line differs from expected.

    An undecided level counts as a difference. expected must cover every
    sampled clock.
    """
    missing = [name for name in names if name not in bits or name not in expected]
    if missing:
        raise MeasureError(f"no line {missing[0]}")
    clocks = len(bits[names[0]])
    wrong = np.zeros(clocks, dtype=bool)
    for name in names:
        if len(bits[name]) != clocks:
            raise MeasureError(f"line {name} has {len(bits[name])} samples, not {clocks}")
        if len(expected[name]) < clocks:
            raise MeasureError(f"the reference covers {len(expected[name])} of {clocks} clocks")
        wrong |= bits[name] != expected[name][:clocks]
    return [int(index) for index in np.nonzero(wrong)[0]]


def token_errors(bits, expected):
    """Clocks at which any select line or the slope differs from the RTL."""
    return len(mismatches(bits, expected, TOKEN_LINES))


def count_errors(bits, expected):
    """Clocks at which any of the 14 count bits differs from the RTL."""
    return len(mismatches(bits, expected, COUNT_LINES))


def listing(edges, bits, expected, names, limit=5):
    """One line for each of the first differing clocks."""
    lines = []
    for index in mismatches(bits, expected, names)[:limit]:
        parts = []
        for name in names:
            got = int(bits[name][index])
            want = int(expected[name][index])
            if got != want:
                parts.append(f"{name} {'?' if got == UNDECIDED else got} (RTL {want})")
        lines.append(f"clock {index + 1} at {edges[index] * 1e6:.4f} us: {', '.join(parts)}")
    return lines


def compare(time, clock, reset, lines, vdd, folder, div=0, rail=None, names=TOKEN_LINES):
    """Sample lines and compare them with the RTL over every clock.

    Returns (errors, edges, listing) for the named lines, which lines must hold.
    """
    edges, bits = sample(time, clock, reset, {name: lines[name] for name in names}, vdd, rail)
    expected = reference(folder, edges.size, div)
    wrong = mismatches(bits, expected, names)
    return len(wrong), edges, listing(edges, bits, expected, names)


# ------------------------------------------------------------------------------
# Rail
# ------------------------------------------------------------------------------

def rail_dip(time, rail, edges, before=1e-9, window=20e-9):
    """Largest fall of the rail below its level just before an edge, within window after it."""
    time = np.asarray(time, dtype=float)
    rail = np.asarray(rail, dtype=float)
    if rail.shape != time.shape or not np.all(np.isfinite(rail)):
        raise MeasureError("rail and time differ in length or hold a non-finite value")
    edges = np.asarray(edges, dtype=float)
    if edges.size == 0:
        raise MeasureError("no edge to read the rail at")
    dips = []
    for edge in edges:
        start = edge - before
        stop = edge + window
        if start < time[0] or stop > time[-1]:
            continue
        inside = rail[(time > edge) & (time < stop)]
        lowest = min(np.interp(edge, time, rail), np.interp(stop, time, rail), *inside)
        dips.append(np.interp(start, time, rail) - lowest)
    if not dips:
        raise MeasureError("no edge with the rail recorded around it")
    return measure.largest(dips)

#!/usr/bin/env python3
# ==============================================================================
# lag_table.py  Recommended fsel for each div code
# ==============================================================================

import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

CORNERS = ("tt", "slow", "fast")
CODES = range(14)
SETTINGS = range(4)
CUTOFFS = {0: "200 Hz", 1: "2 kHz", 2: "20 kHz", 3: "200 kHz"}
TOP_FREQUENCY = 39062.5
HALF_STEP_DEG = 360 / 128
WINDOW_DEG = (8.0, 35.0)
DC_PHASE_LIMIT_DEG = 1.0

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=(.*)$")


class LagTableError(Exception):
    pass


@dataclass(frozen=True)
class Reading:
    attenuation_db: float
    lag_deg: float
    image_db: float


@dataclass(frozen=True)
class Choice:
    code: int
    fsel: int
    inside: bool
    readings: dict


def frequency(code):
    return TOP_FREQUENCY / 2 ** code


# ------------------------------------------------------------------------------
# Reading a run
# ------------------------------------------------------------------------------

def parse_log(text, source="run log"):
    """Readings of every setting and code, with the half step added to the lag."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or not re.match(r"(att|lag|image|dc_gain|dc_phase)_f", match.group(1)):
            continue
        name, value = match.group(1), match.group(2).strip()
        try:
            number = float(value)
        except ValueError:
            raise LagTableError(f"{source}: unreadable figure: {line.strip()!r}") from None
        if not math.isfinite(number):
            raise LagTableError(f"{source}: {name} is not finite")
        if name in figures:
            raise LagTableError(f"{source}: {name} printed twice")
        figures[name] = number

    def take(name):
        if name not in figures:
            raise LagTableError(f"{source}: {name} missing")
        return figures[name]

    readings = {}
    for fsel in SETTINGS:
        dc_phase = take(f"dc_phase_f{fsel}_deg")
        if abs(dc_phase) > DC_PHASE_LIMIT_DEG:
            raise LagTableError(f"{source}: fsel {fsel} starts at {dc_phase} deg, not at DC")
        for code in CODES:
            readings[fsel, code] = Reading(
                attenuation_db=take(f"att_f{fsel}_d{code}_db"),
                lag_deg=take(f"lag_f{fsel}_d{code}_deg") + HALF_STEP_DEG,
                image_db=take(f"image_f{fsel}_d{code}_db"),
            )
    return readings


def find_log(folder):
    """The corner and run.log that signoff sim left in a run folder."""
    folder = Path(folder)
    logs = sorted(folder.glob("spec/lag/*/run.log"))
    if len(logs) != 1:
        raise LagTableError(f"{folder}: expected one spec/lag/CORNER/run.log, found {len(logs)}")
    return logs[0].parent.name, logs[0]


def read_runs(folders):
    runs = {}
    for folder in folders:
        corner, log = find_log(folder)
        if corner in runs:
            raise LagTableError(f"{folder}: corner {corner} given twice")
        runs[corner] = parse_log(log.read_text(), str(log))
    missing = [corner for corner in CORNERS if corner not in runs]
    if missing:
        raise LagTableError(f"no run at {', '.join(missing)}")
    extra = [corner for corner in runs if corner not in CORNERS]
    if extra:
        raise LagTableError(f"unexpected corner {', '.join(extra)}")
    return runs


# ------------------------------------------------------------------------------
# Choice of setting
# ------------------------------------------------------------------------------

def distance_outside(lags):
    """Largest distance of any lag from the window, zero when all are inside."""
    low, high = WINDOW_DEG
    return max(max(low - lag, lag - high, 0.0) for lag in lags)


def recommend(runs, code):
    """Lowest cutoff inside the window at every corner, else the closest."""
    scores = []
    for fsel in SETTINGS:
        lags = [runs[corner][fsel, code].lag_deg for corner in runs]
        scores.append((distance_outside(lags), fsel))
    inside = [fsel for distance, fsel in scores if distance == 0.0]
    if inside:
        fsel = min(inside)
    else:
        fsel = min(scores)[1]
    readings = {corner: runs[corner][fsel, code] for corner in runs}
    return Choice(code=code, fsel=fsel, inside=bool(inside), readings=readings)


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

def format_frequency(hertz):
    if hertz >= 1000:
        return f"{hertz / 1000:.4g} kHz"
    return f"{hertz:.4g} Hz"


def decimals(value, places):
    text = f"{value:.{places}f}"
    if text.startswith("-") and float(text) == 0:
        return text[1:]
    return text


def spread(values, places):
    return f"{decimals(min(values), places)} to {decimals(max(values), places)}"


def row(choice):
    tt = choice.readings["tt"]
    attenuations = [reading.attenuation_db for reading in choice.readings.values()]
    lags = [reading.lag_deg for reading in choice.readings.values()]
    note = ""
    if not choice.inside:
        side = "below" if min(lags) < WINDOW_DEG[0] else "above"
        note = f"no setting inside {WINDOW_DEG[0]:g} to {WINDOW_DEG[1]:g} deg, lag {side}"
    cells = [
        str(choice.code),
        format_frequency(frequency(choice.code)),
        str(choice.fsel),
        CUTOFFS[choice.fsel],
        decimals(tt.attenuation_db, 2),
        spread(attenuations, 2),
        decimals(tt.lag_deg, 1),
        spread(lags, 1),
        decimals(tt.image_db, 1),
        note,
    ]
    return "| " + " | ".join(cells) + " |"


def table(runs):
    header = [
        "div", "Frequency", "fsel", "Cutoff", "Attenuation tt (dB)",
        "Attenuation over corners (dB)", "Lag tt (deg)", "Lag over corners (deg)",
        "Image at 63 f, tt (dB)", "Note",
    ]
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += [row(recommend(runs, code)) for code in CODES]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Recommended fsel for each div code")
    parser.add_argument("folders", nargs="+", help="signoff sim run folders of benches/lag.toml")
    parser.add_argument("--output", help="Markdown file to write instead of stdout")
    args = parser.parse_args(argv)
    try:
        text = table(read_runs(args.folders))
    except (LagTableError, OSError) as error:
        print(f"lag_table: {error}", file=sys.stderr)
        return 1
    if args.output:
        Path(args.output).parent.mkdir(parents=True, exist_ok=True)
        Path(args.output).write_text(text)
    else:
        sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())

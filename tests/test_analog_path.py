# ==============================================================================
# test_analog_path.py  Known-answer tests of the analog path post script
# ==============================================================================

import math
import os

import numpy as np
import pytest

from riesine_tools import analog_path_post

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")

VDD = 1.8
FREQ = 39062.5
PERIOD = 1 / FREQ
RELEASE = 2e-6
WALK_START = RELEASE + 13.4e-6
STOP = RELEASE + 136e-6

# downward crossings at 26.2, 51.8, 77.4, 103.0 and 128.6 us after release
SETTLED = 0.1


def write_run(folder, amplitudes, stop=STOP):
    """Wave file of a sine whose amplitude changes at its downward crossings.

    amplitudes[0] holds up to the first downward crossing after the walk
    starts, amplitudes[k] over the k-th whole period after it, and the last
    entry from then on.
    """
    time = np.arange(0, stop, 10e-9)
    phase = 2 * math.pi * FREQ * (time - WALK_START)
    index = np.clip(np.floor((time - WALK_START) / PERIOD + 0.5), 0, len(amplitudes) - 1)
    amplitude = np.asarray(amplitudes)[index.astype(int)]
    sine = np.where(time < WALK_START, 0.9, 0.9 + amplitude * np.sin(phase))
    pd = np.where(time < RELEASE, VDD, 0.0)
    dac = np.full_like(time, 0.9)
    vdd = np.full_like(time, VDD)
    path = folder / analog_path_post.WAVE_FILE
    with open(path, "w") as handle:
        handle.write(" time v(vdd) v(pd) v(dac) v(sine)\n")
        for row in zip(time, vdd, pd, dac, sine):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    return path


def run(folder, capsys):
    assert analog_path_post.main(["analog_path_post", str(folder)]) == 0
    figures = {}
    for line in capsys.readouterr().out.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return figures


def test_known_drift(tmp_path, capsys):
    write_run(tmp_path, [0.12, 0.1005, 0.104, 0.102, SETTLED])
    figures = run(tmp_path, capsys)
    assert figures["reference_vpp_mv"] == pytest.approx(201.0, abs=0.05)
    assert figures["last_vpp_mv"] == pytest.approx(200.0, abs=0.05)
    assert figures["vpp_mv"] == figures["last_vpp_mv"]
    assert figures["reference_drift_pct"] == pytest.approx(0.5, abs=0.02)
    # the midline over the top bench's window sits above 0.9 V, so the
    # crossing comes early
    assert figures["reference_start_us"] == pytest.approx(26.2, abs=1.0)
    assert figures["freq_khz"] == pytest.approx(39.0625, abs=0.01)


def test_drift_sign_in_both_orders(tmp_path, capsys):
    write_run(tmp_path, [0.12, 0.1, 0.104, 0.102, 0.1005])
    low = run(tmp_path, capsys)
    assert low["reference_drift_pct"] == pytest.approx(-100 * 0.0005 / 0.1005, abs=0.02)
    write_run(tmp_path, [0.12, 0.1005, 0.104, 0.102, 0.1])
    high = run(tmp_path, capsys)
    assert high["reference_drift_pct"] == pytest.approx(0.5, abs=0.02)


def test_doubled_reference_reads_double(tmp_path, capsys):
    write_run(tmp_path, [0.12, 2 * SETTLED, 0.104, 0.102, SETTLED])
    figures = run(tmp_path, capsys)
    assert figures["reference_vpp_mv"] == pytest.approx(400.0, abs=0.1)
    assert figures["reference_drift_pct"] == pytest.approx(100.0, abs=0.1)


def test_run_short_of_three_periods_fails(tmp_path):
    write_run(tmp_path, [0.12, 0.1005, SETTLED], stop=RELEASE + 120e-6)
    assert analog_path_post.main(["analog_path_post", str(tmp_path)]) == 1


def test_missing_file_fails(tmp_path):
    assert analog_path_post.main(["analog_path_post", str(tmp_path)]) == 1


@pytest.mark.parametrize("case", ["analog_path_garbled.txt", "analog_path_no_sine.txt"])
def test_garbled_file_fails(tmp_path, case):
    with open(os.path.join(CASES, case)) as source:
        (tmp_path / analog_path_post.WAVE_FILE).write_text(source.read())
    assert analog_path_post.main(["analog_path_post", str(tmp_path)]) == 1


def test_release_never_seen_fails(tmp_path):
    path = write_run(tmp_path, [0.12, 0.1005, SETTLED])
    lines = path.read_text().splitlines()
    held = [lines[0]]
    for line in lines[1:]:
        fields = line.split()
        fields[2] = f"{VDD:.9e}"
        held.append(" ".join(fields))
    path.write_text("\n".join(held) + "\n")
    assert analog_path_post.main(["analog_path_post", str(tmp_path)]) == 1

# ==============================================================================
# test_spectrum.py  Known-answer tests of the spectrum and SFDR measurement
# ==============================================================================
# The spectrum_*.txt inputs are 256 samples of 4 periods of a 0.1 V sine with
# harmonics at known levels (the first comment line of each says which), and
# 16-sample files with one line spoilt.

import os
import subprocess
import sys

import numpy as np
import pytest

from riesine_tools import spectrum
from riesine_tools.spectrum import SpectrumError

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def case(name):
    return os.path.join(CASES, f"spectrum_{name}.txt")


def sfdr_of(name, periods=4):
    return spectrum.sfdr_db(spectrum.read_samples(case(name)), periods)


def test_third_harmonic_reads_its_level():
    sfdr, worst, fundamental = sfdr_of("h3")
    assert sfdr == pytest.approx(40.0, abs=0.1)
    assert worst == 12
    assert fundamental == pytest.approx(0.1, rel=1e-6)


def test_fundamental_reads_peak_volts_not_half_or_double():
    samples = spectrum.read_samples(case("h3"))
    amplitude = spectrum.amplitude_spectrum(samples, 4)
    assert amplitude.size == 129
    assert amplitude[4] == pytest.approx(0.1, rel=1e-6)
    assert amplitude[12] == pytest.approx(0.001, rel=1e-6)
    # doubling the samples doubles the reading, SFDR unchanged
    sfdr, worst, fundamental = spectrum.sfdr_db(2 * samples, 4)
    assert fundamental == pytest.approx(0.2, rel=1e-6)
    assert (round(sfdr, 3), worst) == (40.0, 12)


def test_nyquist_bin_is_not_doubled():
    samples = 0.1 * np.sin(2 * np.pi * 4 * np.arange(256) / 256) + 0.01 * (-1.0) ** np.arange(256)
    amplitude = spectrum.amplitude_spectrum(samples, 4)
    assert amplitude[128] == pytest.approx(0.01, rel=1e-9)
    assert spectrum.sfdr_db(samples, 4)[:2] == (pytest.approx(20.0, abs=1e-6), 128)


def test_swapped_bin_is_refused():
    # 5 periods in the file read as 4: bin 4 holds nothing, bin 5 the sine
    samples = spectrum.read_samples(case("5_periods"))
    with pytest.raises(SpectrumError, match=r"bin 4 \(.*\) is not the largest; bin 5 holds 0.1 V"):
        spectrum.sfdr_db(samples, 4)
    # the harmonic's bin named as the fundamental is refused the same way
    with pytest.raises(SpectrumError, match=r"bin 15 .* not the largest; bin 5"):
        spectrum.sfdr_db(samples, 15)
    # read with its own count it gives its own figure
    sfdr, worst, fundamental = spectrum.sfdr_db(samples, 5)
    assert (round(sfdr, 3), worst, round(fundamental, 6)) == (40.0, 15, 0.1)
    with pytest.raises(SpectrumError, match=r"bin 5 .* not the largest; bin 4"):
        sfdr_of("h3", 5)


@pytest.mark.parametrize("name, worst", [("h2_low", 12), ("h2_high", 8)])
def test_worst_of_two_spurs_either_order(name, worst):
    # -46 dBc and -52 dBc at the second and third harmonics, both ways round
    sfdr, bin_, fundamental = sfdr_of(name)
    assert sfdr == pytest.approx(46.0, abs=0.1)
    assert bin_ == worst
    assert fundamental == pytest.approx(0.1, rel=1e-6)


def test_dc_offset_is_ignored():
    # 0.9 V offset, nine times the fundamental, with a time column
    samples = spectrum.read_samples(case("h3_offset"))
    assert spectrum.amplitude_spectrum(samples, 4)[0] == pytest.approx(0.9, rel=1e-9)
    sfdr, worst, fundamental = spectrum.sfdr_db(samples, 4)
    plain = sfdr_of("h3")
    assert sfdr == pytest.approx(plain[0], abs=1e-4)
    assert worst == plain[1] == 12
    assert fundamental == pytest.approx(plain[2], rel=1e-7)


@pytest.mark.parametrize("name, message", [
    ("missing", "cannot read"),
    ("empty", "0 samples, at least 8 needed"),
    ("garbled", r"spectrum_garbled.txt:9: not a number: '7.000000000e-07 0.07x'"),
    ("ragged", r"spectrum_ragged.txt:9: ragged line"),
    ("nan", r"spectrum_nan.txt:9: non-finite value"),
    ("time_jitter", "time steps differ by more than 1e-06 of the mean step"),
    ("time_backwards", "time is not strictly increasing"),
])
def test_bad_files_are_refused(name, message):
    with pytest.raises(SpectrumError, match=message):
        spectrum.read_samples(case(name))


def test_zero_byte_and_short_files_are_refused(tmp_path):
    empty = tmp_path / "zero.txt"
    empty.write_text("")
    with pytest.raises(SpectrumError, match="0 samples"):
        spectrum.read_samples(str(empty))
    short = tmp_path / "short.txt"
    short.write_text("\n".join(["0.1", "-0.1"] * 3 + ["0.1"]) + "\n")
    with pytest.raises(SpectrumError, match="7 samples, at least 8 needed"):
        spectrum.read_samples(str(short))
    wide = tmp_path / "wide.txt"
    wide.write_text("# three columns\n" + "0 0.9 0.1\n" * 16)
    with pytest.raises(SpectrumError, match="wide.txt:2: 3 columns, one or two expected"):
        spectrum.read_samples(str(wide))


@pytest.mark.parametrize("late, accepted", [(0.5e-6, True), (2e-6, False)])
def test_time_step_tolerance(tmp_path, late, accepted):
    # the 8th of 16 times late by a fraction of the 100 ns step
    time = np.arange(16) * 100e-9
    time[7] += late * 100e-9
    path = tmp_path / "timed.txt"
    np.savetxt(path, np.column_stack([time, np.sin(np.pi * np.arange(16) / 4)]), fmt="%.17g")
    if accepted:
        assert spectrum.read_samples(str(path)).size == 16
    else:
        with pytest.raises(SpectrumError, match="time steps differ"):
            spectrum.read_samples(str(path))


@pytest.mark.parametrize("periods", [0, -4, 128, 129, 4.0, 2.5, True, "4", None])
def test_period_count_must_be_a_positive_integer_below_half(periods):
    samples = spectrum.read_samples(case("h3"))
    with pytest.raises(SpectrumError, match="period count"):
        spectrum.sfdr_db(samples, periods)


def test_period_count_just_below_half_is_measured():
    samples = np.cos(np.pi * 127 / 128 * np.arange(256)) + 1e-3 * np.cos(np.pi * np.arange(256) / 128)
    sfdr, worst, fundamental = spectrum.sfdr_db(samples, np.int64(127))
    assert (round(sfdr, 6), worst, round(fundamental, 9)) == (60.0, 1, 1.0)


def test_pure_sine_without_spur_is_refused():
    samples = np.tile([0.0, 1.0, 0.0, -1.0], 4)
    with pytest.raises(SpectrumError, match="no spur"):
        spectrum.sfdr_db(samples, 4)


def test_main_prints_name_value_lines(capsys):
    assert spectrum.main([case("h3_offset"), "--periods", "4"]) == 0
    out, err = capsys.readouterr()
    lines = out.splitlines()
    assert [line.split("=")[0] for line in lines] == ["sfdr_db", "fundamental_v"]
    assert float(lines[0].split("=")[1]) == pytest.approx(40.0, abs=0.1)
    assert float(lines[1].split("=")[1]) == pytest.approx(0.1, rel=1e-5)
    assert err == ""


def test_main_refuses_with_message_on_stderr(capsys):
    assert spectrum.main([case("5_periods"), "--periods", "4"]) == 1
    out, err = capsys.readouterr()
    assert out == ""
    assert err.startswith("spectrum: bin 4")


def test_module_runs_from_the_command_line():
    run = subprocess.run([sys.executable, "-m", "riesine_tools.spectrum", case("garbled"),
                          "--periods", "2"], cwd=ROOT, capture_output=True, text=True,
                         timeout=30)
    assert run.returncode == 1
    assert run.stdout == ""
    assert "not a number" in run.stderr

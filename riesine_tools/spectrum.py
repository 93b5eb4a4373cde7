# ==============================================================================
# spectrum.py  Amplitude spectrum and SFDR of the model's coherent samples
# ==============================================================================
"""Spectrum and SFDR of a coherently sampled sine.

    python3 -m riesine_tools.spectrum FILE --periods P

FILE holds one sample a line, taken once a clock over exactly P periods of the
sine; '#' lines are comments; a line is a value or 'time value'. With a
rectangular window the fundamental falls in bin P. Prints sfdr_db and
fundamental_v (peak volts), one figure a line; exits 1 with a message on stderr
when the file cannot give them.
"""

import argparse
import math
import operator
import sys

import numpy as np

MIN_SAMPLES = 8
TIME_TOLERANCE = 1e-6   # largest step departure from the mean step, relative


class SpectrumError(ValueError):
    """The samples cannot give the figure."""


def read_samples(path):
    """Values of a sample file, the last column of each data line."""
    try:
        with open(path) as handle:
            lines = handle.readlines()
    except OSError as error:
        raise SpectrumError(f"{path}: cannot read: {error.strerror}") from None
    rows = []
    width = None
    for number, line in enumerate(lines, 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        fields = text.split()
        if width is None:
            width = len(fields)
        if width not in (1, 2):
            raise SpectrumError(f"{path}:{number}: {width} columns, one or two expected")
        if len(fields) != width:
            raise SpectrumError(f"{path}:{number}: ragged line: {text!r}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise SpectrumError(f"{path}:{number}: not a number: {text!r}") from None
        if not all(math.isfinite(value) for value in row):
            raise SpectrumError(f"{path}:{number}: non-finite value: {text!r}")
        rows.append(row)
    if len(rows) < MIN_SAMPLES:
        raise SpectrumError(f"{path}: {len(rows)} samples, at least {MIN_SAMPLES} needed")
    data = np.array(rows)
    if width == 2:
        steps = np.diff(data[:, 0])
        mean = (data[-1, 0] - data[0, 0]) / (len(rows) - 1)
        if np.any(steps <= 0):
            raise SpectrumError(f"{path}: time is not strictly increasing")
        if np.max(np.abs(steps - mean)) > TIME_TOLERANCE * mean:
            raise SpectrumError(f"{path}: time steps differ by more than "
                                f"{TIME_TOLERANCE:g} of the mean step")
    return data[:, -1]


def _periods(samples, periods):
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or samples.size < MIN_SAMPLES:
        raise SpectrumError(f"at least {MIN_SAMPLES} samples needed")
    if not np.all(np.isfinite(samples)):
        raise SpectrumError("samples hold a non-finite value")
    try:
        if isinstance(periods, bool):
            raise TypeError
        periods = operator.index(periods)
    except TypeError:
        raise SpectrumError(f"period count {periods!r} is not an integer") from None
    if not 0 < periods < samples.size / 2:
        raise SpectrumError(f"period count {periods} is not between 1 and "
                            f"{samples.size} / 2, exclusive")
    return samples, periods


def amplitude_spectrum(samples, periods):
    """Single-sided peak amplitude of each bin, rectangular window.

    Bin k holds k cycles over the record; bin 0 is the mean and a Nyquist
    bin, for even N, is not doubled.
    """
    samples, periods = _periods(samples, periods)
    size = samples.size
    amplitude = np.abs(np.fft.rfft(samples)) * (2 / size)
    amplitude[0] /= 2
    if size % 2 == 0:
        amplitude[-1] /= 2
    return amplitude


def sfdr_db(samples, periods):
    """(SFDR in dB, worst spur bin, fundamental peak amplitude).

    The fundamental is bin `periods`; every other bin but DC is a spur. Refuses
    a fundamental that is not strictly the largest bin.
    """
    amplitude = amplitude_spectrum(samples, periods)
    fundamental = float(amplitude[periods])
    spurs = amplitude.copy()
    spurs[0] = 0.0
    spurs[periods] = 0.0
    worst = int(np.argmax(spurs))
    if not fundamental > spurs[worst]:
        raise SpectrumError(f"bin {periods} ({fundamental:.4g} V) is not the largest; "
                            f"bin {worst} holds {spurs[worst]:.4g} V")
    if spurs[worst] == 0:
        raise SpectrumError("no spur above zero: SFDR is unbounded")
    return 20 * math.log10(fundamental / spurs[worst]), worst, fundamental


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m riesine_tools.spectrum",
                                     description="SFDR of coherent samples.")
    parser.add_argument("file")
    parser.add_argument("--periods", type=int, required=True,
                        help="whole periods of the sine in the record")
    args = parser.parse_args(argv)
    try:
        sfdr, _, fundamental = sfdr_db(read_samples(args.file), args.periods)
    except SpectrumError as error:
        sys.stderr.write(f"spectrum: {error}\n")
        return 1
    print(f"sfdr_db={sfdr:.6g}")
    print(f"fundamental_v={fundamental:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

# ==============================================================================
# measure.py  Frequency, amplitude, lag and wake-up of the top bench
# ==============================================================================
"""Figures of the top bench from its sampled waveforms.

Every function takes numpy arrays on one uniform or non-uniform time base and
raises MeasureError when the waveform does not hold what the figure needs.
"""

import math

import numpy as np


class MeasureError(ValueError):
    """The waveform cannot give the figure."""


def _check(time, *signals):
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 4:
        raise MeasureError("too few samples")
    if not np.all(np.isfinite(time)) or np.any(np.diff(time) <= 0):
        raise MeasureError("time is not strictly increasing")
    out = [time]
    for signal in signals:
        signal = np.asarray(signal, dtype=float)
        if signal.shape != time.shape:
            raise MeasureError("signal and time differ in length")
        if not np.all(np.isfinite(signal)):
            raise MeasureError("signal holds a non-finite value")
        out.append(signal)
    return out


def crossings(time, signal, level, direction):
    """Interpolated times where signal passes level, direction +1 or -1."""
    time, signal = _check(time, signal)
    if direction not in (1, -1):
        raise MeasureError("direction must be +1 or -1")
    above = signal > level
    if direction > 0:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0 = signal[index]
    v1 = signal[index + 1]
    fraction = (level - v0) / (v1 - v0)
    return time[index] + fraction * (time[index + 1] - time[index])


def release_time(time, pd, vdd):
    """First falling edge of pd through half the supply."""
    edges = crossings(time, pd, vdd / 2, -1)
    if edges.size == 0:
        raise MeasureError("pd is never released")
    return float(edges[0])


def reentry_time(time, pd, vdd, after):
    """First rising edge of pd through half the supply after a time."""
    edges = crossings(time, pd, vdd / 2, 1)
    edges = edges[edges > after]
    if edges.size == 0:
        return float(time[-1])
    return float(edges[0])


def periods(time, sine, start, stop, level=None, direction=1):
    """Crossings of the midline between start and stop, upward unless direction is -1.

    The midline is the mean of the sine over the window unless given.
    """
    time, sine = _check(time, sine)
    window = (time >= start) & (time <= stop)
    if np.count_nonzero(window) < 4:
        raise MeasureError("window holds too few samples")
    if level is None:
        level = float(np.mean(sine[window]))
    edges = crossings(time[window], sine[window], level, direction)
    return edges, level


def last_periods(time, sine, start, stop, count, direction=1):
    """The last count whole periods before stop, as crossing times in one direction."""
    edges, level = periods(time, sine, start, stop, direction=direction)
    if edges.size < count + 1:
        raise MeasureError(f"fewer than {count} whole periods in the window")
    return edges[-(count + 1):], level


def frequency(edges):
    """Mean frequency from successive upward crossings."""
    edges = np.asarray(edges, dtype=float)
    if edges.size < 2:
        raise MeasureError("need two crossings for a frequency")
    return (edges.size - 1) / (edges[-1] - edges[0])


def fitted_frequency(time, sine, begin, end, guess, harmonics=3, iterations=40):
    """Frequency of a least-squares sine fit over [begin, end].

    The fit is the four-parameter sine fit of IEEE Std 1057 (offset, cosine and
    sine amplitudes, frequency) with the second to the given harmonic added at
    multiples of the same frequency, so that the waveform's distortion does
    not pull the fundamental over a span that is not a whole number of
    periods. A drift of the midline still moves it. It starts from guess,
    takes Gauss-Newton steps in the frequency, and weights each sample by its
    share of the time base. It reads every sample of the span instead of two
    crossings, so a millivolt of simulator noise at a crossing moves it less. The span must hold at least one
    period of guess, the fundamental must be the largest term of the fit, and
    the result must stay within 20 % of guess.
    """
    time, sine = _check(time, sine)
    if not (guess > 0 and math.isfinite(guess)):
        raise MeasureError("the frequency guess must be positive")
    if end - begin < 1 / guess:
        raise MeasureError("the fit span holds less than one period")
    inside = (time >= begin) & (time <= end)
    if np.count_nonzero(inside) < 8 * harmonics:
        raise MeasureError("too few samples for a sine fit")
    centred = time[inside] - 0.5 * (begin + end)
    values = sine[inside]
    root_weights = np.sqrt(np.gradient(time[inside]))[:, None]
    orders = np.arange(1, harmonics + 1)
    omega = 2 * math.pi * guess
    for _ in range(iterations):
        angle = omega * np.outer(centred, orders)
        basis = np.column_stack([np.cos(angle), np.sin(angle), np.ones_like(centred)])
        weights = np.linalg.lstsq(basis * root_weights, values * root_weights[:, 0],
                                  rcond=None)[0]
        cosine_parts = weights[:harmonics]
        sine_parts = weights[harmonics:2 * harmonics]
        if math.hypot(cosine_parts[0], sine_parts[0]) < 1e-9:
            raise MeasureError("the fit span holds no sine")
        slope = ((np.cos(angle) * sine_parts - np.sin(angle) * cosine_parts) * orders).sum(axis=1)
        jacobian = np.column_stack([basis, slope * centred])
        residual = values - basis @ weights
        step = np.linalg.lstsq(jacobian * root_weights, residual * root_weights[:, 0],
                               rcond=None)[0][-1]
        omega += step
        if abs(step) <= 1e-10 * abs(omega):
            break
    else:
        raise MeasureError("the sine fit did not converge")
    amplitudes = np.hypot(cosine_parts, sine_parts)
    if np.argmax(amplitudes) != 0:
        raise MeasureError("a harmonic of the fit outweighs its fundamental")
    frequency = omega / (2 * math.pi)
    if abs(frequency / guess - 1) > 0.2:
        raise MeasureError("the sine fit left 20 % of its guess")
    return frequency


def peak_to_peak(time, sine, edges):
    """Mean of max minus min over each period between the crossings."""
    time, sine = _check(time, sine)
    spans = []
    for begin, end in zip(edges[:-1], edges[1:]):
        inside = (time >= begin) & (time < end)
        if np.count_nonzero(inside) < 4:
            raise MeasureError("a period holds too few samples")
        spans.append(np.max(sine[inside]) - np.min(sine[inside]))
    if not spans:
        raise MeasureError("no whole period")
    return float(np.mean(spans))


def mean_over(time, signal, begin, end):
    """Time-weighted mean of signal over [begin, end], interpolated at both ends."""
    time, signal = _check(time, signal)
    if not (time[0] <= begin < end <= time[-1]):
        raise MeasureError("the span is empty or lies outside the waveform")
    inside = (time > begin) & (time < end)
    if np.count_nonzero(inside) < 4:
        raise MeasureError("the span holds too few samples")
    points = np.concatenate(([begin], time[inside], [end]))
    values = np.concatenate(([np.interp(begin, time, signal)], signal[inside],
                             [np.interp(end, time, signal)]))
    area = np.sum(np.diff(points) * (values[:-1] + values[1:])) / 2
    return float(area / (end - begin))


def fundamental_phase(time, sine, begin, end):
    """Phase of the fundamental over one or more whole periods [begin, end).

    Returns (amplitude, phase) with sine ~ amplitude * cos(2 pi f (t - begin) + phase),
    where f is taken as one period over the span divided by its periods.
    """
    time, sine = _check(time, sine)
    inside = (time >= begin) & (time <= end)
    if np.count_nonzero(inside) < 16:
        raise MeasureError("too few samples for the fundamental")
    t = time[inside]
    v = sine[inside]
    span = end - begin
    omega = 2 * math.pi / span
    weights = np.gradient(t)
    cosine_part = np.sum(v * np.cos(omega * (t - begin)) * weights) * 2 / span
    sine_part = np.sum(v * np.sin(omega * (t - begin)) * weights) * 2 / span
    amplitude = math.hypot(cosine_part, sine_part)
    phase = math.atan2(-sine_part, cosine_part)
    return amplitude, phase


def lag_degrees(time, sine, cosine, vdd, edges):
    """Lag from each cosine edge to the next sine extreme, in degrees.

    A falling cosine edge is paired with the next maximum, a rising edge with
    the next minimum. The extremes come from the fundamental over each period.
    """
    time, sine, cosine = _check(time, sine, cosine)
    lags = []
    falls = crossings(time, cosine, vdd / 2, -1)
    rises = crossings(time, cosine, vdd / 2, 1)
    for begin, end in zip(edges[:-1], edges[1:]):
        period = end - begin
        _, phase = fundamental_phase(time, sine, begin, end)
        peak = begin + ((-phase) % (2 * math.pi)) / (2 * math.pi) * period
        trough = peak + period / 2
        for edge in falls[(falls >= begin) & (falls < end)]:
            lags.append(((peak - edge) % period) / period * 360)
        for edge in rises[(rises >= begin) & (rises < end)]:
            lags.append(((trough - edge) % period) / period * 360)
    if not lags:
        raise MeasureError("no cosine edge inside the measured periods")
    return float(np.mean(lags))


def wake_up(time, sine, release, stop, settled_vpp, level, period, tolerance=0.02):
    """Time from release to the end of the first period within tolerance.

    Each upward crossing of the settled midline after release ends a period of
    the settled length, and every later period up to stop must stay within
    tolerance as well. A period that would start before release is skipped.
    """
    time, sine = _check(time, sine)
    if settled_vpp <= 0 or period <= 0:
        raise MeasureError("settled amplitude and period must be positive")
    edges, _ = periods(time, sine, release, stop, level=level)
    edges = edges[edges - period >= release]
    if edges.size == 0:
        raise MeasureError("no whole period after release")
    spans = []
    for end in edges:
        inside = (time >= end - period) & (time < end)
        spans.append(np.max(sine[inside]) - np.min(sine[inside]))
    good = [abs(span / settled_vpp - 1) <= tolerance for span in spans]
    for index in range(len(good)):
        if all(good[index:]):
            return float(edges[index] - release)
    raise MeasureError("the amplitude never settles within tolerance")


def largest(values):
    """The largest of several readings of one figure."""
    values = [float(value) for value in values]
    if not values or not all(math.isfinite(value) for value in values):
        raise MeasureError("no finite value to pick from")
    return max(values)

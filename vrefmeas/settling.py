"""Settling, final value and ripple of a sampled reference."""

import numpy as np

from .waveform import MeasureError


def window(time, values, start, stop):
    """The samples from start to stop, which must lie inside the record."""
    if stop <= start:
        raise MeasureError(f"empty window from {start} to {stop}")
    if start < time[0] or stop > time[-1] * (1 + 1e-9):
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the record {time[0]:g} to {time[-1]:g} s")
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 2:
        raise MeasureError(f"too few samples from {start:g} to {stop:g} s")
    return time[inside], values[inside]


def average(time, values, start, stop):
    """Time average over the window, by the trapezoid rule (ngspice's steps are uneven)."""
    times, samples = window(time, values, start, stop)
    return float(np.trapezoid(samples, times) / (times[-1] - times[0]))


# Largest change between the last two cycle means of a record that has settled
DRIFT = 0.05e-3


def cycle_means(time, values, period, start):
    """Means of the whole cycles from start to the end of the record."""
    count = int((time[-1] - start) / period * (1 + 1e-9))
    return [average(time, values, start + index * period, start + (index + 1) * period) for index in range(count)]


def final_value(time, values, period, cycles, drift=DRIFT):
    """Average over the last whole cycles of the record.

    Fails where the last two cycle means differ by more than drift, because the record then ends
    before the values have settled.
    """
    stop = time[-1]
    before, last = cycle_means(time, values, period, stop - 2 * period)
    if abs(last - before) > drift:
        raise MeasureError(f"the record ends before it settles: its last two cycle means differ by "
                           f"{abs(last - before) * 1e3:.3f} mV, more than {drift * 1e3:g} mV")
    return average(time, values, stop - cycles * period, stop)


def ripple(time, values, period, cycles):
    """Peak-to-peak excursion over the last whole cycles of the record."""
    _, samples = window(time, values, time[-1] - cycles * period, time[-1])
    return float(samples.max() - samples.min())


def settling_time(time, values, final, band, start):
    """Time from start until the values stay within final * (1 +- band) to the end of the record.

    Fails where the values never enter the band, or leave it again in the last sample.
    """
    if band <= 0:
        raise MeasureError("the band must be positive")
    outside = np.abs(values - final) > abs(final) * band
    after = time >= start
    if outside[-1]:
        raise MeasureError("the record ends outside the settling band")
    late = np.nonzero(outside & after)[0]
    if late.size == 0:
        return 0.0
    last = late[-1]
    # Interpolate the band crossing between the last sample outside and the next one inside.
    edge = final + np.sign(values[last] - final) * abs(final) * band
    crossing = time[last] + (edge - values[last]) * (time[last + 1] - time[last]) / (values[last + 1] - values[last])
    return float(crossing - start)


def first_rise(time, values, threshold, start=0.0):
    """Time of the first upward crossing of threshold after start."""
    above = values >= threshold
    candidates = np.nonzero(above[1:] & ~above[:-1] & (time[1:] > start))[0]
    if candidates.size == 0:
        raise MeasureError(f"the signal never rises through {threshold:g} after {start:g} s")
    index = candidates[0]
    return float(time[index] + (threshold - values[index]) * (time[index + 1] - time[index]) / (values[index + 1] - values[index]))

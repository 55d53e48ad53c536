"""Phase margin of a loop gain."""

import numpy as np

from .waveform import MeasureError


def phase_margin(frequency, loop):
    """Phase margin in degrees at the first unity crossing of the complex loop gain.

    The phase is unwrapped from the lowest frequency, where the loop gain of a stable negative-feedback loop
    is positive and real, so a phase lag of 90 degrees gives a margin of 90.
    """
    frequency, loop = np.asarray(frequency, float), np.asarray(loop, complex)
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("the frequencies must rise")
    magnitude = np.abs(loop)
    if magnitude[0] <= 1:
        raise MeasureError(f"the loop gain is {magnitude[0]:.3g} at the lowest frequency, so it never crosses unity from above")
    if loop[0].real <= 0:
        raise MeasureError("the loop gain is not positive at the lowest frequency: the feedback is not negative")
    below = np.nonzero(magnitude <= 1)[0]
    if below.size == 0:
        raise MeasureError("the loop gain never falls to unity")
    index = below[0]
    phase = np.degrees(np.unwrap(np.angle(loop)))
    # Interpolate the crossing on a log frequency scale.
    low, high = np.log10(magnitude[index - 1]), np.log10(magnitude[index])
    share = low / (low - high) if low != high else 0.0
    crossing_phase = phase[index - 1] + share * (phase[index] - phase[index - 1])
    return float(180.0 + crossing_phase)


def unity_frequency(frequency, loop):
    """Frequency of the first unity crossing, interpolated on log scales."""
    magnitude = np.abs(np.asarray(loop, complex))
    below = np.nonzero(magnitude <= 1)[0]
    if below.size == 0 or below[0] == 0:
        raise MeasureError("the loop gain does not cross unity from above")
    index = below[0]
    low, high = np.log10(magnitude[index - 1]), np.log10(magnitude[index])
    share = low / (low - high)
    logs = np.log10(frequency[index - 1]) + share * (np.log10(frequency[index]) - np.log10(frequency[index - 1]))
    return float(10 ** logs)

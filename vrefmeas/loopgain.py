"""Phase margin and operating point of a loop gain."""

from pathlib import Path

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


# Operating-point bounds of the loop-gain deck
OUTPUT_RANGE = (0.3, 0.9)  # out and N, volts
VREF_OFFSET = 0.05  # VREF against out, volts
OTA_UNITS = {False: 13, True: 25}  # OTA supply current in bias units, boost low and high
OTA_FACTOR = 1.5
POINT = ("out_v", "n_v", "vref_v", "ota_ua", "unit_na")


def read_point(path):
    """The operating point printed by the deck, one "name = value" line for each of POINT."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    point = {}
    for line in path.read_text().splitlines():
        if not line.strip():
            continue
        name, equals, value = line.partition("=")
        try:
            point[name.strip()] = float(value)
        except ValueError:
            raise MeasureError(f"{path} is garbled: {line!r}") from None
        if not equals or not np.isfinite(point[name.strip()]):
            raise MeasureError(f"{path} is garbled: {line!r}")
    if sorted(point) != sorted(POINT):
        raise MeasureError(f"{path} holds {', '.join(sorted(point)) or 'nothing'}, not {', '.join(POINT)}")
    return point


def check_point(point, boosted):
    """Fail where the operating point is not the one the circuit is designed for.

    The OTA draws its tail, three times the excess of each half current over its fixed share in
    the two mirror outputs, and one unit for the cascode bias. That is 13 bias units with boost low
    (tail 6, fixed share 2 a side) and 25 with boost high (tail 12, fixed share 4 a side).
    """
    low, high = OUTPUT_RANGE
    for name in ("out_v", "n_v"):
        if not low <= point[name] <= high:
            raise MeasureError(f"{name} is {point[name]:.4g} V, outside {low:g} V to {high:g} V")
    offset = point["vref_v"] - point["out_v"]
    if abs(offset) > VREF_OFFSET:
        raise MeasureError(f"VREF is {offset * 1e3:.1f} mV from out, more than {VREF_OFFSET * 1e3:g} mV")
    if not point["unit_na"] > 0:
        raise MeasureError(f"the bias unit carries {point['unit_na']:.3g} nA")
    units = point["ota_ua"] * 1e3 / point["unit_na"]
    designed = OTA_UNITS[boosted]
    if not designed / OTA_FACTOR <= units <= designed * OTA_FACTOR:
        raise MeasureError(f"the OTA draws {units:.3g} bias units against {designed} designed")

"""Output noise estimate from a .noise run."""

import numpy as np

from .waveform import MeasureError

BOLTZMANN = 1.380649e-23

# Capacitor units of vref_core (5 um x 5 um cap_cmim, C_A's last unit 5 um x 2.5 um)
FEEDBACK_UNITS = 16
AMPLIFY_UNITS = 6
AMPLIFY_HALVES = 1
DELTA_UNITS = 48


def thermal_energy(temperature):
    """kT in joules at a temperature in degrees Celsius."""
    kelvin = temperature + 273.15
    if not kelvin > 0:
        raise MeasureError(f"the temperature {temperature} C is not a temperature")
    return BOLTZMANN * kelvin


def _spectrum(frequency, density):
    frequency, density = np.asarray(frequency, float), np.asarray(density, float)
    if frequency.shape != density.shape or frequency.size < 2:
        raise MeasureError("the noise spectrum needs two or more points, one density for each frequency")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise MeasureError("the frequencies of the noise spectrum must be positive and rise")
    if not np.all(np.isfinite(density)) or np.any(density <= 0):
        raise MeasureError("the noise density holds values that are not positive numbers")
    return frequency, density


def band_rms(frequency, density, low, high):
    """RMS of a density in V/rtHz from low to high, by the trapezoid rule on the power.

    The band must lie inside the record.
    """
    frequency, density = _spectrum(frequency, density)
    if not 0 < low < high:
        raise MeasureError(f"the band {low:g} Hz to {high:g} Hz is empty")
    if low < frequency[0] * (1 - 1e-9) or high > frequency[-1] * (1 + 1e-9):
        raise MeasureError(f"the band {low:g} Hz to {high:g} Hz lies outside the record {frequency[0]:g} Hz to {frequency[-1]:g} Hz")
    inside = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    return float(np.sqrt(np.trapezoid(density[inside] ** 2, frequency[inside])))


def spot(frequency, density, at):
    """The density at one frequency, interpolated on log scales."""
    frequency, density = _spectrum(frequency, density)
    if not frequency[0] <= at <= frequency[-1]:
        raise MeasureError(f"{at:g} Hz lies outside the record {frequency[0]:g} Hz to {frequency[-1]:g} Hz")
    return float(10 ** np.interp(np.log10(at), np.log10(frequency), np.log10(density)))


def capacitance(frequency, voltage):
    """Capacitance to ground of a node driven by 1 A of AC current, from its complex voltage."""
    voltage = complex(voltage)
    if voltage == 0 or not np.isfinite(voltage):
        raise MeasureError(f"the capacitor node reads {voltage}")
    farads = (1 / voltage).imag / (2 * np.pi * frequency)
    if not farads > 0:
        raise MeasureError(f"the capacitor node gives {farads:.3g} F")
    return float(farads)


def sampled_ktc(energy, farads):
    """RMS voltage that a switch leaves on a capacitor when it opens."""
    return float(np.sqrt(energy / farads))


def core_ktc(energy, unit, half):
    """RMS charge noise that the reset switch leaves on the summing node, at the output.

    The summing node holds C_A, C_B and C_F when reset opens, so it keeps kT (C_A + C_B + C_F) of
    charge variance, which the amplify phase puts on C_F.
    """
    feedback = FEEDBACK_UNITS * unit
    total = (FEEDBACK_UNITS + AMPLIFY_UNITS + DELTA_UNITS) * unit + AMPLIFY_HALVES * half
    return float(np.sqrt(energy * total) / feedback)


def resistor_ratio(energy, output, input):
    """Output noise power of a lone resistor driven by a current against 4kTR.

    The resistance is the gain from the input current to the output voltage, so output over input.
    """
    output, input = np.asarray(output, float), np.asarray(input, float)
    if not np.all(np.isfinite(output)) or not np.all(np.isfinite(input)) or np.any(input <= 0) or np.any(output <= 0):
        raise MeasureError("the resistor check holds no noise, or values that are not numbers")
    resistance = output / input
    return float(np.median(output ** 2 / (4 * energy * resistance)))

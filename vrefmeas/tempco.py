"""Box-method temperature coefficient."""

import numpy as np

from .waveform import MeasureError


def box_ppm(temperatures, voltages):
    """(max - min) / (mean * (T_max - T_min)) in ppm/C, over at least three distinct temperatures."""
    temperatures, voltages = np.asarray(temperatures, float), np.asarray(voltages, float)
    if temperatures.shape != voltages.shape or len(set(temperatures)) < 3:
        raise MeasureError("the box method needs a voltage at each of three or more temperatures")
    if not np.all(np.isfinite(voltages)) or np.any(voltages <= 0):
        raise MeasureError("a voltage of the sweep is missing or not positive")
    span = temperatures.max() - temperatures.min()
    return float((voltages.max() - voltages.min()) / (voltages.mean() * span) * 1e6)

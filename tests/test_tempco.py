import numpy as np
import pytest

from vrefmeas import tempco
from vrefmeas.waveform import MeasureError

TEMPERATURES = [0, 21.25, 42.5, 63.75, 85]


def test_a_linear_drift_of_one_millivolt_per_85_kelvin():
    volts = [0.620 + 0.001 * t / 85 for t in TEMPERATURES]
    assert tempco.box_ppm(TEMPERATURES, volts) == pytest.approx(0.001 / (0.6205 * 85) * 1e6, rel=1e-9)


def test_a_curved_sweep_uses_its_extremes_in_either_order():
    bowed = [0.6200, 0.6212, 0.6215, 0.6211, 0.6199]
    expected = (0.6215 - 0.6199) / (np.mean(bowed) * 85) * 1e6
    assert tempco.box_ppm(TEMPERATURES, bowed) == pytest.approx(expected)
    assert tempco.box_ppm(TEMPERATURES[::-1], bowed[::-1]) == pytest.approx(expected)
    assert tempco.box_ppm(TEMPERATURES, bowed[::-1]) == pytest.approx(expected)


def test_the_figure_is_never_negative_for_a_falling_sweep():
    volts = [0.621 - 0.0005 * index for index in range(5)]
    assert tempco.box_ppm(TEMPERATURES, volts) > 0


def test_too_few_temperatures_or_a_missing_voltage_fail():
    with pytest.raises(MeasureError):
        tempco.box_ppm([0, 85], [0.62, 0.621])
    with pytest.raises(MeasureError):
        tempco.box_ppm(TEMPERATURES, [0.62, 0.62, float("nan"), 0.62, 0.62])

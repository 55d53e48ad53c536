import numpy as np
import pytest

from vrefmeas import loopgain
from vrefmeas.waveform import MeasureError

FREQUENCY = np.logspace(1, 9, 801)


def two_poles(gain=1000.0, first=1e3, second=1e6):
    s = 1j * FREQUENCY
    return gain / ((1 + s / first) * (1 + s / second))


def analytic_margin(gain=1000.0, first=1e3, second=1e6):
    from scipy.optimize import brentq

    magnitude = lambda f: gain / np.sqrt((1 + (f / first) ** 2) * (1 + (f / second) ** 2)) - 1
    crossing = brentq(magnitude, first, 1e9)
    return 180 - np.degrees(np.arctan(crossing / first) + np.arctan(crossing / second)), crossing


def test_two_pole_loop_matches_the_analytic_margin():
    expected, crossing = analytic_margin()
    assert loopgain.phase_margin(FREQUENCY, two_poles()) == pytest.approx(expected, abs=0.3)
    assert loopgain.unity_frequency(FREQUENCY, two_poles()) == pytest.approx(crossing, rel=0.01)


def test_a_closer_second_pole_lowers_the_margin():
    wide, _ = analytic_margin(second=10e6)
    close, _ = analytic_margin(second=0.5e6)
    assert loopgain.phase_margin(FREQUENCY, two_poles(second=10e6)) == pytest.approx(wide, abs=0.3)
    assert loopgain.phase_margin(FREQUENCY, two_poles(second=0.5e6)) == pytest.approx(close, abs=0.3)
    assert close < 60 < wide


def test_positive_feedback_fails():
    with pytest.raises(MeasureError):
        loopgain.phase_margin(FREQUENCY, -two_poles())


def test_a_loop_below_unity_fails():
    with pytest.raises(MeasureError):
        loopgain.phase_margin(FREQUENCY, two_poles(gain=0.5))


def test_falling_frequencies_fail():
    with pytest.raises(MeasureError):
        loopgain.phase_margin(FREQUENCY[::-1], two_poles()[::-1])

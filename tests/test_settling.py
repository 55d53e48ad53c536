import numpy as np
import pytest

from vrefmeas import settling
from vrefmeas.waveform import MeasureError


def exponential(final=0.62, tau=2e-6, start=1e-6, stop=40e-6, step=1e-9):
    time = np.arange(0, stop + step / 2, step)
    values = np.where(time < start, 0.0, final * (1 - np.exp(-(time - start) / tau)))
    return time, values


def test_settling_of_an_exponential_is_tau_ln_200():
    time, values = exponential()
    measured = settling.settling_time(time, values, 0.62, 0.005, 1e-6)
    assert measured == pytest.approx(2e-6 * np.log(200), rel=1e-3)


def test_settling_counts_from_the_start_given():
    time, values = exponential(start=3e-6)
    assert settling.settling_time(time, values, 0.62, 0.005, 3e-6) == pytest.approx(2e-6 * np.log(200), rel=1e-3)


def test_settling_catches_an_overshoot_from_above():
    time = np.linspace(0, 20e-6, 20001)
    values = 0.62 * (1 + 0.05 * np.exp(-time / 1e-6))
    assert settling.settling_time(time, values, 0.62, 0.005, 0.0) == pytest.approx(1e-6 * np.log(10), rel=1e-3)


def test_settling_takes_the_last_exit_not_the_first_entry():
    time = np.linspace(0, 10e-6, 10001)
    values = np.full_like(time, 0.62)
    values[(time > 4e-6) & (time < 5e-6)] = 0.60
    assert settling.settling_time(time, values, 0.62, 0.005, 0.0) == pytest.approx(5e-6, abs=2e-9)


def test_a_record_that_ends_outside_the_band_fails():
    time, values = exponential(stop=5e-6)
    with pytest.raises(MeasureError):
        settling.settling_time(time, values, 0.62, 0.005, 1e-6)


def test_ripple_and_final_value_over_whole_cycles():
    time = np.linspace(0, 40e-6, 400001)
    values = 0.62 + 0.001 * np.sin(2 * np.pi * time / 4e-6) + 0.0005
    assert settling.final_value(time, values, 4e-6, 2) == pytest.approx(0.6205, abs=1e-7)
    assert settling.ripple(time, values, 4e-6, 2) == pytest.approx(0.002, rel=1e-4)


def test_ripple_is_the_same_whichever_extreme_comes_first():
    time = np.linspace(0, 8e-6, 8001)
    rising = 0.62 + np.where(time < 4e-6, -0.001, 0.0015)
    falling = 0.62 + np.where(time < 4e-6, 0.0015, -0.001)
    assert settling.ripple(time, rising, 4e-6, 2) == pytest.approx(0.0025)
    assert settling.ripple(time, falling, 4e-6, 2) == pytest.approx(0.0025)


def test_a_window_longer_than_the_record_fails():
    time, values = exponential(stop=5e-6)
    with pytest.raises(MeasureError):
        settling.final_value(time, values, 4e-6, 2)


def test_first_rise_finds_the_edge_and_not_the_fall():
    time = np.linspace(0, 10e-6, 10001)
    values = np.where((time > 2e-6) & (time < 6e-6), 1.2, 0.0)
    assert settling.first_rise(time, values, 0.6) == pytest.approx(2e-6, abs=2e-9)
    assert settling.first_rise(time, values[::-1], 0.6) == pytest.approx(4e-6, abs=2e-9)


def test_first_rise_of_a_flat_signal_fails():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(MeasureError):
        settling.first_rise(time, np.zeros_like(time), 0.6)


def test_cycle_means_of_a_staircase():
    time = np.linspace(0, 12e-6, 12001)
    values = np.floor(time / 4e-6) * 0.001
    means = settling.cycle_means(time, values, 4e-6, 0.0)
    assert means == pytest.approx([0.0, 0.001, 0.002], abs=2e-6)


def test_final_value_refuses_a_drift_in_either_direction():
    time = np.linspace(0, 40e-6, 40001)
    for sign in (1, -1):
        drifting = 0.62 + sign * 0.06e-3 * time / 4e-6
        with pytest.raises(MeasureError, match="last two cycle means"):
            settling.final_value(time, drifting, 4e-6, 1)
        slow = 0.62 + sign * 0.04e-3 * time / 4e-6
        assert settling.final_value(time, slow, 4e-6, 1) == pytest.approx(0.62 + sign * 0.04e-3 * 9.5, abs=1e-9)

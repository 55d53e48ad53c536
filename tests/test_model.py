from pathlib import Path

import numpy as np
import pytest

from vrefmeas import fit, modelbench
from vrefmeas.waveform import MeasureError

CASES = Path(__file__).parent / "cases"
UNIT, HALF = (5e-6, 5e-6), (5e-6, 2.5e-6)
FARADS = {UNIT: 40e-15, HALF: 20e-15}


def extracted():
    return (CASES / "core_extracted.spice").read_text()


def test_capacitors_are_grouped_by_their_plate():
    mim, wiring = fit.core_capacitors(extracted())
    assert sorted(mim["bf"]) == [UNIT, UNIT]
    assert sorted(mim["ba"]) == [HALF, UNIT]
    assert "VSS" not in mim
    assert wiring["VSS"] == pytest.approx(50e-15)
    assert wiring["out"] == pytest.approx(4e-18)


def test_wiring_joins_the_capacitor_it_lies_beside():
    c = fit.summing_node(*fit.core_capacitors(extracted()), FARADS)
    assert c["C_F"] == pytest.approx(81e-15)
    assert c["C_A"] == pytest.approx(60e-15)
    assert c["C_B"] == pytest.approx(42.5e-15)
    assert c["C_FO"] == pytest.approx(4e-18)
    assert c["C_N"] == pytest.approx(50e-15)


def test_a_core_without_c_b_fails():
    text = "\n".join(line for line in extracted().splitlines() if " bb " not in line)
    with pytest.raises(MeasureError):
        fit.summing_node(*fit.core_capacitors(text), FARADS)


def test_feeds_are_counted_from_either_channel_end():
    feeds = fit.core_feeds(extracted())
    assert feeds == {"Q1_FEED": 2, "Q8_FEED": 1, "REPLICA_FEED": 1, "BOOST_FEED": 1, "Q1_UNITS": 2, "Q8_UNITS": 1}


def test_a_missing_subckt_fails():
    with pytest.raises(MeasureError):
        fit.core_feeds("* empty\n")


def test_bias_law_is_recovered():
    celsius = np.arange(0, 90, 5.0)
    amps = 250e-9 * ((celsius + fit.ZERO_C) / fit.T_NOM) ** 1.16
    law, worst = fit.fit_bias(celsius, amps)
    assert law["BIAS_UNIT"] == pytest.approx(250e-9, rel=1e-6)
    assert law["BIAS_EXPONENT"] == pytest.approx(1.16, rel=1e-6)
    assert worst < 1e-9


def test_diode_law_is_recovered_within_a_microvolt():
    celsius = np.arange(0, 90, 5.0)
    kelvin = celsius + fit.ZERO_C
    amps = 250e-9 * (kelvin / fit.T_NOM) ** 1.16
    truth = dict(saturation=1.2e-17, emission=1.02, xti=4.0, gap=1.0)
    feeds = {"Q1_FEED": 6.0, "Q8_FEED": 2.0, "REPLICA_FEED": 1.0, "Q1_UNITS": 8.0, "Q8_UNITS": 64.0}
    drift = 1 - 5e-4 * (kelvin - fit.T_NOM)
    vbe1 = fit.diode_voltage(6 * amps, 8, kelvin, **truth)
    vbe8 = fit.diode_voltage(2 * drift * amps, 64, kelvin, **truth)
    vrep = fit.diode_voltage(amps, 1, kelvin, **truth)
    law, worst = fit.fit_diodes(celsius, vbe1, vbe8, vrep, amps, feeds)
    assert worst < 1e-6
    assert law["N_EMISSION"] == pytest.approx(1.02, rel=1e-3)
    assert law["Q8_FEED_TC"] == pytest.approx(-5e-4, rel=1e-2)


def test_first_order_step_gives_its_time_constant():
    time = np.linspace(0, 2e-6, 2001)
    values = 0.62 - 0.05 * np.exp(-time / 300e-9)
    tau, initial, final = fit.first_order(time, values, 0.0, 2e-6)
    assert tau == pytest.approx(300e-9, rel=1e-4)
    assert final == pytest.approx(0.62, abs=1e-7)


def test_a_flat_window_gives_no_time_constant():
    time = np.linspace(0, 1e-6, 5)
    with pytest.raises(MeasureError):
        fit.first_order(time, np.full_like(time, 0.6), 0.0, 1e-6)


CORE = {"C_F": 16.0, "C_A": 6.5, "C_B": 48.0, "C_N": 1.5, "C_FO": 0.0}


def test_ideal_amplify_output_is_the_core_as_built():
    vbe1, vbe8 = 0.621, 0.537
    out = fit.amplify_output(CORE, 1e12, vbe1, 0.629, vbe1, vbe8, 0.629, 0.0)
    assert out == pytest.approx((1 - 6.5 / 16) * vbe1 + 48 / 16 * (vbe1 - vbe8), abs=1e-9)


def test_finite_gain_error_matches_its_first_order_form():
    vbe1, vbe8, gain = 0.621, 0.55, 2000.0
    ideal = fit.amplify_output(CORE, 1e12, vbe1, vbe1, vbe1, vbe8, vbe1, 0.0)
    vn = vbe1 * gain / (1 + gain)
    out = fit.amplify_output(CORE, gain, vbe1, vn, vbe1, vbe8, vbe1, 0.0)
    total = sum(CORE.values())
    assert out - ideal == pytest.approx(total / CORE["C_F"] * (vbe1 - ideal) / gain, rel=0.02)


def test_reset_charge_inverts_the_amplify_equation():
    gain, charge = 1900.0, 1.2e-3
    reset = {"vbe1": 0.621, "vrep": 0.6286, "out": 0.6286 * gain / (1 + gain)}
    amplify = {"vbe1": 0.621, "vbe8": 0.5369, "vrep": 0.6286}
    amplify["out"] = fit.amplify_output(CORE, gain, reset["vbe1"], reset["out"], amplify["vbe1"], amplify["vbe8"], amplify["vrep"], charge)
    assert fit.reset_charge(CORE, gain, reset, amplify) == pytest.approx(charge, rel=1e-9)


def test_an_ota_offset_is_not_taken_for_injected_charge():
    gain, offset = 1900.0, 1.5e-3
    reset = {"vbe1": 0.621, "vrep": 0.6286, "out": 0.6286 * gain / (1 + gain) + offset}
    ideal = fit.amplify_output(CORE, gain, 0.621, 0.6286 * gain / (1 + gain), 0.621, 0.5369, 0.6286, 0.0)
    amplify = {"vbe1": 0.621, "vbe8": 0.5369, "vrep": 0.6286, "out": ideal}
    assert fit.reset_charge(CORE, gain, reset, amplify) == pytest.approx(0.0, abs=1e-9)


def test_amplify_target_follows_arrays_as_single_points():
    gain = 1900.0
    reset = {"vbe1": 0.621, "vrep": 0.6286, "out": 0.6286 * gain / (1 + gain) + 1e-3}
    vbe8 = np.array([0.5469, 0.5379, 0.5369])
    target = fit.amplify_target(CORE, gain, reset, np.full(3, 0.621), vbe8, np.full(3, 0.6286), 1e-3)
    for index in range(3):
        one = fit.amplify_target(CORE, gain, reset, 0.621, vbe8[index], 0.6286, 1e-3)
        assert target[index] == pytest.approx(one, abs=1e-12)
    # VBE8 high by 10 mV takes C_B / C_F of it off the output
    assert target[2] - target[0] == pytest.approx(0.01 * 48 / (16 + sum(CORE.values()) / gain), rel=1e-9)


def test_node_capacitance_from_a_diode_tail():
    thermal = 1.02 * fit.BOLTZMANN_Q * (27 + fit.ZERO_C)
    tau = 4e-12 * thermal / 0.5e-6
    assert fit.node_capacitance(tau, 0.5e-6, 27, 1.02, 1.5e-12) == pytest.approx(2.5e-12, rel=1e-9)


def test_a_tail_too_fast_for_its_switched_capacitors_gives_a_negative_capacitance():
    thermal = fit.BOLTZMANN_Q * (27 + fit.ZERO_C)
    assert fit.node_capacitance(1e-12 * thermal / 0.5e-6, 0.5e-6, 27, 1.0, 1.5e-12) == pytest.approx(-0.5e-12, rel=1e-9)


def test_a_tail_with_no_time_constant_fails():
    with pytest.raises(MeasureError):
        fit.node_capacitance(-1e-7, 0.5e-6, 27, 1.0)
    with pytest.raises(MeasureError):
        fit.node_capacitance(1e-7, 0.0, 27, 1.0)


def diode_node(time, start, law, thermal, tau):
    """The model's diode node recovering from start towards law."""
    a = np.exp(-(start - law) / thermal) - 1
    return law - thermal * np.log(1 + a * np.exp(-time / tau))


@pytest.mark.parametrize("start", [0.600, 0.630])
def test_diode_recovery_gives_its_time_constant_from_a_dip_and_a_rise(start):
    time = np.arange(0, 1e-6, 2e-9)
    values = diode_node(time, start, 0.621, 0.0265, 47e-9)
    tau, final = fit.diode_recovery(time, values, 0.05e-6, 0.7e-6, 0.0265)
    assert tau == pytest.approx(47e-9, rel=1e-3)
    assert final == pytest.approx(0.621, abs=1e-6)


def test_a_garbled_diode_recovery_fails():
    time = np.arange(0, 1e-6, 2e-9)
    values = diode_node(time, 0.600, 0.621, 0.0265, 47e-9)
    values[100] = np.inf
    with pytest.raises(MeasureError):
        fit.diode_recovery(time, values, 0.05e-6, 0.7e-6, 0.0265)
    with pytest.raises(MeasureError):
        fit.diode_recovery(time, values, 2e-6, 3e-6, 0.0265)


def lagged(time, target, tau, start):
    """A first-order lag of target, exact for a target that is constant between samples."""
    out = np.empty_like(target)
    out[0] = start
    for index in range(1, len(time)):
        decay = np.exp(-(time[index] - time[index - 1]) / tau)
        out[index] = target[index - 1] + (out[index - 1] - target[index - 1]) * decay
    return out


def test_lag_behind_a_moving_target_gives_its_time_constant():
    time = np.arange(0, 1.2e-6, 1e-9)
    target = 0.619 - 0.012 * np.exp(-time / 200e-9)
    out = lagged(time, target, 85e-9, 0.600)
    tau, rms = fit.lag_time_constant(time, out, target, 0.1e-6, 1.0e-6)
    assert tau == pytest.approx(85e-9, rel=0.01)
    assert rms < 1e-6


def test_a_lag_fit_without_lag_or_samples_fails():
    time = np.arange(0, 1.2e-6, 1e-9)
    target = 0.619 - 0.012 * np.exp(-time / 200e-9)
    with pytest.raises(MeasureError):
        fit.lag_time_constant(time, target, target, 0.1e-6, 1.0e-6)
    garbled = lagged(time, target, 85e-9, 0.600)
    garbled[500] = np.nan
    with pytest.raises(MeasureError):
        fit.lag_time_constant(time, garbled, target, 0.1e-6, 1.0e-6)
    with pytest.raises(MeasureError):
        fit.lag_time_constant(time, target, target, 0.1e-6, 2.0e-6)


def test_gain_is_interpolated_in_decibels():
    assert fit.interpolate_gain([0, 85], [1000, 100000], 42.5) == pytest.approx(10000, rel=1e-9)


def test_step_across_an_edge():
    time = np.linspace(0, 2e-6, 2001)
    values = np.where(time < 1e-6, 0.62, 0.6205)
    assert fit.step_at(time, values, 1e-6, 5e-9, 50e-9) == pytest.approx(0.5e-3)


def test_echoed_rows_are_parsed_and_counted():
    text = "noise\ngain 0 60 0.001\ngain 85 58 0.002\n"
    rows = modelbench.echoed(text, "gain", 2)
    assert rows.shape == (2, 3)
    with pytest.raises(MeasureError):
        modelbench.echoed(text, "gain", 3)
    with pytest.raises(MeasureError):
        modelbench.echoed("gain 0 nan? 1\n", "gain", 1)


def test_an_ngspice_error_line_is_caught():
    assert modelbench.ERROR_LINE.search("Error: no such vector v(x)")
    assert modelbench.ERROR_LINE.search("doAnalyses: TRAN:  Timestep too small")
    assert not modelbench.ERROR_LINE.search("Note: Dynamic gmin stepping completed")
    assert not modelbench.ERROR_LINE.search("Warning: singular matrix:  check node xbias.net_8_7_62_01")
    assert modelbench.ERROR_LINE.search("Error: The operating point could not be simulated successfully.")


def test_trace_figures_of_a_settled_trace(tmp_path):
    time = np.arange(0, 31e-6, 10e-9)
    vref = np.where(time < 1e-6, 0.0, 0.619 * (1 - np.exp(-(time - 1e-6) / 1e-6)))
    ready = (time > 19.5e-6).astype(float)
    path = tmp_path / "model_trace.txt"
    np.savetxt(path, np.column_stack([time, vref, ready]))
    figures = modelbench.trace_figures(path)
    assert figures["vref_mv"] == pytest.approx(619.0, abs=0.01)
    assert figures["startup_us"] == pytest.approx(np.log(200), rel=1e-2)
    assert figures["ready_us"] == pytest.approx(18.5, abs=0.02)


def test_a_missing_trace_fails(tmp_path):
    with pytest.raises(MeasureError):
        modelbench.trace_figures(tmp_path / "model_trace.txt")


def test_the_model_compiles_and_runs_in_icarus(tmp_path):
    values = {"TEMP_C": 27.0, "Q_KICK_RISE": -2e-15, "Q_KICK_FALL": 2e-15}
    figures = modelbench.run_model(tmp_path, values)
    assert 600 < figures["vref_mv"] < 640
    assert 0 < figures["ripple_mv"] < 2

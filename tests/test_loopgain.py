from pathlib import Path

import numpy as np
import pytest

from vrefmeas import loopgain, post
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


CASES = Path(__file__).parent / "cases"
GOOD = {"out_v": 0.62, "n_v": 0.61, "vref_v": 0.63, "ota_ua": 2.75, "unit_na": 250.0}
BOOSTED = GOOD | {"ota_ua": 6.25}


def write_run(folder, name, point, loop):
    (folder / f"op_{name}.txt").write_text("".join(f"{key} = {value:.10e}\n" for key, value in point.items()))
    np.savetxt(folder / f"loop_{name}.txt", np.column_stack([FREQUENCY, loop.real, loop.imag]))


def write_all(folder, boosted_second=1e6, boosted_ota=6.25):
    for phase in ("reset", "amplify", "hold"):
        write_run(folder, phase, GOOD, two_poles(second=10e6))
        write_run(folder, f"{phase}_boost", GOOD | {"ota_ua": boosted_ota}, two_poles(second=boosted_second))


def test_operating_point_is_read_by_name(tmp_path):
    (tmp_path / "op.txt").write_text("unit_na = 2.5e+02\nota_ua = 6.0e+00\nout_v = 6.1e-01\nvref_v = 6.2e-01\nn_v = 6.0e-01\n")
    assert loopgain.read_point(tmp_path / "op.txt") == {"unit_na": 250.0, "ota_ua": 6.0, "out_v": 0.61, "vref_v": 0.62, "n_v": 0.60}


def test_a_missing_garbled_or_short_operating_point_fails(tmp_path):
    with pytest.raises(MeasureError):
        loopgain.read_point(tmp_path / "op.txt")
    with pytest.raises(MeasureError):
        loopgain.read_point(CASES / "op_garbled.txt")
    (tmp_path / "op.txt").write_text("out_v = 0.6\nn_v = 0.6\nvref_v = 0.6\nota_ua = 2.75\n")
    with pytest.raises(MeasureError):
        loopgain.read_point(tmp_path / "op.txt")


def test_the_designed_operating_points_pass():
    loopgain.check_point(GOOD, boosted=False)
    loopgain.check_point(BOOSTED, boosted=True)


@pytest.mark.parametrize("change", [{"out_v": 0.25}, {"out_v": 0.95}, {"n_v": 0.28}, {"n_v": 0.92},
                                    {"vref_v": 0.68}, {"vref_v": 0.56}])
def test_nodes_out_of_bounds_fail(change):
    with pytest.raises(MeasureError):
        loopgain.check_point(GOOD | change, boosted=False)


def test_an_ota_current_at_the_other_level_fails():
    with pytest.raises(MeasureError):
        loopgain.check_point(BOOSTED, boosted=False)
    with pytest.raises(MeasureError):
        loopgain.check_point(GOOD, boosted=True)
    with pytest.raises(MeasureError):
        loopgain.check_point(GOOD | {"ota_ua": 1.0}, boosted=False)


def test_the_ota_current_is_counted_in_units_of_the_bias():
    loopgain.check_point(GOOD | {"ota_ua": 3.9, "unit_na": 350.0}, boosted=False)
    with pytest.raises(MeasureError):
        loopgain.check_point(GOOD | {"ota_ua": 3.9, "unit_na": 150.0}, boosted=False)
    with pytest.raises(MeasureError):
        loopgain.check_point(GOOD | {"unit_na": 0.0}, boosted=False)


def test_boosted_margins_come_from_the_boosted_runs(tmp_path):
    write_all(tmp_path)
    figures = post.loop(tmp_path, 1.2)
    idle, _ = analytic_margin(second=10e6)
    boosted, crossing = analytic_margin(second=1e6)
    for phase in ("reset", "amplify", "hold"):
        assert figures[f"pm_{phase}_deg"] == pytest.approx(idle, abs=0.3)
        assert figures[f"pm_{phase}_boost_deg"] == pytest.approx(boosted, abs=0.3)
    assert figures["ugf_hold_boost_mhz"] == pytest.approx(crossing / 1e6, rel=0.01)
    assert figures["ota_amplify_boost_ua"] == 6.25 and figures["ota_amplify_ua"] == 2.75
    assert figures["n_hold_boost_v"] == 0.61 and figures["vref_reset_v"] == 0.63


def test_a_boosted_run_at_the_idle_current_fails_and_prints_nothing(tmp_path, capsys):
    write_all(tmp_path, boosted_ota=2.75)
    assert post.main(["loopgain", "--dir", str(tmp_path), "--vdd", "1.2"]) == 1
    output = capsys.readouterr().out
    assert output.startswith("Error:") and "pm_" not in output


def test_a_missing_boosted_run_fails(tmp_path):
    write_all(tmp_path)
    (tmp_path / "loop_hold_boost.txt").unlink()
    with pytest.raises(MeasureError):
        post.loop(tmp_path, 1.2)

import numpy as np
import pytest

from vrefmeas import dropout, post
from vrefmeas.waveform import MeasureError

TIME = np.arange(0, 58e-6, 5e-9)
BACK = 17e-6  # 0.9 of 1.2 V on the ramp from 8 us to 18 us
SETTLED = 20e-6 + 2e-6 * np.log(200)


def supply():
    return np.interp(TIME, [0, 2e-6, 3e-6, 8e-6, 18e-6, 1], [1.2, 1.2, 0, 0, 1.2, 1.2])


def reference(start=20e-6):
    rise = 0.62 * (1 - np.exp(-np.clip(TIME - start, 0, None) / 2e-6))
    return np.where(TIME < 3e-6, 0.62, np.where(TIME < start, 0.0, rise))


def ready(*edges):
    """High before the dropout, then high from each rise to its fall (None for the end)."""
    level = np.where(TIME < 2.5e-6, 1.2, 0.0)
    for rise, fall in edges:
        level[(TIME >= rise) & (TIME < (fall or 1))] = 1.2
    return level


def margin(ready_level, vref=None, vdd=None):
    vref = reference() if vref is None else vref
    vdd = supply() if vdd is None else vdd
    return dropout.ready_margin(TIME, vref, ready_level, vdd, 1.2, 4e-6, 0.005)


def test_a_late_ready_gives_the_margin_to_settling():
    figures = margin(ready((40e-6, None)))
    assert figures["ready_margin_us"] == pytest.approx((40e-6 - SETTLED) * 1e6, abs=0.02)
    assert figures["ready_us"] == pytest.approx(23.0, abs=0.02)
    assert figures["settle_us"] == pytest.approx((SETTLED - BACK) * 1e6, abs=0.02)
    assert figures["ready_early"] == 0.0


def test_an_early_ready_is_negative():
    figures = margin(ready((25e-6, None)))
    assert figures["ready_margin_us"] == pytest.approx((25e-6 - SETTLED) * 1e6, abs=0.02)
    assert figures["ready_early"] == 1.0


def test_ready_already_high_when_the_supply_is_back_counts_from_then():
    following = np.where(TIME > 8e-6, np.clip(supply(), 0, None), ready())
    figures = margin(following)
    assert figures["ready_us"] == pytest.approx(0.0, abs=0.01)
    assert figures["ready_margin_us"] == pytest.approx((BACK - SETTLED) * 1e6, abs=0.02)


def test_the_first_rise_counts_whichever_comes_later():
    glitch = margin(ready((25e-6, 26e-6), (40e-6, None)))
    late = margin(ready((40e-6, None)))
    assert glitch["ready_margin_us"] < 0 < late["ready_margin_us"]


def test_ready_that_never_rises_or_falls_again_fails():
    with pytest.raises(MeasureError):
        margin(ready())
    with pytest.raises(MeasureError):
        margin(ready((40e-6, 50e-6)))


def test_vref_that_never_settles_fails():
    drifting = reference() + np.where(TIME > 40e-6, (TIME - 40e-6) * 2e3, 0.0)
    with pytest.raises(MeasureError):
        margin(ready((40e-6, None)), vref=drifting)


def test_a_run_that_does_not_start_ready_or_never_drops_out_fails():
    with pytest.raises(MeasureError):
        margin(np.where(TIME >= 40e-6, 1.2, 0.0))
    with pytest.raises(MeasureError):
        margin(ready((40e-6, None)), vdd=np.full_like(TIME, 1.2))
    with pytest.raises(MeasureError):
        margin(ready((40e-6, None)), vdd=np.where(TIME < 3e-6, 1.2, 0.0))


def test_the_dispatcher_prints_the_margin_and_fails_on_a_missing_file(tmp_path, capsys):
    assert post.main(["dropout", "--dir", str(tmp_path), "--vdd", "1.2"]) == 1
    assert capsys.readouterr().out.startswith("Error:")
    np.savetxt(tmp_path / "dropout.txt", np.column_stack([TIME, reference(), TIME, ready((40e-6, None)), TIME, supply()]))
    assert post.main(["dropout", "--dir", str(tmp_path), "--vdd", "1.2"]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    assert float(figures["ready_margin_us"]) == pytest.approx((40e-6 - SETTLED) * 1e6, abs=0.02)

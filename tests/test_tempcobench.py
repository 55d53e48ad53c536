import numpy as np
import pytest

from vrefmeas import modelbench, post, tempcobench
from vrefmeas.waveform import MeasureError

BOWED = dict(zip(post.TEMPERATURES, [0.6200, 0.6212, 0.6215, 0.6211, 0.6199]))


def figures(text):
    return {name: float(value) for name, value in (line.split(" = ") for line in text.strip().split("\n"))}


def test_tempco_bench_prints_the_box_figure_of_its_five_runs(monkeypatch, capsys):
    monkeypatch.setattr(modelbench, "Corner", lambda: None)
    monkeypatch.setattr(modelbench, "macro", lambda corner, name, temperature, stop_us: {"vref_mv": BOWED[temperature] * 1e3})
    assert tempcobench.main([]) == 0
    printed = figures(capsys.readouterr().out)
    assert printed["tc_ppm"] == pytest.approx((0.6215 - 0.6199) / (np.mean(list(BOWED.values())) * 85) * 1e6, rel=1e-5)
    assert printed["vref_0_mv"] == pytest.approx(620.0) and printed["vref_4_mv"] == pytest.approx(619.9)


def test_one_failed_temperature_fails_the_bench(monkeypatch, capsys):
    def macro(corner, name, temperature, stop_us):
        if temperature == 42.5:
            raise MeasureError("the macro deck failed")
        return {"vref_mv": 620.0}

    monkeypatch.setattr(modelbench, "Corner", lambda: None)
    monkeypatch.setattr(modelbench, "macro", macro)
    assert tempcobench.main([]) == 1
    assert capsys.readouterr().out.startswith("Error: the macro deck failed")


def test_the_bench_fails_outside_signoff(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert tempcobench.main([]) == 1
    assert "is not set" in capsys.readouterr().out

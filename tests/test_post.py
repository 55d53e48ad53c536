from pathlib import Path

import numpy as np
import pytest

from vrefmeas import post
from vrefmeas.waveform import MeasureError, read, read_complex

CASES = Path(__file__).parent / "cases"


def write(path, time, *vectors):
    columns = []
    for vector in vectors:
        columns += [time, vector]
    np.savetxt(path, np.column_stack(columns))


def startup_record(folder, enable=1e-6, ready=19e-6, vdd=1.2):
    time = np.arange(0, 37e-6, 2e-9)
    vref = np.where(time < enable, 0.0, 0.62 * (1 - np.exp(-(time - enable) / 2e-6)))
    write(folder / "startup.txt", time, vref, np.where(time < enable, 0, vdd), np.where(time < ready, 0, vdd))
    return time, vref


def test_startup_figures_of_a_known_record(tmp_path, capsys):
    startup_record(tmp_path)
    assert post.main(["startup", "--dir", str(tmp_path), "--vdd", "1.2"]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    assert float(figures["vref_mv"]) == pytest.approx(620.0, abs=0.01)
    assert float(figures["after_ready_mv"]) == pytest.approx(620 * np.exp(-9) * (1 - np.exp(-2)) / 2, rel=0.05)
    assert float(figures["startup_us"]) == pytest.approx(2 * np.log(200), rel=2e-3)
    assert float(figures["ready_us"]) == pytest.approx(18.0, abs=0.01)
    assert float(figures["ready_error_pct"]) == pytest.approx(-100 * np.exp(-9), rel=0.05)
    assert float(figures["ripple_mv"]) < 0.01


def test_startup_with_a_missing_file_fails(tmp_path, capsys):
    assert post.main(["startup", "--dir", str(tmp_path), "--vdd", "1.2"]) == 1
    assert capsys.readouterr().out.startswith("Error:")


def test_supply_window_before_ready_fails(tmp_path):
    time = np.arange(0, 20e-6, 1e-8)
    write(tmp_path / "supply.txt", time, np.full_like(time, 6e-6), np.where(time < 18e-6, 0, 1.2))
    with pytest.raises(MeasureError):
        post.supply(tmp_path, 1.2)


def test_supply_averages_the_last_cycle(tmp_path):
    time = np.arange(0, 28e-6, 1e-9)
    current = 6e-6 + 2e-6 * np.sign(np.sin(2 * np.pi * time / 1e-6))
    write(tmp_path / "supply.txt", time, current, np.where(time < 19e-6, 0, 1.2))
    assert post.supply(tmp_path, 1.2)["idd_ua"] == pytest.approx(6.0, abs=0.01)


def test_line_uses_the_measured_supply_span_in_either_order(tmp_path):
    time = np.arange(0, 30e-6, 1e-8)
    for name, volts, supply in (("low", 0.6190, 1.08), ("high", 0.6214, 1.32)):
        write(tmp_path / f"line_{name}.txt", time, np.full_like(time, volts), np.full_like(time, supply))
    assert post.line(tmp_path, 1.2)["line_mv_per_v"] == pytest.approx(10.0, rel=1e-6)
    for name, volts, supply in (("low", 0.6214, 1.08), ("high", 0.6190, 1.32)):
        write(tmp_path / f"line_{name}.txt", time, np.full_like(time, volts), np.full_like(time, supply))
    assert post.line(tmp_path, 1.2)["line_mv_per_v"] == pytest.approx(10.0, rel=1e-6)


def test_startup_measures_each_cycle_after_ready_in_either_order(tmp_path):
    time = np.arange(0, 37e-6, 2e-9)
    for bump in (1e-3, -1e-3):
        vref = np.where(time < 1e-6, 0.0, 0.62) + np.where((time >= 19e-6) & (time < 23e-6), bump, 0.0)
        write(tmp_path / "startup.txt", time, vref, np.where(time < 1e-6, 0, 1.2), np.where(time < 19e-6, 0, 1.2))
        figures = post.startup(tmp_path, 1.2)
        assert figures["after_ready_mv"] == pytest.approx(1.0, abs=1e-3)
        assert figures["vref_mv"] == pytest.approx(620.0, abs=1e-6)


def test_startup_refuses_a_final_window_before_ready(tmp_path):
    startup_record(tmp_path, ready=33e-6)
    with pytest.raises(MeasureError, match="before READY"):
        post.startup(tmp_path, 1.2)


def test_startup_refuses_a_record_that_has_not_settled(tmp_path):
    time = np.arange(0, 37e-6, 2e-9)
    for sign in (1, -1):
        vref = 0.62 + sign * 0.01 * np.exp(-time / 10e-6)
        write(tmp_path / "startup.txt", time, vref, np.where(time < 1e-6, 0, 1.2), np.where(time < 19e-6, 0, 1.2))
        with pytest.raises(MeasureError, match="last two cycle means"):
            post.startup(tmp_path, 1.2)


def test_powerup_flags_an_early_ready(tmp_path):
    time = np.arange(0, 46e-6, 2e-9)
    vref = 0.62 * (1 - np.exp(-time / 4e-6))
    settled = 4e-6 * np.log(200)
    write(tmp_path / "powerup.txt", time, vref, np.where(time < 15e-6, 0, 1.2))
    early = post.powerup(tmp_path, 1.2)
    assert early["ready_early"] == 1.0
    assert early["ready_margin_us"] == pytest.approx((15e-6 - settled) * 1e6, abs=0.05)
    write(tmp_path / "powerup.txt", time, vref, np.where(time < 30e-6, 0, 1.2))
    late = post.powerup(tmp_path, 1.2)
    assert late["ready_early"] == 0.0 and late["ready_margin_us"] > 0


def test_powerup_refuses_a_final_window_before_ready(tmp_path):
    time = np.arange(0, 46e-6, 2e-9)
    write(tmp_path / "powerup.txt", time, np.full_like(time, 0.62), np.where(time < 40e-6, 0, 1.2))
    with pytest.raises(MeasureError, match="before READY"):
        post.powerup(tmp_path, 1.2)


def test_garbled_and_short_files_fail():
    with pytest.raises(MeasureError):
        read(CASES / "garbled_wrdata.txt", ["vref"])
    with pytest.raises(MeasureError):
        read(CASES / "one_column_short.txt", ["vref", "en"])


def test_vectors_on_different_scales_fail(tmp_path):
    np.savetxt(tmp_path / "bad.txt", np.array([[0, 1, 0, 2], [1e-9, 1, 2e-9, 2]]))
    with pytest.raises(MeasureError):
        read(tmp_path / "bad.txt", ["a", "b"])


def test_loopgain_reads_complex_files_and_fails_on_a_missing_phase(tmp_path):
    frequency = np.logspace(2, 9, 141)
    loop = 1000 / ((1 + 1j * frequency / 1e3) * (1 + 1j * frequency / 1e7))
    point = {"out_v": 0.62, "n_v": 0.61, "vref_v": 0.63, "ota_ua": 2.75, "unit_na": 250.0}
    for name in ("reset", "amplify", "hold", "reset_boost", "amplify_boost", "hold_boost"):
        ota = 6.25 if name.endswith("_boost") else 2.75
        (tmp_path / f"op_{name}.txt").write_text("".join(f"{key} = {value}\n" for key, value in (point | {"ota_ua": ota}).items()))
        if name != "hold":
            np.savetxt(tmp_path / f"loop_{name}.txt", np.column_stack([frequency, loop.real, loop.imag]))
    with pytest.raises(MeasureError):
        post.loop(tmp_path, 1.2)
    np.savetxt(tmp_path / "loop_hold.txt", np.column_stack([frequency, loop.real, loop.imag]))
    figures = post.loop(tmp_path, 1.2)
    assert figures["pm_hold_deg"] == pytest.approx(figures["pm_reset_deg"])
    assert 80 < figures["pm_reset_deg"] < 90
    assert figures["ugf_reset_mhz"] == pytest.approx(1.0, rel=0.05)


def test_a_complex_file_with_real_columns_only_fails(tmp_path):
    np.savetxt(tmp_path / "loop_reset.txt", np.array([[100.0, 1.0], [200.0, 0.5]]))
    with pytest.raises(MeasureError):
        read_complex(tmp_path / "loop_reset.txt", ["loop"])

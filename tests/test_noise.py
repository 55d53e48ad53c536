import numpy as np
import pytest

from vrefmeas import noise, post
from vrefmeas.waveform import MeasureError

FREQUENCY = np.logspace(1, 9, 161)
ENERGY = noise.thermal_energy(27.0)
POINT = {"out_v": 0.63, "n_v": 0.63, "vref_v": 0.63, "ota_ua": 2.8, "unit_na": 288.0}


def rc_density(resistance, farads, frequency=FREQUENCY):
    pole = 1 / (2 * np.pi * resistance * farads)
    return np.sqrt(4 * ENERGY * resistance) / np.sqrt(1 + (frequency / pole) ** 2)


def test_the_noise_of_an_rc_integrates_to_kt_over_c():
    frequency = np.logspace(0, 12, 1201)
    density = rc_density(10e3, 4e-12, frequency)
    assert noise.band_rms(frequency, density, 1, 1e12) == pytest.approx(np.sqrt(ENERGY / 4e-12), rel=0.01)


def test_a_white_band_gives_density_times_root_bandwidth():
    density = np.full(FREQUENCY.shape, 100e-9)
    assert noise.band_rms(FREQUENCY, density, 1e3, 1e6) == pytest.approx(100e-9 * np.sqrt(1e6 - 1e3), rel=1e-9)
    assert noise.band_rms(FREQUENCY, 2 * density, 1e3, 1e6) == pytest.approx(2 * 100e-9 * np.sqrt(1e6 - 1e3), rel=1e-9)


def test_a_band_outside_the_record_or_a_bad_density_fails():
    density = np.full(FREQUENCY.shape, 100e-9)
    with pytest.raises(MeasureError):
        noise.band_rms(FREQUENCY, density, 1, 1e6)
    with pytest.raises(MeasureError):
        noise.band_rms(FREQUENCY, density, 1e6, 1e3)
    for bad in (-1e-9, np.nan, 0.0):
        spoiled = density.copy()
        spoiled[40] = bad
        with pytest.raises(MeasureError):
            noise.band_rms(FREQUENCY, spoiled, 10, 1e9)


def test_a_flicker_density_is_read_between_the_points():
    density = 1e-6 / np.sqrt(FREQUENCY)
    assert noise.spot(FREQUENCY, density, 3e3) == pytest.approx(1e-6 / np.sqrt(3e3), rel=1e-6)
    with pytest.raises(MeasureError):
        noise.spot(FREQUENCY, density, 2e9)


def test_capacitance_from_the_voltage_of_one_ampere():
    omega = 2 * np.pi * 1e6
    assert noise.capacitance(1e6, 1 / (1e-12 + 1j * omega * 38e-15)) == pytest.approx(38e-15, rel=1e-9)
    with pytest.raises(MeasureError):
        noise.capacitance(1e6, 1 / (1e-12 - 1j * omega * 38e-15))


def test_the_core_term_counts_every_unit_on_the_summing_node():
    unit = 38e-15
    expected = np.sqrt(ENERGY * (16 + 6 + 48 + 0.5) * unit) / (16 * unit)
    assert noise.core_ktc(ENERGY, unit, unit / 2) == pytest.approx(expected, rel=1e-9)
    assert noise.core_ktc(ENERGY, 4 * unit, 2 * unit) == pytest.approx(expected / 2, rel=1e-9)


def test_a_resistor_with_4ktr_reads_one_and_a_silent_one_fails():
    resistance = 330e3
    output = np.full(4, np.sqrt(4 * ENERGY * resistance))
    assert noise.resistor_ratio(ENERGY, output, output / resistance) == pytest.approx(1, rel=1e-9)
    assert noise.resistor_ratio(ENERGY, 2 * output, 2 * output / resistance) == pytest.approx(4, rel=1e-9)
    with pytest.raises(MeasureError):
        noise.resistor_ratio(ENERGY, np.zeros(4), np.zeros(4))


def write_run(folder, rppd_scale=1.0):
    (folder / "op_hold.txt").write_text("".join(f"{key} = {value:.10e}\n" for key, value in POINT.items()))
    density = rc_density(10e3, 4e-12)
    np.savetxt(folder / "noise_vref.txt", np.column_stack([FREQUENCY, density]))
    check = np.logspace(3, 6, 31)
    output = np.full(check.shape, np.sqrt(4 * ENERGY * 330e3)) * rppd_scale
    np.savetxt(folder / "noise_rppd.txt", np.column_stack([check, output, check, output / 330e3]))
    rows = []
    for frequency in (1e6, 1e7):
        omega = 2 * np.pi * frequency
        volts = [1 / (1j * omega * farads) for farads in (38e-15, 19e-15, 2e-12)]
        rows.append([part for value in volts for part in (frequency, value.real, value.imag)])
    np.savetxt(folder / "caps.txt", np.array(rows))


def test_the_post_adds_the_sampled_terms_to_the_band(tmp_path):
    write_run(tmp_path)
    figures = post.noise_figures(tmp_path, 1.2, 27.0)
    band = noise.band_rms(FREQUENCY, rc_density(10e3, 4e-12), 10, 1e9)
    hold = np.sqrt(ENERGY / 4e-12)
    core = np.sqrt(ENERGY * 70.5 * 38e-15) / (16 * 38e-15)
    assert figures["noise_uv_rms"] == pytest.approx(band * 1e6, rel=1e-6)
    assert figures["ktc_hold_uv"] == pytest.approx(hold * 1e6, rel=1e-6)
    assert figures["ktc_core_uv"] == pytest.approx(core * 1e6, rel=1e-6)
    assert figures["total_uv_rms"] == pytest.approx(np.sqrt(band ** 2 + hold ** 2 + core ** 2) * 1e6, rel=1e-6)
    assert figures["unit_ff"] == pytest.approx(38, rel=1e-6)


def test_a_quiet_poly_resistor_voids_the_run(tmp_path):
    write_run(tmp_path, rppd_scale=0.1)
    with pytest.raises(MeasureError, match="rppd"):
        post.noise_figures(tmp_path, 1.2, 27.0)


def test_a_missing_file_fails(tmp_path):
    for name in ("op_hold.txt", "noise_rppd.txt", "noise_vref.txt", "caps.txt"):
        write_run(tmp_path)
        (tmp_path / name).unlink()
        with pytest.raises(MeasureError):
            post.noise_figures(tmp_path, 1.2, 27.0)


def test_the_post_needs_the_temperature(tmp_path, monkeypatch):
    write_run(tmp_path)
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    with pytest.raises(SystemExit):
        post.main(["noise", "--dir", str(tmp_path), "--vdd", "1.2"])

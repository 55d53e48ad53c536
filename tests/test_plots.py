import importlib.util
from pathlib import Path

import numpy as np
import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "doc" / "plots.py"
CORNER_LINES = {"tt": "* run at tt, 1.2 V, 27 C", "slow": "* run at ss, 1.08 V, 0 C, res wcs, cap wcs, hbt wcs",
                "fast": "* run at ff, 1.32 V, 85 C, res bcs, cap bcs, hbt bcs"}


@pytest.fixture(scope="module")
def plots():
    spec = importlib.util.spec_from_file_location("plots", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def write_startup(folder, line, final, supply=1.2):
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(line + "\n")
    (folder / "cells.spice").write_text("* vref_core, extracted by Magic\n.subckt vref_core a b\n.ends\n")
    time = np.linspace(0, 31e-6, 3101)
    enable = np.where(time >= 1e-6, supply, 0.0)
    vref = np.where(time >= 1e-6, final * (1 - np.exp(-(time - 1e-6) / 2e-6)), 0.0)
    ready = np.where(time >= 19e-6, supply, 0.0)
    np.savetxt(folder / "startup.txt", np.column_stack([time, vref, time, enable, time, ready]))


def write_run(root, finals):
    spec = root / "spec" / "startup"
    for corner, line in CORNER_LINES.items():
        write_startup(spec / corner, line, 0.62, float(line.split(", ")[1].split()[0]))
    for index, final in enumerate(finals, start=1):
        write_startup(spec / f"tt_sample_{index}", CORNER_LINES["tt"], final)


def test_the_curves_come_out_small_with_the_sample_sigma(plots, tmp_path, capsys):
    finals = 0.62 + 0.004 * np.linspace(-1, 1, 30)
    write_run(tmp_path / "run", finals)
    assert plots.main(["--run", str(tmp_path / "run"), "--out", str(tmp_path)]) == 0
    for name in ("vref_startup.png", "vref_ripple.png", "vref_mismatch.png"):
        assert 0 < (tmp_path / name).stat().st_size < 100_000
    output = capsys.readouterr().out
    assert f"sigma {np.std(finals, ddof=1) * 1e3:.3f} mV" in output
    assert str(tmp_path / "run") in output


def test_a_missing_sample_fails_with_its_name(plots, tmp_path, capsys):
    write_run(tmp_path / "run", [0.62] * 29)
    assert plots.main(["--run", str(tmp_path / "run"), "--out", str(tmp_path)]) == 1
    assert "tt_sample_30" in capsys.readouterr().err


def test_an_empty_folder_fails(plots, tmp_path, capsys):
    assert plots.main(["--run", str(tmp_path / "nothing"), "--out", str(tmp_path)]) == 1
    assert "missing" in capsys.readouterr().err

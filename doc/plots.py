#!/usr/bin/env python3
"""Datasheet curves"""

import argparse
import csv
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from vrefmeas import settling
from vrefmeas.post import BAND, CYCLE, TEMPERATURES
from vrefmeas.waveform import MeasureError, read

CORNERS = ("tt", "slow", "fast")
COLOURS = {"tt": "tab:blue", "slow": "tab:orange", "fast": "tab:green"}
SAMPLES = 30
SIZE = (8, 5)
DPI = 100
LIMIT_BYTES = 100_000
GENERATOR = "make plots (doc/plots.py)"


class Missing(RuntimeError):
    """A file that a curve needs is not in the run or model folder."""


def need(path):
    if not path.is_file():
        raise Missing(f"{path} is missing")
    return path


def waveform(path, names):
    try:
        return read(need(path), names)
    except MeasureError as error:
        raise Missing(str(error)) from None


def condition(folder):
    """Process, supply in volts and temperature as the deck's first line states them."""
    first = need(folder / "run.sp").read_text().splitlines()[0]
    match = re.fullmatch(r"\* run at (\w+), ([\d.]+) V, ([\d.-]+) C.*", first.strip())
    if not match:
        raise Missing(f"{folder / 'run.sp'} does not begin with the corner line: {first!r}")
    return match.group(1), float(match.group(2)), float(match.group(3))


def corner_label(corner, folder):
    process, supply, temperature = condition(folder)
    if process == corner:
        return f"{corner} ({supply:g} V, {temperature:g} C)"
    return f"{corner} ({process}, {supply:g} V, {temperature:g} C)"


def extracted(folder):
    """The blocks that the run took from extracted layouts, from the cells it simulated."""
    text = need(folder / "cells.spice").read_text()
    return re.findall(r"^\* (\w+), extracted by Magic", text, re.MULTILINE)


def netlist(folder):
    blocks = extracted(folder)
    if not blocks:
        return "whole macro, every block from its schematic"
    return f"whole macro, {' and '.join(blocks)} extracted, the other blocks from their schematics"


def rows(path):
    """A CSV with a '#' comment line on top and a header, as a dict of columns (empty cells are nan)."""
    with open(need(path)) as stream:
        table = list(csv.reader(line for line in stream if not line.startswith("#")))
    if len(table) < 2:
        raise Missing(f"{path} holds no rows")
    header, body = table[0], table[1:]
    try:
        return {name: np.array([float(row[index]) if row[index] else np.nan for row in body])
                for index, name in enumerate(header)}
    except (ValueError, IndexError) as error:
        raise Missing(f"{path} is garbled: {error}") from None


def column(table, name, path):
    if name not in table:
        raise Missing(f"{path} has no column {name}")
    return table[name]


def figure(title, source):
    plot, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    axes.set_title(f"{title}\n{source}", fontsize=10)
    return plot, axes


def save(plot, out, name, origin):
    plot.text(0.01, 0.01, f"{GENERATOR} from signoff run signoff/vref.toml, {origin}", fontsize=7, color="0.4")
    plot.tight_layout(rect=(0, 0.03, 1, 1))
    path = out / name
    plot.savefig(path, dpi=DPI)
    plt.close(plot)
    size = path.stat().st_size
    if size > LIMIT_BYTES:
        raise Missing(f"{path} came out at {size} bytes, above {LIMIT_BYTES}")
    print(f"wrote {path} ({size // 1000} kB)")


# Curves from the transistor-level run

def startup(run, out):
    plot, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=SIZE, dpi=DPI, height_ratios=(2, 1))
    source = netlist(run / "startup" / "tt")
    top.set_title(f"Start-up of VREF and READY from EN\n{source}", fontsize=10)
    for corner in CORNERS:
        folder = run / "startup" / corner
        time, wave = waveform(folder / "startup.txt", ["vref", "en", "ready"])
        _, supply, _ = condition(folder)
        enable = settling.first_rise(time, wave["en"], supply / 2)
        final = settling.final_value(time, wave["vref"], CYCLE, 2)
        settled = settling.settling_time(time, wave["vref"], final, BAND, enable)
        label = f"{corner_label(corner, folder)}, within 0.5 % at {settled * 1e6:.2f} us"
        top.plot((time - enable) * 1e6, wave["vref"] * 1e3, color=COLOURS[corner], lw=1, label=label)
        bottom.plot((time - enable) * 1e6, wave["ready"], color=COLOURS[corner], lw=1)
    top.set_ylabel("VREF (mV)")
    top.legend(fontsize=8, loc="lower right")
    bottom.set_ylabel("READY (V)")
    bottom.set_xlabel("time from EN (us)")
    for axes in (top, bottom):
        axes.grid(alpha=0.3)
    save(plot, out, "vref_startup.png", "the startup bench")


def ripple(run, out):
    plot, axes = figure("Ripple on VREF over the last two sequencer cycles (8 us) of the settled macro",
                        netlist(run / "startup" / "tt"))
    for corner in CORNERS:
        folder = run / "startup" / corner
        time, wave = waveform(folder / "startup.txt", ["vref", "en", "ready"])
        start = time[-1] - 2 * CYCLE
        window, values = settling.window(time, wave["vref"], start, time[-1])
        final = settling.final_value(time, wave["vref"], CYCLE, 2)
        peak = settling.ripple(time, wave["vref"], CYCLE, 2)
        label = f"{corner_label(corner, folder)}, {peak * 1e3:.2f} mV peak to peak about {final * 1e3:.1f} mV"
        axes.plot((window - start) * 1e6, (values - final) * 1e3, color=COLOURS[corner], lw=1, label=label)
    axes.set_xlabel("time (us)")
    axes.set_ylabel("VREF less its mean (mV)")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    save(plot, out, "vref_ripple.png", "the startup bench")


def mismatch(run, out):
    folders = [run / "startup" / f"tt_sample_{index}" for index in range(1, SAMPLES + 1)]
    settled = []
    for folder in folders:
        time, wave = waveform(folder / "startup.txt", ["vref", "en", "ready"])
        settled.append(settling.final_value(time, wave["vref"], CYCLE, 2) * 1e3)
    settled = np.array(settled)
    mean, sigma = settled.mean(), settled.std(ddof=1)
    time, wave = waveform(run / "startup" / "tt" / "startup.txt", ["vref", "en", "ready"])
    nominal = settling.final_value(time, wave["vref"], CYCLE, 2) * 1e3

    plot, axes = figure(f"Settled VREF over {SAMPLES} fixed-seed mismatch samples at tt", netlist(folders[0]))
    axes.hist(settled, bins=12, color="tab:blue", alpha=0.7, edgecolor="white")
    axes.axvspan(mean - sigma, mean + sigma, color="tab:blue", alpha=0.1, label="within one sigma of the mean")
    axes.axvline(mean, color="tab:blue", lw=1.5, label=f"mean {mean:.2f} mV, sigma {sigma:.2f} mV")
    axes.axvline(nominal, color="0.3", lw=1, ls="--", label=f"tt without mismatch, {nominal:.2f} mV")
    axes.set_xlabel("settled VREF (mV)")
    axes.set_ylabel("samples")
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3)
    save(plot, out, "vref_mismatch.png", "the startup bench's mismatch samples")
    return mean, sigma


# Curves of the model, with the transistor points beside them

def tempco(run, model, out):
    blocks = " and ".join(extracted(run / "tempco" / "tt")) or "no block"
    plot, axes = figure("VREF against temperature at each corner",
                        f"lines: model in 1 C steps (doc/model); points: tempco bench, {blocks} extracted")
    for corner in CORNERS:
        path = model / f"fine_sweep_{corner}.csv"
        sweep = rows(path)
        axes.plot(column(sweep, "temp_c", path), column(sweep, "model_vref_mv", path), color=COLOURS[corner], lw=1.2,
                  label=f"{corner}, model")
        points = []
        for temperature in TEMPERATURES:
            time, wave = waveform(run / "tempco" / corner / f"temp_{temperature:g}" / "startup.txt", ["vref", "en", "ready"])
            points.append(settling.final_value(time, wave["vref"], CYCLE, 1) * 1e3)
        axes.plot(TEMPERATURES, points, "o", color=COLOURS[corner], ms=5, label=f"{corner}, transistors")
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("settled VREF (mV)")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8, ncol=3, loc="lower center", bbox_to_anchor=(0.5, 0.2))
    save(plot, out, "vref_tempco.png", "the tempco bench, and the model sweeps of make model-sweeps")


def duty(run, model, out, corner="tt"):
    path = model / f"duty_sweep_{corner}.csv"
    sweep = rows(path)
    cycle = column(sweep, "duty", path) * 100
    transistor = column(sweep, "transistor_vref_mv", path)
    if np.count_nonzero(np.isfinite(transistor)) != 1:
        raise Missing(f"{path} holds {np.count_nonzero(np.isfinite(transistor))} transistor points, not one")
    plot, axes = figure(f"VREF against the duty of the bench clock at {corner}",
                        "line: real-number model (doc/model); point: whole macro at transistor level, from the model bench")
    axes.plot(cycle, column(sweep, "model_vref_mv", path), color=COLOURS[corner], lw=1.2, marker=".", label="model")
    axes.plot(cycle, transistor, "o", color="0.2", ms=6, label="transistors")
    axes.set_xlabel("clock duty (%)")
    axes.set_ylabel("settled VREF (mV)")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    save(plot, out, "vref_duty.png", "the model sweeps of make model-sweeps")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the datasheet curves from a finished sign-off run.")
    parser.add_argument("--run", type=Path, default=ROOT / "build" / "signoff" / "vref",
                        help="the folder of a finished 'signoff run signoff/vref.toml'")
    parser.add_argument("--model", type=Path, default=ROOT / "doc" / "model", help="the model's sweeps")
    parser.add_argument("--out", type=Path, default=ROOT / "doc")
    arguments = parser.parse_args(argv)
    run = arguments.run.resolve() / "spec"
    model = arguments.model.resolve()
    print(f"reading the sign-off run in {run}")
    print(f"reading the model sweeps in {model}")
    arguments.out.mkdir(parents=True, exist_ok=True)
    try:
        startup(run, arguments.out)
        ripple(run, arguments.out)
        mean, sigma = mismatch(run, arguments.out)
        print(f"mismatch: mean {mean:.3f} mV, sigma {sigma:.3f} mV")
        tempco(run, model, arguments.out)
        duty(run, model, arguments.out)
    except (Missing, MeasureError) as error:
        print(f"error: {error}; run 'signoff run signoff/vref.toml' and 'make model-sweeps', or give --run and --model", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

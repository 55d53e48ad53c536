"""Figures of a bench run, from the waveforms its deck wrote."""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

from . import dropout, loopgain, noise, settling
from .waveform import MeasureError, read, read_complex

CYCLE = 4e-6  # one sequencer cycle, four clock periods
CLOCK = 1e-6
BAND = 0.005  # settling band of the start-up row
TEMPERATURES = (0.0, 21.25, 42.5, 63.75, 85.0)


def final_after_ready(time, vref, ready, cycles):
    """Final value over the last whole cycles, refusing a window that starts before READY rises."""
    start = time[-1] - cycles * CYCLE
    if start < ready:
        raise MeasureError(f"the final window starts at {start * 1e6:.2f} us, before READY rises at {ready * 1e6:.2f} us")
    return settling.final_value(time, vref, CYCLE, cycles)


def startup(folder, vdd):
    time, wave = read(folder / "startup.txt", ["vref", "en", "ready"])
    enable = settling.first_rise(time, wave["en"], vdd / 2)
    ready = settling.first_rise(time, wave["ready"], vdd / 2, enable)
    final = final_after_ready(time, wave["vref"], ready, 2)
    at_ready = wave["vref"][time >= ready][0]
    after_ready = settling.cycle_means(time, wave["vref"], CYCLE, ready)
    return {
        "vref_mv": final * 1e3,
        "ripple_mv": settling.ripple(time, wave["vref"], CYCLE, 2) * 1e3,
        "startup_us": settling.settling_time(time, wave["vref"], final, BAND, enable) * 1e6,
        "ready_us": (ready - enable) * 1e6,
        "ready_error_pct": (at_ready - final) / final * 100,
        "after_ready_mv": max(abs(mean - final) for mean in after_ready) * 1e3,
    }


def line(folder, vdd):
    levels = {}
    for name in ("low", "high"):
        time, wave = read(folder / f"line_{name}.txt", ["vref", "vdd"])
        supply = settling.average(time, wave["vdd"], time[-1] - CYCLE, time[-1])
        levels[name] = (settling.final_value(time, wave["vref"], CYCLE, 1), supply)
    span = levels["high"][1] - levels["low"][1]
    if span < 0.1:
        raise MeasureError(f"the supply moved by only {span:.3g} V between the two runs")
    return {"line_mv_per_v": abs(levels["high"][0] - levels["low"][0]) / span * 1e3}


def supply(folder, vdd):
    time, wave = read(folder / "supply.txt", ["idd", "ready"])
    ready = settling.first_rise(time, wave["ready"], vdd / 2)
    start = time[-1] - CYCLE
    if start < ready:
        raise MeasureError(f"the averaging window starts at {start * 1e6:.2f} us, before READY at {ready * 1e6:.2f} us")
    return {"idd_ua": settling.average(time, wave["idd"], start, time[-1]) * 1e6, "ready_us": ready * 1e6}


def shutdown(folder, vdd):
    time, wave = read(folder / "shutdown.txt", ["idd", "ready"])
    start = time[-1] - 4 * CLOCK
    _, levels = settling.window(time, wave["ready"], start, time[-1])
    return {"ioff_na": settling.average(time, wave["idd"], start, time[-1]) * 1e9, "ready_level": float(levels.max())}


def powerup(folder, vdd):
    time, wave = read(folder / "powerup.txt", ["vref", "ready"])
    ready = settling.first_rise(time, wave["ready"], vdd / 2)
    final = final_after_ready(time, wave["vref"], ready, 2)
    settled = settling.settling_time(time, wave["vref"], final, BAND, 0.0)
    return {"ready_margin_us": (ready - settled) * 1e6, "ready_early": float(ready < settled),
            "ready_us": ready * 1e6, "vref_mv": final * 1e3}


def dropout_figures(folder, vdd):
    time, wave = read(folder / "dropout.txt", ["vref", "ready", "vdd"])
    return dropout.ready_margin(time, wave["vref"], wave["ready"], wave["vdd"], vdd, CYCLE, BAND)


def loop(folder, vdd):
    figures = {}
    for boosted in (False, True):
        for phase in ("reset", "amplify", "hold"):
            name = phase + "_boost" * boosted
            point = loopgain.read_point(folder / f"op_{name}.txt")
            loopgain.check_point(point, boosted)
            frequency, wave = read_complex(folder / f"loop_{name}.txt", ["loop"])
            figures[f"pm_{name}_deg"] = loopgain.phase_margin(frequency, wave["loop"])
            figures[f"ugf_{name}_mhz"] = loopgain.unity_frequency(frequency, wave["loop"]) / 1e6
            for key, value in point.items():
                quantity, unit = key.split("_")
                figures[f"{quantity}_{name}_{unit}"] = value
    return figures


# Noise band and spot frequencies
NOISE_BAND = (10.0, 1e9)
SPOTS = {"1khz": 1e3, "100khz": 1e5}
RESISTOR_RATIO = (0.8, 1.25)


def noise_figures(folder, vdd, temperature):
    point = loopgain.read_point(folder / "op_hold.txt")
    loopgain.check_point(point, False)
    energy = noise.thermal_energy(temperature)

    # Trust no density before the lone rppd shows 4kTR
    _, check = read(folder / "noise_rppd.txt", ["output", "input"])
    ratio = noise.resistor_ratio(energy, check["output"], check["input"])
    low, high = RESISTOR_RATIO
    if not low <= ratio <= high:
        raise MeasureError(f"the lone rppd gives {ratio:.3g} times 4kTR, so the poly resistors do not make their thermal noise")

    # Integrate the density at VREF
    frequency, wave = read(folder / "noise_vref.txt", ["vref"])
    band = noise.band_rms(frequency, wave["vref"], *NOISE_BAND)
    spots = {f"density_{name}_nv": noise.spot(frequency, wave["vref"], at) * 1e9 for name, at in SPOTS.items()}

    # Add the sampled kT/C terms
    # The next stage's 2 pF on VREF is the same cap_cmim as C_H, so the hold term counts it twice.
    scale, caps = read_complex(folder / "caps.txt", ["unit", "half", "hold"])
    unit, half, hold = (noise.capacitance(scale[0], caps[name][0]) for name in ("unit", "half", "hold"))
    hold_ktc = noise.sampled_ktc(energy, 2 * hold)
    core_ktc = noise.core_ktc(energy, unit, half)
    total = np.sqrt(band ** 2 + hold_ktc ** 2 + core_ktc ** 2)

    return {"noise_uv_rms": band * 1e6} | spots | {
        "ktc_hold_uv": hold_ktc * 1e6,
        "ktc_core_uv": core_ktc * 1e6,
        "total_uv_rms": float(total) * 1e6,
        "rppd_noise_ratio": ratio,
        "unit_ff": unit * 1e15,
    }


BENCHES = {"startup": startup, "line": line, "supply": supply, "shutdown": shutdown,
           "powerup": powerup, "loopgain": loop, "dropout": dropout_figures, "noise": noise_figures}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."), help="the run folder")
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "nan")))
    parser.add_argument("--temp", type=float, default=float(os.environ.get("SIGNOFF_TEMP", "nan")), help="degrees C, for the noise bench")
    arguments = parser.parse_args(argv)
    if not arguments.vdd > 0:
        parser.error("the supply is unknown: give --vdd or set SIGNOFF_VDD")
    print(f"reading the {arguments.bench} waveforms in {arguments.dir}", file=sys.stderr)
    if arguments.bench == "noise" and not arguments.temp > -273.15:
        parser.error("the temperature is unknown: give --temp or set SIGNOFF_TEMP")
    try:
        if arguments.bench == "noise":
            figures = noise_figures(Path(arguments.dir), arguments.vdd, arguments.temp)
        else:
            figures = BENCHES[arguments.bench](Path(arguments.dir), arguments.vdd)
    except MeasureError as error:
        print(f"Error: {error}")
        return 1
    for name, value in figures.items():
        if not re.fullmatch(r"[a-z]\w*", name):
            raise ValueError(name)
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

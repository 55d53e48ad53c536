"""Parameters of the real-number model, fitted to block runs."""

import re
from collections import defaultdict

import numpy as np
from scipy.optimize import curve_fit, least_squares, minimize_scalar

from .waveform import MeasureError

BOLTZMANN_Q = 8.617333e-5
T_NOM = 300.15
ZERO_C = 273.15

# Core nodes whose capacitance to N the charge equation carries by name
PLATES = {"bf": "C_F", "ba": "C_A", "bb": "C_B", "out": "C_FO"}


def _value(text):
    """A SPICE number with an optional scale suffix."""
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[afpnumk])?", text.strip().lower())
    if not match:
        raise MeasureError(f"not a number: {text!r}")
    scale = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def subckt_lines(netlist, name):
    """The body of one .subckt, with continuation lines joined."""
    lines, inside, found = [], False, False
    for raw in netlist.splitlines():
        line = raw.strip()
        if line.startswith("+") and inside and lines:
            lines[-1] += " " + line[1:]
            continue
        words = line.lower().split()
        if words[:2] == [".subckt", name.lower()]:
            inside = found = True
            continue
        if inside and words[:1] == [".ends"]:
            inside = False
            continue
        if inside and line and not line.startswith("*"):
            lines.append(line)
    if not found:
        raise MeasureError(f"the netlist holds no subckt {name}")
    return lines


def core_capacitors(netlist, node="inn"):
    """Capacitors on a node of vref_core: cap_cmim sizes by plate, wiring capacitance by plate.

    Returns ({plate: [(w, l), ...]}, {plate: farads}) where plate is the other node.
    """
    mim, wiring = defaultdict(list), defaultdict(float)
    for line in subckt_lines(netlist, "vref_core"):
        words = line.split()
        first = words[0].lower()
        if first.startswith("x") and len(words) >= 4 and words[3].lower() == "cap_cmim":
            ends = words[1:3]
            if node not in ends or ends[0] == ends[1]:
                continue
            other = ends[1] if ends[0] == node else ends[0]
            size = dict(word.lower().split("=", 1) for word in words[4:] if "=" in word)
            if "w" not in size or "l" not in size:
                raise MeasureError(f"a cap_cmim without its size: {line}")
            if _value(size.get("m", "1")) != 1:
                raise MeasureError(f"a cap_cmim with m: {line}")
            mim[other].append((round(_value(size["w"]), 12), round(_value(size["l"]), 12)))
        elif first.startswith("c") and len(words) >= 4:
            ends = words[1:3]
            if node not in ends or ends[0] == ends[1]:
                continue
            other = ends[1] if ends[0] == node else ends[0]
            wiring[other] += _value(words[3])
    if not mim:
        raise MeasureError(f"no cap_cmim on {node} in vref_core")
    return dict(mim), dict(wiring)


def core_feeds(netlist):
    """Bias feed units and npn units of Q1, Q8 and the replica, counted in vref_core.

    A feed is a PMOS with its gate on vbp; its drain is whichever of its channel ends is not VDDA.
    """
    feeds, units = defaultdict(int), defaultdict(int)
    for line in subckt_lines(netlist, "vref_core"):
        words = line.split()
        if len(words) < 6:
            continue
        model = words[5].lower() if words[0].lower().startswith("x") else ""
        if "pmos" in model and words[2] == "vbp":
            ends = [node for node in (words[1], words[3]) if node != "VDDA"]
            feeds[ends[0] if ends else "VDDA"] += 1
        elif words[0].lower().startswith("x") and len(words) >= 6 and words[5].lower() == "npn13g2":
            units[words[1]] += 1
    counts = {"Q1_FEED": feeds["d1"], "Q8_FEED": feeds["d8"], "REPLICA_FEED": feeds["inp"], "BOOST_FEED": feeds["rb1"],
              "Q1_UNITS": units["d1"], "Q8_UNITS": units["d8"]}
    if min(counts.values()) == 0:
        raise MeasureError(f"a diode branch of vref_core has no feed or no npn: {counts}")
    return {name: float(value) for name, value in counts.items()}


def summing_node(mim, wiring, unit_farads):
    """C_F, C_A, C_B, C_FO and the rest on N (C_N), from the capacitor lists and measured cap_cmim values.

    unit_farads maps (w, l) to the kit's capacitance of one cap_cmim at the corner.
    """
    values = {name: 0.0 for name in ("C_F", "C_A", "C_B", "C_FO", "C_N")}
    for plate, sizes in mim.items():
        total = sum(unit_farads[size] for size in sizes)
        values[PLATES.get(plate, "C_N")] += total
    for plate, farads in wiring.items():
        values[PLATES.get(plate, "C_N")] += farads
    if min(values["C_F"], values["C_A"], values["C_B"]) <= 0:
        raise MeasureError(f"a capacitor of the charge equation is missing: {values}")
    return values


def diode_voltage(current, units, kelvin, saturation, emission, xti, gap):
    """The model's diode law, as in vref_model.sv."""
    thermal = BOLTZMANN_Q * kelvin
    scaled = units * saturation * (kelvin / T_NOM) ** (xti / emission) * np.exp((kelvin / T_NOM - 1) * gap / (emission * thermal))
    return emission * thermal * np.log(current / scaled + 1)


def fit_bias(celsius, unit_amps):
    """BIAS_UNIT at T_NOM and BIAS_EXPONENT of I = BIAS_UNIT (T / T_NOM) ^ BIAS_EXPONENT."""
    kelvin = np.asarray(celsius, float) + ZERO_C
    amps = np.asarray(unit_amps, float)
    if amps.size < 3 or np.any(amps <= 0):
        raise MeasureError("the bias fit needs three or more positive currents")
    slope, intercept = np.polyfit(np.log(kelvin / T_NOM), np.log(amps), 1)
    law = np.exp(intercept) * (kelvin / T_NOM) ** slope
    return {"BIAS_UNIT": float(np.exp(intercept)), "BIAS_EXPONENT": float(slope)}, float(np.max(np.abs(law / amps - 1)))


def fit_diodes(celsius, vbe1, vbe8, vrep, unit_amps, feeds):
    """IS, N_EMISSION, XTI, EG and the drift of Q8's feed share, from a temperature sweep.

    The Q8 share drifts with temperature (Q8_FEED_TC, per kelvin) because its feed runs at a lower
    diode voltage than Q1's, and dVBE over VT rose by 0.05 % per kelvin in the first sweep.

    The bias current at each temperature is the measured unit current, so the diode law alone is fitted.
    feeds gives the drawn Q1_FEED, Q8_FEED, REPLICA_FEED, Q1_UNITS and Q8_UNITS. Returns (parameters, worst residual in volts).
    """
    kelvin = np.asarray(celsius, float) + ZERO_C
    vbe1, vbe8, vrep, amps = (np.asarray(x, float) for x in (vbe1, vbe8, vrep, unit_amps))
    q1_feed, q1_units, q8_units = feeds["Q1_FEED"], feeds["Q1_UNITS"], feeds["Q8_UNITS"]

    def predicted(p):
        saturation, emission, xti, gap, drift = np.exp(p[0]), *p[1:]
        q8_feed, replica_feed = feeds["Q8_FEED"], feeds["REPLICA_FEED"]
        law = lambda feed, units: diode_voltage(feed * amps, units, kelvin, saturation, emission, xti, gap)
        return law(q1_feed, q1_units), law(q8_feed * (1 + drift * (kelvin - T_NOM)), q8_units), law(replica_feed, 1.0)

    def residual(p):
        one, eight, replica = predicted(p)
        # dVBE reaches VREF three times over, so weigh it accordingly
        return np.concatenate([one - vbe1, 3 * ((one - eight) - (vbe1 - vbe8)), replica - vrep])

    # Start from the saturation current that fits Q1 at the middle of the sweep
    middle = len(kelvin) // 2
    start_is = q1_feed * amps[middle] / q1_units / np.exp(vbe1[middle] / (BOLTZMANN_Q * kelvin[middle]))
    start_is /= (kelvin[middle] / T_NOM) ** 3 * np.exp((kelvin[middle] / T_NOM - 1) * 1.12 / (BOLTZMANN_Q * kelvin[middle]))
    start = [np.log(start_is), 1.0, 3.0, 1.12, 0.0]
    result = least_squares(residual, start, x_scale=[1, 0.01, 0.5, 0.01, 1e-4], max_nfev=4000)
    if not result.success:
        raise MeasureError(f"the diode fit did not converge: {result.message}")
    one, eight, replica = predicted(result.x)
    worst = float(max(np.max(np.abs(one - vbe1)), np.max(np.abs((one - eight) - (vbe1 - vbe8))), np.max(np.abs(replica - vrep))))
    names = ("IS", "N_EMISSION", "XTI", "EG", "Q8_FEED_TC")
    values = [float(np.exp(result.x[0]))] + [float(x) for x in result.x[1:]]
    return dict(zip(names, values)), worst


def first_order(time, values, start, stop):
    """Time constant, start and final value of a first-order step fitted over [start, stop]."""
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 10:
        raise MeasureError(f"too few samples to fit a step from {start:g} to {stop:g} s")
    times, samples = time[inside] - start, values[inside]
    step = lambda t, final, initial, tau: final + (initial - final) * np.exp(-t / tau)
    guess = [samples[-1], samples[0], (stop - start) / 8]
    try:
        (final, initial, tau), _ = curve_fit(step, times, samples, p0=guess, maxfev=5000)
    except RuntimeError as error:
        raise MeasureError(f"no first-order fit from {start:g} to {stop:g} s: {error}") from None
    if not 0 < tau < 10 * (stop - start):
        raise MeasureError(f"a first-order fit gave a time constant of {tau:g} s")
    return float(tau), float(initial), float(final)


def diode_recovery(time, values, start, stop, thermal):
    """Time constant and final level of a diode node recovering over [start, stop], as the model's diode node.

    The model's node, C dv/dt = I (1 - exp((v - v_law) / (N VT))), gives
    v = v_law - N VT ln(1 + a exp(-t / tau)) with tau = C N VT / I; thermal is N VT in volts.
    A dip (a > 0) recovers at first at I / C, a rise (a < 0) at first faster than tau.
    """
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 10 or not np.all(np.isfinite(values[inside])):
        raise MeasureError(f"too few finite samples to fit a diode node from {start:g} to {stop:g} s")
    times, samples = time[inside] - start, values[inside]
    law = lambda t, final, a, tau: final - thermal * np.log(1 + a * np.exp(-t / tau))
    first = np.exp(-(samples[0] - samples[-1]) / thermal) - 1
    try:
        (final, a, tau), _ = curve_fit(law, times, samples, p0=[samples[-1], first, (stop - start) / 8],
                                       bounds=([samples.min() - thermal, -0.999, 1e-12], [samples.max() + thermal, 1e6, 1.0]),
                                       maxfev=5000)
    except (RuntimeError, ValueError) as error:
        raise MeasureError(f"no diode-node fit from {start:g} to {stop:g} s: {error}") from None
    if not 0 < tau < 10 * (stop - start):
        raise MeasureError(f"a diode-node fit gave a time constant of {tau:g} s")
    return float(tau), float(final)


def reset_charge(c, gain, reset, amplify):
    """The charge that the switches leave on N, from a core run's node voltages at the end of reset and of amplify.

    This solves the model's amplify equation for Q_RESET. The run's OTA has an offset that the model
    leaves out, because it cancels, so N in amplify is taken as the replica plus that offset less out / A.
    reset and amplify map vbe1, vbe8, vrep and out to volts.
    """
    total = c["C_F"] + c["C_A"] + c["C_B"] + c["C_N"] + c["C_FO"]
    offset = reset["out"] - reset["vrep"] * gain / (1 + gain)
    numerator = ((c["C_F"] + c["C_B"]) * reset["vbe1"] - c["C_A"] * amplify["vbe1"] - c["C_B"] * amplify["vbe8"]
                 + total * (amplify["vrep"] + offset) - (total - c["C_FO"]) * reset["out"])
    return float(numerator - amplify["out"] * (c["C_F"] + c["C_FO"] + total / gain))


def amplify_output(c, gain, vbe1_reset, vn_reset, vbe1, vbe8, vrep, charge):
    """The model's amplify target for the given node voltages and reset charge, as in vref_model.sv.

    vbe1, vbe8 and vrep may be arrays, for a target that follows a run's node voltages in time.
    """
    total = c["C_F"] + c["C_A"] + c["C_B"] + c["C_N"] + c["C_FO"]
    numerator = ((c["C_F"] + c["C_B"]) * vbe1_reset - c["C_A"] * np.asarray(vbe1) - c["C_B"] * np.asarray(vbe8)
                 + total * np.asarray(vrep) - (total - c["C_FO"]) * vn_reset - charge)
    target = numerator / (c["C_F"] + c["C_FO"] + total / gain)
    return float(target) if np.ndim(target) == 0 else target


def amplify_target(c, gain, reset, vbe1, vbe8, vrep, charge):
    """The amplify target from a core run's node voltages, with the OTA's offset as reset_charge takes it.

    reset maps vbe1, vrep and out at the end of reset to volts.
    """
    offset = reset["out"] - reset["vrep"] * gain / (1 + gain)
    return amplify_output(c, gain, reset["vbe1"], reset["out"], vbe1, vbe8, np.asarray(vrep) + offset, charge)


def node_capacitance(tau, current, celsius, emission, switched=0.0):
    """Grounded capacitance of a diode node from its small-signal recovery time constant.

    A node fed with current I into a diode recovers with tau = C N VT / I, so C = tau I / (N VT);
    switched is the part of C that the switched capacitors on the node in that phase make up. The
    result is negative when the node recovers faster than its switched capacitors allow, which a
    sound core does not do; the caller decides what to make of it.
    """
    thermal = emission * BOLTZMANN_Q * (celsius + ZERO_C)
    if not (tau > 0 and current > 0 and thermal > 0):
        raise MeasureError(f"no node capacitance from tau {tau:g} s and {current:g} A")
    return float(tau * current / thermal - switched)


def lag_time_constant(time, values, target, start, stop, step=1e-9):
    """Time constant of a first-order lag of values behind target over [start, stop], and the rms residual.

    Both waveforms are resampled on a uniform grid; the lag starts from values at start and follows
    target with exp(-step / tau) per step, as the model's output does.
    """
    grid = np.arange(start, stop, step)
    time, values, target = (np.asarray(x, float) for x in (time, values, target))
    if grid.size < 20 or time.size < 10 or time[0] > start or time[-1] < stop:
        raise MeasureError(f"the waveforms do not cover {start:g} to {stop:g} s")
    if not (np.all(np.isfinite(values)) and np.all(np.isfinite(target))):
        raise MeasureError("a lag fit on a waveform that is not finite")
    measured, driving = np.interp(grid, time, values), np.interp(grid, time, target)

    def lagged(tau):
        decay = np.exp(-step / tau)
        follow = np.empty_like(driving)
        follow[0] = measured[0]
        for index in range(1, driving.size):
            follow[index] = driving[index - 1] + (follow[index - 1] - driving[index - 1]) * decay
        return follow

    rms = lambda log_tau: float(np.sqrt(np.mean((lagged(np.exp(log_tau)) - measured) ** 2)))
    low, high = np.log(step), np.log(stop - start)
    result = minimize_scalar(rms, bounds=(low, high), method="bounded", options={"xatol": 1e-3})
    if not result.success or result.x < low + 0.05 or result.x > high - 0.05:
        raise MeasureError(f"no lag fit from {start:g} to {stop:g} s: time constant {np.exp(result.x):g} s at a bound")
    return float(np.exp(result.x)), float(result.fun)


def step_at(time, values, edge, before, after):
    """Change of a waveform across an edge, from before s ahead of it to after s past it."""
    early = np.interp(edge - before, time, values)
    late = np.interp(edge + after, time, values)
    return float(late - early)


def interpolate_gain(celsius, gains, temperature):
    """Open-loop gain at a temperature, linear in dB between the measured ones."""
    decibels = 20 * np.log10(np.asarray(gains, float))
    return float(10 ** (np.interp(temperature, celsius, decibels) / 20))

"""Model bench: block runs, the fit, the real-number model and the whole macro at one corner."""

import csv
import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import fit, post, settling, tempco, waveform
from .waveform import MeasureError, read

ROOT = Path(__file__).resolve().parents[1]
RUN_TIME = ROOT / "benches/run_time.sh"
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
GAIN_TEMPERATURES = (0.0, 42.5, 85.0)
CHARGE_TEMPERATURES = (0.0, 42.5, 85.0)
FINE_TEMPERATURES = tuple(float(t) for t in range(0, 86))
DUTIES = (0.30, 0.35, 0.40, 0.45, 0.50, 0.55, 0.60, 0.65, 0.70)
HOLD_SIZE = (36e-6, 36e-6)
# The core run's last cycle starts here: reset to 13 us, amplify to 16 us, hold closed from 14 to 15.5 us
LAST = 12e-6
CYCLE = post.CYCLE
# A singular matrix that gmin stepping then resolves is only a warning, so the failed solution
# is caught by its own error line instead.
ERROR_LINE = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small", re.I | re.M)

UNIT_FEED = "xfeed fd vbp VDDA VDDA sg13_lv_pmos w=2u l=10u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u"
REPLICA_CM = ("XMCM inp vbp VDDA VDDA sg13_lv_pmos w=2u l=10u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u\n"
              "XQCM inp inp 0 0 npn13G2 Nx=1 selft=0")


def log(message):
    print(message, file=sys.stderr, flush=True)


class Corner:
    """What signoff gives a command bench."""

    def __init__(self):
        try:
            self.folder = Path(os.environ["SIGNOFF_DIR"])
            self.header = Path(os.environ["SIGNOFF_HEADER"])
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.temp = float(os.environ["SIGNOFF_TEMP"])
            self.name = os.environ.get("SIGNOFF_CORNER", "corner")
        except KeyError as missing:
            raise MeasureError(f"{missing} is not set: run the bench through signoff") from None
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise MeasureError(f"{path} is missing")


def spiceinit(folder):
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    for name in OSDI:
        if not (kit / name).is_file():
            raise MeasureError(f"{kit / name} is missing")
        lines.append(f"osdi {kit / name}")
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def ngspice(corner, name, body, folder=None):
    """Run one deck in the corner's folder, or the folder given, and return its log; any ngspice error fails the bench."""
    folder = folder or corner.folder
    deck = folder / f"{name}.sp"
    # Record the run time for the time table
    body = body.replace("\n.endc", f"\nshell sh {RUN_TIME}\n.endc")
    deck.write_text(f"* Model bench, {name} block run\n.include {corner.header}\n.include {corner.netlist}\n{body}\n.end\n")
    log(f"running the {name} deck")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    text = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(text)
    if result.returncode != 0 or ERROR_LINE.search(text):
        found = ERROR_LINE.search(text)
        raise MeasureError(f"the {name} deck failed (exit {result.returncode}): {found.group(0) if found else 'see ' + name + '.log'}")
    return text


def echoed(text, tag, count):
    """Rows of numbers that a deck echoed after a tag."""
    rows = []
    for line in text.splitlines():
        words = line.split()
        if words[:1] == [tag]:
            try:
                rows.append([float(word) for word in words[1:]])
            except ValueError:
                raise MeasureError(f"an unparsed line: {line!r}") from None
    if len(rows) != count or any(len(row) != len(rows[0]) for row in rows):
        raise MeasureError(f"expected {count} lines of {tag}, found {len(rows)}")
    return np.array(rows)


# Block decks

def capacitors(corner, sizes):
    """The kit's value of each cap_cmim size and of a 20 fF wire load at the corner, by an AC sense at 1 MHz."""
    lines, reads = [], []
    for index, (width, length) in enumerate(sizes):
        lines += [f"v{index} n{index} 0 dc 0 ac 1", f"x{index} n{index} 0 cap_cmim w={width:g} l={length:g}"]
        reads.append(f"let c{index} = -imag(i(v{index})) / (2 * pi * 1e6)\necho \"cap {index} $&c{index}\"")
    lines += ["vw nw 0 dc 0 ac 1", "xw nw 0 cparasitic C=20f"]
    reads.append("let cw = -imag(i(vw)) / (2 * pi * 1e6)\necho \"cap -1 $&cw\"")
    body = "\n".join(lines) + "\n.control\nac lin 1 1e6 1e6\n" + "\n".join(reads) + "\n.endc"
    rows = echoed(ngspice(corner, "caps", body), "cap", len(sizes) + 1)
    values = {size: rows[index, 1] for index, size in enumerate(sizes)}
    return values, float(rows[-1, 1])


def diodes(corner):
    """VBE1, VBE8, the replica and one bias unit's current from 0 to 85 C, core in reset, OTA closing it."""
    body = f"""vvdda VDDA 0 {{vdd}}
xbias VDDA 0 vbp vbn vbc vref_bias
xcore VDDA 0 vbp 0 VDDA 0 inp inn out vref_core
xota VDDA 0 vbn vbp vbc 0 inp inn out vref_ota
* one bias unit into a sense source near the diode level
{UNIT_FEED}
vfeed fd 0 0.6
.control
dc temp 0 85 5
wrdata diodes.txt v(xcore.d1) v(xcore.d8) v(inp) i(vfeed)
.endc"""
    ngspice(corner, "diodes", body)
    celsius, wave = read(corner.folder / "diodes.txt", ["vbe1", "vbe8", "vrep", "unit"])
    return celsius, wave


def gains(corner):
    """OTA open-loop gain with boost low and high at three temperatures, as the ota_open bench."""
    temperatures = " ".join(f"{t:g}" for t in GAIN_TEMPERATURES)
    body = f"""vvdda VDDA 0 {{vdd}}
vboost boost 0 0
xbias VDDA 0 vbp vbn vbc vref_bias
xota VDDA 0 vbn vbp vbc boost inp inn out vref_ota
{REPLICA_CM}
xload out 0 cap_cmim w=51.6u l=51.6u
vinject inn out dc 0 ac 1
.control
foreach celsius {temperatures}
  option temp=$celsius
  alter vboost dc = 0
  op
  let idle_off = v(out) - v(inp)
  set idle_off = "$&idle_off"
  ac dec 10 0.01 1
  let idle_db = db(-v(out)[0] / v(inn)[0])
  set idle = "$&idle_db $idle_off"
  alter vboost dc = {corner.vdd:g}
  op
  let boost_off = v(out) - v(inp)
  set boost_off = "$&boost_off"
  ac dec 10 0.01 1
  let boost_db = db(-v(out)[0] / v(inn)[0])
  echo "gain $celsius $&boost_db $boost_off $idle"
end
.endc"""
    rows = echoed(ngspice(corner, "gains", body), "gain", len(GAIN_TEMPERATURES))
    # A follower far from its input found no DC point, so its gain means nothing
    if np.any(np.abs(rows[:, [2, 4]]) > 0.02):
        raise MeasureError(f"the OTA follower found no DC point: offsets {rows[:, [2, 4]].ravel()} V")
    return rows[:, 0], 10 ** (rows[:, 3] / 20), 10 ** (rows[:, 1] / 20)


PHASES = """* Phases of one cycle as the sequencer's decode: reset 0 to 1 us, amplify 1 to 4 us, hold 2 to 3.5 us
vph1 ph1_src 0 PULSE({vdd} 0 1u 5n 5n 2.995u 4u)
rph1 ph1_src ph1 1k
vph2 ph2_src 0 PULSE(0 {vdd} 1u 5n 5n 2.995u 4u)
rph2 ph2_src ph2 1k
vph3 ph3_src 0 PULSE(0 {vdd} 2u 5n 5n 1.495u 4u)
rph3 ph3_src ph3 1k"""

LOAD = """* next stage, comparator idle
vcmp VCMP 0 1.2
vcclk cclk 0 {cclk}
xload vref ref cclk VCMP 0 next_stage
xref VCMP 0 ref next_stage_supply"""


def next_stage():
    return (ROOT / "benches/next_stage.spice").read_text()


CORE_CIRCUIT = """vvdda VDDA 0 {{vdd}}
vboost boost_src 0 0
rboost boost_src boost 1k
xbias VDDA 0 vbp vbn vbc vref_bias
xcore VDDA 0 vbp boost ph1 ph2 inp inn out vref_core
xota VDDA 0 vbn vbp vbc boost inp inn out vref_ota
xsh VDDA 0 ph3 out vref vref_sh"""
CORE_NODES = "v(out) v(vref) v(inp) v(xcore.d1) v(xcore.d8)"
CORE_NAMES = ["out", "vref", "vrep", "vbe1", "vbe8"]


def core_deck(start_volts, control):
    """Bias, core, OTA and hold stage with the next stage's load, the hold starting at start_volts."""
    return f"""{CORE_CIRCUIT.format()}
{PHASES}
{LOAD.format(cclk="0")}
{next_stage()}
.ic v(vref)={start_volts:.4f}
.control
save {CORE_NODES}
{control}
.endc"""


def core(corner, start_volts):
    """The core deck for four cycles each with boost low and high."""
    body = core_deck(start_volts, f"""tran 5n 16u
wrdata core_idle.txt {CORE_NODES}
alter vboost dc = {corner.vdd:g}
tran 5n 16u
wrdata core_boost.txt {CORE_NODES}""")
    ngspice(corner, "core", body)
    return read(corner.folder / "core_idle.txt", CORE_NAMES), read(corner.folder / "core_boost.txt", CORE_NAMES)


def core_temperatures(corner, start_volts, temperatures):
    """The same core run with boost low at other temperatures, the hold starting near its settled level."""
    temperatures = [t for t in temperatures if abs(t - corner.temp) > 1.0]
    if not temperatures:
        return {}
    body = core_deck(start_volts, f"""foreach celsius {" ".join(f"{t:g}" for t in temperatures)}
  option temp=$celsius
  tran 5n 16u
  wrdata core_{{$celsius}}.txt {CORE_NODES}
end""")
    ngspice(corner, "core_temperatures", body)
    return {t: read(corner.folder / f"core_{t:g}.txt", CORE_NAMES) for t in temperatures}


def kick(corner, volts):
    """Steps on VREF at the comparator's strobe edges, hold switch open."""
    body = f"""vvdda VDDA 0 {{vdd}}
vin in 0 {volts:.4f}
vph3 ph3 0 0
xsh VDDA 0 ph3 in vref vref_sh
{LOAD.format(cclk="PULSE(0 1.2 0.5u 5n 5n 0.495u 1u)")}
{next_stage()}
.ic v(vref)={volts:.4f}
.control
save v(vref)
tran 1n 2.5u
wrdata kick.txt v(vref)
.endc"""
    ngspice(corner, "kick", body)
    time, wave = read(corner.folder / "kick.txt", ["vref"])
    return (fit.step_at(time, wave["vref"], 1.5e-6, 5e-9, 0.2e-6), fit.step_at(time, wave["vref"], 2.0e-6, 5e-9, 0.2e-6))


def buffer_cell():
    library = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    text = library.read_text()
    match = re.search(r"^\.subckt sg13g2_buf_1 .*?^\.ends", text, re.M | re.S)
    if not match:
        raise MeasureError(f"{library} holds no sg13g2_buf_1")
    return match.group(0)


def macro(corner, name, duty=0.5, temperature=None, stop_us=31):
    """The whole macro from EN, as the startup bench, with the clock's duty and the temperature as given.

    Returns the startup bench's figures of the run, which lies in its own folder under the corner's.
    """
    high, low = duty * 1e-6 - 5e-9, 1e-6
    cosim = (ROOT / "netlist/vref_seq_cosim.spice").read_text().replace("$ROOT", str(ROOT))
    library = ROOT / "build/seq/vref_seq_cosim.so"
    if not library.is_file():
        raise MeasureError(f"{library} is missing: run make seq")
    option = f"option temp={temperature:g}\n" if temperature is not None else ""

    # Tie every node to ground through 1 TOhm, as the startup deck does, for the operating point
    # with the macro off
    body = f"""{(ROOT / "netlist/vref_top.spice").read_text()}
{next_stage()}
{cosim}
{buffer_cell()}
xdut VDD 0 EN CLK VREF READY vref
.option reltol=2e-4 rshunt=1e12
vcmp VCMP 0 1.2
vcclk cclk 0 PULSE(0 1.2 0.5u 5n 5n {high:.4g} {low:g})
xload VREF ref cclk VCMP 0 next_stage
xref VCMP 0 ref next_stage_supply
xready READY VDD 0 ready_load
vvdd VDD 0 {{vdd}}
ven en_src 0 PULSE(0 {{vdd}} 1u 5n 5n 1 2)
ren en_src EN 1k
vclk clk_src 0 PULSE(0 {{vdd}} 0.5u 5n 5n {high:.4g} {low:g})
rclk clk_src CLK 1k
.control
save v(VREF) v(EN) v(READY)
{option}tran 10n {stop_us}u
wrdata startup.txt v(VREF) v(EN) v(READY)
.endc"""
    folder = corner.folder / name
    folder.mkdir(exist_ok=True)
    spiceinit(folder)
    ngspice(corner, "macro", body, folder)
    return post.startup(folder, corner.vdd)


# Fit

def parameters(corner):
    """Every model parameter at the corner, with the block run it came from."""
    text = corner.netlist.read_text()
    mim, wiring = fit.core_capacitors(text)
    feeds = fit.core_feeds(text)
    sizes = sorted({size for group in mim.values() for size in group} | {HOLD_SIZE})
    units, wire = capacitors(corner, sizes)
    c = fit.summing_node(mim, wiring, units)
    c_hold = 2 * units[HOLD_SIZE] + wire
    log(f"C_F {c['C_F'] * 1e15:.1f} fF, C_A {c['C_A'] * 1e15:.1f} fF, C_B {c['C_B'] * 1e15:.1f} fF, C_N {c['C_N'] * 1e15:.1f} fF")

    celsius, wave = diodes(corner)
    bias, bias_error = fit.fit_bias(celsius, wave["unit"])
    law, diode_error = fit.fit_diodes(celsius, wave["vbe1"], wave["vbe8"], wave["vrep"], wave["unit"], feeds)
    log(f"bias law within {bias_error * 100:.2f} %, diode law within {diode_error * 1e3:.3f} mV")

    gain_celsius, idle, boosted = gains(corner)
    gain = fit.interpolate_gain(gain_celsius, idle, corner.temp)
    gain_boost = fit.interpolate_gain(gain_celsius, boosted, corner.temp)

    # Start the hold 50 mV below the transistors' VREF, a small step for the time constant
    at = np.interp(corner.temp, celsius, wave["vbe1"])
    guess = (1 - c["C_A"] / c["C_F"]) * at + c["C_B"] / c["C_F"] * np.interp(corner.temp, celsius, wave["vbe1"] - wave["vbe8"])
    # The core at other temperatures needs nothing of the first core run, so it runs beside it
    with ThreadPoolExecutor(max_workers=1) as beside:
        other_temperatures = beside.submit(core_temperatures, corner, guess, CHARGE_TEMPERATURES)
        (time, idle_run), (time_boost, boost_run) = core(corner, guess - 0.05)
        temperature_runs = other_temperatures.result()
    # The charge on N from the last cycle, whose hold starts within a fraction of a millivolt of the output
    def phase_ends(run, scale):
        """Every node at the end of the last reset phase and just before the last hold opens."""
        return tuple({key: float(np.interp(at_time, scale, values)) for key, values in run.items()}
                     for at_time in (LAST + 1.0e-6 - 10e-9, LAST + 3.5e-6 - 10e-9))
    reset, amplify = phase_ends(idle_run, time)
    q_reset = fit.reset_charge(c, gain, reset, amplify)
    reset_b, amplify_b = phase_ends(boost_run, time_boost)
    q_reset_boost = fit.reset_charge(c, gain_boost, reset_b, amplify_b)

    # The same solve on the core run at other temperatures, hold started at the expected VREF, so that
    # the fine sweep moves Q_RESET with temperature as it moves the gain
    charges = {corner.temp: q_reset}
    for celsius, (time_t, run_t) in temperature_runs.items():
        gain_t = fit.interpolate_gain(gain_celsius, idle, celsius)
        charges[celsius] = fit.reset_charge(c, gain_t, *phase_ends(run_t, time_t))
    charge_celsius = sorted(charges)
    log("Q_RESET " + ", ".join(f"{charges[t] * 1e15:.2f} fC at {t:g} C" for t in charge_celsius))

    # Diode nodes: their recovery in amplify gives their own capacitance, C = tau I_feed / (N VT) less the
    # switched capacitor on them, C_A on VBE1 and C_B on VBE8, fitted as the model's diode node recovers.
    # The windows start past the output's kick at the phase change
    kelvin_ratio = (corner.temp + fit.ZERO_C) / fit.T_NOM
    unit = bias["BIAS_UNIT"] * kelvin_ratio ** bias["BIAS_EXPONENT"]
    q8_current = feeds["Q8_FEED"] * (1 + law["Q8_FEED_TC"] * (corner.temp + fit.ZERO_C - fit.T_NOM)) * unit
    thermal = law["N_EMISSION"] * fit.BOLTZMANN_Q * (corner.temp + fit.ZERO_C)
    tau_d1 = fit.diode_recovery(time, idle_run["vbe1"], LAST + 1.1e-6, LAST + 1.95e-6, thermal)[0]
    tau_d8 = fit.diode_recovery(time, idle_run["vbe8"], LAST + 1.4e-6, LAST + 1.99e-6, thermal)[0]
    # A node that recovers faster than its switched capacitors allow fits a negative capacitance of its
    # own. The model then gives it none, so that the node follows its diode law at once, and the fitted
    # figure is printed (c_d1_pf, c_d8_pf), so that such a core is seen.
    fitted = {"C_D1": fit.node_capacitance(tau_d1, feeds["Q1_FEED"] * unit, corner.temp, law["N_EMISSION"], c["C_A"]),
              "C_D8": fit.node_capacitance(tau_d8, q8_current, corner.temp, law["N_EMISSION"], c["C_B"])}
    nodes = {name: max(farads, 0.0) for name, farads in fitted.items()}
    log(f"VBE1 amplify tail {tau_d1 * 1e9:.0f} ns, C_D1 {fitted['C_D1'] * 1e12:.2f} pF; "
        f"VBE8 amplify tail {tau_d8 * 1e9:.0f} ns, C_D8 {fitted['C_D8'] * 1e12:.2f} pF")

    # The output in reset and the hold as first-order steps. In amplify the output lags the charge
    # equation's target, taken from the run's own VBE1, VBE8 and replica, from 200 ns past the edge
    # (past the kick of the phase change) until the hold closes
    taus, lag_rms = {}, {}
    for label, time_run, run, g, at_reset, charge in (("", time, idle_run, gain, reset, q_reset),
                                                      ("_BOOST", time_boost, boost_run, gain_boost, reset_b, q_reset_boost)):
        taus["TAU_RESET" + label + "_NS"] = fit.first_order(time_run, run["out"], 4.01e-6, 4.6e-6)[0] * 1e9
        target = fit.amplify_target(c, g, at_reset, run["vbe1"], run["vbe8"], run["vrep"], charge)
        tau_lag, lag_rms[label] = fit.lag_time_constant(time_run, run["out"], target, LAST + 1.2e-6, LAST + 1.99e-6)
        taus["TAU_AMPLIFY" + label + "_NS"] = tau_lag * 1e9
        taus["TAU_HOLD" + label + "_NS"] = fit.first_order(time_run, run["vref"], 2.02e-6, 3.5e-6)[0] * 1e9
    log(f"OTA lag in amplify {taus['TAU_AMPLIFY_NS']:.0f} ns within {lag_rms[''] * 1e3:.2f} mV rms, "
        f"boosted {taus['TAU_AMPLIFY_BOOST_NS']:.0f} ns within {lag_rms['_BOOST'] * 1e3:.2f} mV rms")

    # Hold injection and droop of the first cycle, hold open from 3.5 us to 6 us
    hold_step = fit.step_at(time, idle_run["vref"], 3.5e-6, 5e-9, 60e-9)
    droop = fit.step_at(time, idle_run["vref"], 4.75e-6, 1.15e-6, 1.15e-6) / 2.3e-6
    kick_rise, kick_fall = kick(corner, amplify["out"])

    values = {"TEMP_C": corner.temp, "VDDA": corner.vdd, **law, **feeds, **bias,
              **c, **nodes, "GAIN": gain, "GAIN_BOOST": gain_boost, **taus, "Q_RESET": q_reset, "C_HOLD": c_hold,
              "Q_HOLD": hold_step * c_hold, "I_LEAK": -droop * c_hold,
              "Q_KICK_RISE": kick_rise * c_hold, "Q_KICK_FALL": kick_fall * c_hold}
    extra = {"gain_celsius": gain_celsius, "gain_idle": idle, "gain_boost": boosted,
             "q_reset_boost": q_reset_boost, "diode_fit_mv": diode_error * 1e3, "bias_fit_pct": bias_error * 100,
             "core_out_mv": amplify["out"] * 1e3, "ota_lag_mv": lag_rms[""] * 1e3,
             "charge_celsius": charge_celsius, "charges": [charges[t] for t in charge_celsius],
             "c_d1_pf": fitted["C_D1"] * 1e12, "c_d8_pf": fitted["C_D8"] * 1e12}
    return values, extra


# Model runs

def run_model(folder, values, duty=0.5, name="model"):
    """Compile and run the model bench in Icarus with these parameters; returns the trace."""
    work = folder / name
    work.mkdir(exist_ok=True)
    sources = [ROOT / "model/vref_model.sv", ROOT / "model/vref_model_tb.sv", ROOT / "rtl/vref_seq.sv"]
    command = ["iverilog", "-g2012", "-o", "tb.vvp", "-s", "vref_model_tb", "-s", "vref_model_parameters",
               "-P", f"vref_model_tb.CLOCK_DUTY={duty!r}"]

    # Icarus sets the model's parameters through defparam, written to a file beside the sources
    defparams = work / "parameters.sv"
    lines = [f"defparam vref_model_tb.model.{key} = {float(value):.10g};" for key, value in values.items()]
    lines.append(f"defparam vref_model_tb.model.CLOCK_DUTY = {duty!r};")
    defparams.write_text("// Model parameters of this run, written by vrefmeas.modelbench\nmodule vref_model_parameters;\n"
                         + "\n".join("  " + line for line in lines) + "\nendmodule\n")
    command += [str(path) for path in sources] + [str(defparams)]
    result = subprocess.run(command, cwd=work, capture_output=True, text=True)
    if result.returncode != 0:
        raise MeasureError(f"iverilog failed: {result.stderr.strip()}")
    result = subprocess.run(["vvp", "-n", "tb.vvp"], cwd=work, capture_output=True, text=True)
    if result.returncode != 0 or "error" in result.stdout.lower():
        raise MeasureError(f"the model run failed: {result.stdout.strip()} {result.stderr.strip()}")
    return trace_figures(work / "model_trace.txt")


def trace_figures(path):
    """VREF, ripple and start-up from a model trace: time, VREF and READY columns."""
    table = waveform._table(path, 3)
    if table.shape[0] < 100:
        raise MeasureError(f"{path} does not hold a whole trace")
    time, vref, ready = table[:, 0], table[:, 1], table[:, 2]
    final = settling.final_value(time, vref, CYCLE, 2)
    return {"vref_mv": final * 1e3, "ripple_mv": settling.ripple(time, vref, CYCLE, 2) * 1e3,
            "startup_us": settling.settling_time(time, vref, final, post.BAND, 1e-6) * 1e6,
            "ready_us": (settling.first_rise(time, ready, 0.5) - 1e-6) * 1e6}


def at_temperature(values, extra, celsius):
    """The parameters with the run's temperature, gain, reset charge and leakage moved to another temperature.

    The gain and the reset charge are interpolated between the temperatures of their block runs, linear
    in dB and in coulombs. Leakage is scaled by a doubling every 10 C, which no block run here checks.
    """
    moved = dict(values)
    moved["TEMP_C"] = celsius
    moved["GAIN"] = fit.interpolate_gain(extra["gain_celsius"], extra["gain_idle"], celsius)
    moved["GAIN_BOOST"] = fit.interpolate_gain(extra["gain_celsius"], extra["gain_boost"], celsius)
    moved["Q_RESET"] = float(np.interp(celsius, extra["charge_celsius"], extra["charges"]))
    moved["I_LEAK"] = values["I_LEAK"] * 2 ** ((celsius - values["TEMP_C"]) / 10)
    return moved


def fine_sweep(folder, values, extra):
    rows = []
    for celsius in FINE_TEMPERATURES:
        figures = run_model(folder, at_temperature(values, extra, celsius), name="sweep")
        rows.append((celsius, figures["vref_mv"], figures["ripple_mv"]))
    return rows


def write_csv(path, generator, header, rows):
    with open(path, "w", newline="") as stream:
        stream.write(f"# generated by {generator}\n")
        writer = csv.writer(stream)
        writer.writerow(header)
        for row in rows:
            writer.writerow([f"{value:.6g}" if isinstance(value, float) else value for value in row])


def main(argv=None):
    """The model bench; with --fit-only, the block runs, the fit and the model without the whole macro."""
    argv = [] if argv is None else list(argv)
    if argv not in ([], ["--fit-only"]):
        print(f"Error: unknown arguments {argv}; the one option is --fit-only")
        return 1
    try:
        corner = Corner()
        spiceinit(corner.folder)
    except MeasureError as error:
        print(f"Error: {error}")
        return 1
    if argv:
        return measure(corner, None)
    # The whole macro needs none of the fitted parameters, so it runs beside the block runs,
    # on a second ngspice of one thread; its error still fails the bench when its result is read.
    with ThreadPoolExecutor(max_workers=1) as beside:
        log("starting the whole macro beside the block runs")
        whole = beside.submit(macro, corner, "macro")
        return measure(corner, whole)


def measure(corner, whole):
    """Fit and run the model, and compare it with the whole macro's run where there is one, printing the figures."""
    transistors = None
    try:
        values, extra = parameters(corner)
        parameter_file = corner.folder / "parameters.csv"
        write_csv(parameter_file, "python3 -m vrefmeas model", ["parameter", "value"], list(values.items()))

        log("running the model at the corner")
        model = run_model(corner.folder, values)
        log("running the fine temperature sweep on the model")
        sweep = fine_sweep(corner.folder, values, extra)
        write_csv(corner.folder / "fine_sweep.csv", "python3 -m vrefmeas model", ["temp_c", "vref_mv", "ripple_mv"], sweep)
        if whole is not None:
            log("waiting for the whole macro")
            transistors = whole.result()

        duty_rows = None
        if whole is not None and os.environ.get("VREF_MODEL_DUTY"):
            duty = float(os.environ["VREF_MODEL_DUTY"])
            log("running the duty-cycle sweep on the model")
            duty_rows = [(d, *(run_model(corner.folder, values, duty=d, name="duty")[key] for key in ("vref_mv", "ripple_mv")))
                         for d in DUTIES]
            write_csv(corner.folder / "duty_sweep.csv", "python3 -m vrefmeas model", ["duty", "vref_mv", "ripple_mv"], duty_rows)
            point = macro(corner, "macro_duty", duty=duty)
            write_csv(corner.folder / "duty_point.csv", "python3 -m vrefmeas model", ["duty", "vref_mv", "ripple_mv"],
                      [(duty, point["vref_mv"], point["ripple_mv"])])
    except MeasureError as error:
        print(f"Error: {error}")
        return 1

    temperatures = [row[0] for row in sweep]
    figures = {
        "vref_mv": model["vref_mv"],
        "ripple_mv": model["ripple_mv"],
        "startup_us": model["startup_us"],
        "tc_ppm": tempco.box_ppm(temperatures, [row[1] / 1e3 for row in sweep]),
        "core_out_mv": extra["core_out_mv"],
        "temp_c": values["TEMP_C"],
        "q_reset_fc": values["Q_RESET"] * 1e15,
        "q_reset_boost_fc": extra["q_reset_boost"] * 1e15,
        "gain_db": 20 * math.log10(values["GAIN"]),
        "gain_boost_db": 20 * math.log10(values["GAIN_BOOST"]),
        "diode_fit_mv": extra["diode_fit_mv"],
        "ota_lag_fit_mv": extra["ota_lag_mv"],
        "c_d1_pf": extra["c_d1_pf"],
        "c_d8_pf": extra["c_d8_pf"],
    }
    if transistors is not None:
        figures |= {
            "model_error_mv": abs(model["vref_mv"] - transistors["vref_mv"]),
            "transistor_vref_mv": transistors["vref_mv"],
            "transistor_ripple_mv": transistors["ripple_mv"],
            "transistor_startup_us": transistors["startup_us"],
        }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0

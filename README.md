# baobab-vref

baobab-vref is a duty-cycled 620 mV reference macro for the always-on domain of an application processor on IHP SG13G2. It is a switched-capacitor bandgap: npn13G2 diodes give VBE and delta-VBE, and a common-centroid array of cap_cmim units scales and sums them once per 4 us cycle. The OTA's offset is sampled on the same capacitors in every cycle, so it does not reach VREF. A sample-and-hold stage carries the result to the VREF pin, and thick-oxide header switches cut the macro off between samples. The macro is meant to settle within 0.5 % in 20 us from EN and to draw under 100 nA when off.

```
 VDD ──┬──────────── vref_pgate (always on) ─────────────────────────────┐
       │  EN, CLK ─► enable latch ─► pon ─► headers ─► VDDA, VDDD           │
       │  CLK ─► EN-gated NAND ─► clk_g ; synchroniser ─► rst_n             │
       │  READY = ready_raw AND pon                                         │
 VDDA ─┼─► vref_bias ── vbp, vbn, vbc ──┬──────────────┐                    │
       │                                ▼              ▼                    │
       │   vref_core: Q1 (8 units), Q8 (64 units), C_A C_B C_F ◄──► vref_ota
       │                                        │ out                       │
 VDDD ─┴─► vref_seq (SystemVerilog) ─ ph1 ph2 ph3 boost ready_raw           ▼
                                              vref_sh: hold switch + C_H ─► VREF
```

## Results

Every figure below is from the transistor-level schematic (xschem netlists with estimated wire loads; nothing is drawn or extracted yet), run through `signoff sim` on the bench named in the last column. The model and layout columns of the datasheet do not exist yet.

RESULTS_TABLE

Rows that are not yet met, and parts not yet built, are listed with their reasons in `signoff/pending`.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD | supply | 1.08 V to 1.32 V, always on |
| VSS | supply | ground |
| EN | input | enable, set at the next falling CLK edge, cleared at once |
| CLK | input | 1 MHz clock, may run while EN is low |
| VREF | output | 620 mV, drives 2 pF and a comparator input |
| READY | output | high once VREF is valid, low while off |

## Getting started

You need the tools of this machine: ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT`, xschem, Verilator, Yosys, OpenROAD, Python 3 with pip, and `signoff`, the project's sign-off command. Two commands do all of the set-up.

Run the start-up bench at typical, which builds the netlists and the sequencer and prints VREF (`vref_mv`) and the start-up time (`startup_us`):

    make startup

Run the measurement tests:

    make test

## Sign-off

The project needs the `signoff` command. CI builds everything from source and runs `signoff run signoff/vref.toml`, which simulates every bench at the typical, slow and fast corners, with a 30-sample fixed-seed mismatch run for the sigma row, and holds each figure to the specification's locked limits in `signoff/vref.limits.toml`. Only a run whose last line is SIGNOFF PASS is signed off. While rows stand in `signoff/pending`, the verdict is SIGNOFF OPEN.

## Simulation time

DR9 of the design review asks for the CPU time of the longest runs. CPU_TIMES

## Repository

| Folder | Content |
|---|---|
| `flow/schematics/` | one description of each leaf block, a device a line, with the reason for each size |
| `cells/` | xschem schematics and symbols placed from those descriptions by `flow/sch_place.py` (generated, do not edit) |
| `netlist/` | hand-written top level and the d_cosim view of the sequencer |
| `rtl/` | the SystemVerilog sequencer |
| `benches/` | one ngspice deck a bench, and the next-stage load |
| `vrefmeas/` | measurement code that turns bench waveforms into figures |
| `tests/` | pytest tests of the measurement code, with planted faults in `tests/faults/` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | the design review table and notes of each block, with the design failures met |

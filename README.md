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

The figures come from one `signoff run signoff/vref.toml` of this state of the design, on the schematic netlists (xschem leaf cells with estimated wire loads). Slow is ss, 1.08 V and 0 C with worst-case passives and bipolars; fast is ff, 1.32 V and 85 C with best-case ones.

| Row | Limit | tt | slow | fast | Bench |
|---|---|---|---|---|---|
| Start-up from EN to within 0.5 % | at most 20 us | 9.17 us | 13.27 us | 8.96 us | startup |
| VREF | 614 to 626 mV at tt, 600 to 640 mV | 624.5 mV | 627.0 mV | 622.1 mV | startup |
| Ripple on VREF, peak to peak | at most 2 mV | 1.19 mV | 1.04 mV | 1.32 mV | startup |
| Temperature coefficient, box method, 0 to 85 C | at most 80 ppm/C | 9.2 ppm/C | 4.5 ppm/C | 13.0 ppm/C | tempco |
| Sigma of VREF, 30 fixed-seed samples at tt | at most 6 mV | 3.81 mV | | | startup |
| Line regulation, 1.08 V to 1.32 V | at most 10 mV/V | 0.44 mV/V | 0.82 mV/V | 0.46 mV/V | line |
| Enabled supply current after READY | at most 8 uA | 7.23 uA | | | supply |
| Power-down current, CLK running | at most 100 nA | | | 12.5 nA | shutdown |
| OTA phase margin, reset phase | at least 55 deg | 89.0 deg | 92.9 deg | 84.4 deg | loopgain |
| OTA phase margin, amplify phase | at least 55 deg | 79.3 deg | 85.0 deg | 73.1 deg | loopgain |
| OTA phase margin, hold phase | at least 55 deg | 102.5 deg | 105.7 deg | 97.5 deg | loopgain |
| Bias cell start-up to 1 % | at most 5 us | 4.00 us | 3.80 us | 3.92 us | biasstart |
| READY after VREF settles, VDD ramped with EN high | at least 0 us | 9.33 us | 5.20 us | 9.54 us | powerup |

The bias start-up figures come from `signoff sim signoff/vref.toml biasstart` runs of the same netlists. The phase margins come from `signoff sim signoff/vref.toml loopgain` with the revised loopgain deck, which finds the operating point that the first deck missed at the slow corner and gives the sign-off run's figures at tt and fast. READY rises 18.5 us after EN at every corner (startup bench). The stretch goals are 10 us of start-up, met at tt and fast and missed at slow, and 40 ppm/C, met at every corner. The enabled current is over the plan's budget in the bias cell (1.8 uA against 0.6 uA), which the other blocks absorb.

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

DR9 of the design review asks for the CPU time of the longest runs. One startup run at tt (31 us of the whole macro, sequencer through d_cosim) took 3 min 56 s on one core in that sign-off run, with six runs sharing the machine, against the plan's budget of 2.5 CPU minutes. One supply run at tt (28 us, the sequencer as 18 kit cells at transistor level) took 13 min 43 s in the same run, against a budget of 10 CPU minutes. Most of the time goes into evaluating the PSP transistor models, and the comparator load's own clock edges add about a quarter, so the comparator is strobed on the bench clock's edges.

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

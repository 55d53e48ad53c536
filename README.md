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

The figures come from the `.ci/run` of commit 0bcec6d (attempt 3 of this round under Simulation time) on a clean clone with an empty HOME, which passed: SIGNOFF PASS for vref, vref_supply, the five drawn blocks and the assembled macro. Its `signoff run` of `signoff/vref.toml` and of `signoff/vref_supply.toml` (the supply ramp and dropout benches, in a configuration of their own so that CI runs them beside the rest) simulated every whole-macro bench with all five analog blocks taken from their extracted layouts (Magic, capacitance only) and the wires between the blocks as the loads read from the drawn macro's extraction (`netlist/vref_top.spice`, section Wire loads of the macro layout notes). READY's load, a kit buffer, is the kit's layout extracted too. The supply, shutdown and dropout decks simulate the sequencer as kit cells from the kit's netlists, and the pgate_enable deck its kit-cell loads, so signoff labels their rows "met on the schematic". Slow is ss, 1.08 V and 0 C with worst-case passives and bipolars; fast is ff, 1.32 V and 85 C with best-case ones. The datasheet (`doc/datasheet.md`) gives every row with the source of each figure.

| Row | Limit | tt | slow | fast | Bench |
|---|---|---|---|---|---|
| Start-up from EN to within 0.5 % | at most 20 us | 8.72 us | 12.88 us | 5.84 us | startup |
| VREF | 614 to 626 mV at tt, 600 to 640 mV | 620.0 mV | 621.9 mV | 618.2 mV | startup |
| Ripple on VREF, peak to peak | at most 2 mV | 1.01 mV | 0.81 mV | 1.28 mV | startup |
| Temperature coefficient, box method, 0 to 85 C | at most 80 ppm/C | 13.0 ppm/C | 32.2 ppm/C | 5.9 ppm/C | tempco |
| Line regulation, 1.08 V to 1.32 V | at most 10 mV/V | 1.37 mV/V | 0.99 mV/V | 0.63 mV/V | line |
| Enabled supply current after READY | at most 8 uA | 7.91 uA |  |  | supply |
| Power-down current at rest, CLK running | at most 100 nA |  |  | 9.88 nA | shutdown |
| Bias cell start-up to 1 % | at most 5 us | 4.18 us | 4.23 us | 3.95 us | biasstart |
| Model against the extracted macro | at most 2 mV | 0.09 mV | 0.27 mV | 0.08 mV | model |
| READY after VREF settles, VDD ramped with EN high | at least 0 us | 9.79 us | 5.63 us | 12.66 us | powerup |
| READY after VREF settles, after a 5 us dropout of VDD | at least 0 us | 9.95 us | 9.01 us | 12.76 us | dropout |
| VREF error when READY rises | -0.5 to 0.5 % | -0.007 % | -0.065 % | -0.010 % | startup |
| Every cycle mean after READY from the final value | at most 0.5 mV | 0.088 mV | 0.160 mV | 0.093 mV | startup |
| Line regulation, the extraction's own row | at most 1.5 mV/V | 1.37 mV/V | 0.99 mV/V | 0.63 mV/V | line |
| VDDA within 5 % of VDD after the latching CLK edge | at most 1 us | 0.15 us | 0.27 us | 0.10 us | pgate_enable |
| Bias unit current | 150 to 400 nA | 247 nA | 198 nA | 346 nA | bias_dc |
| Model's temperature coefficient, 0 to 85 C in 1 C steps | at most 80 ppm/C | 12.0 ppm/C | 30.5 ppm/C | 7.5 ppm/C | model |
| Hold stage droop over one cycle | at most 0.2 mV | 0.0002 mV | 0.0000 mV | 0.0071 mV | sh_droop |
| Sigma of VREF, 30 fixed-seed samples at tt | at most 6 mV | 4.33 mV | | | startup |
| Ripple at ss, 1.32 V and 85 C | at most 2 mV | | 1.03 mV | | startup |
| Start-up at ff, 1.08 V and 0 C | at most 20 us | | | 8.53 us | startup |
| Model's VREF at tt | 614 to 626 mV | 620.0 mV | | | modelfit |
| VREF of the drawn macro's flat extraction, after READY | 614 to 626 mV | 620.2 mV | | | macro_start |

The logic and flow rows run once, with no analog corner: no failures in the sequencer's bench and reset test, setup and hold slack of 99.20 ns and 0.100 ns at the slow and fast Liberty corners with a 5 % derate, and no routing violations. The phase margins of the OTA with its switched load are at least 59.9 degrees in every phase, with boost low and high, at every corner (loopgain bench). The stretch goals are 10 us of start-up, met at tt and fast and missed at slow (finding LR9 of the design review), and 40 ppm/C, met at every corner. READY rises 18.5 us after EN at every corner. The sigma of VREF is 4.33 mV, against 3.33 mV before the bias cell, the hold stage and the power gating were extracted. The samples are fixed-seed draws over the devices of the netlists simulated, which the extraction changed, and no run compared the two sets of draws. The output noise, an estimate from `.noise` (`signoff sim signoff/vref.toml noise --corner tt,slow,fast`, a bench with no row), was 321, 297 and 369 uV rms at tt, slow and fast on the design of commit 02c96d4, and 306 uV rms at tt on this design with the bias cell and the hold stage extracted (`signoff sim signoff/vref.toml noise --corner tt --samples 0` on the netlists of commit 6e9ccdb).

Every planted fault is caught in the same run: `cb_old_count` (C_B left at its count before VREF was centred, caught at the fast corner by the core row `core_out` in `signoff/vref_core.toml`), `q1_feed_on_q8` (a Q1 feed unit's drain on the Q8 node, caught by the model row `model_vref_typical`), `seq_binary_count` (the sequencer's terminal count compared in binary with its Gray counter, caught by the logic bench) and `mb2_gate_on_s1` (a switch gate of the core's layout tapped onto the wrong phase track, caught by LVS in `signoff/vref_core.toml`).

### Drawn blocks and the macro

Every analog block is drawn by a KLayout script of its own from the kit's PCells, and `layout/vref.py` assembles them with the sequencer's routed GDS into the macro (macro layout notes). Each passes its own configuration in the same CI run: zero DRC errors in the kit's KLayout deck, an LVS match, and its own row on the extracted netlist. The macro's configuration also checks its LEF abstract, with the six pins, and runs its row on the flat extraction with the sequencer at transistor level.

| Block | Size | Wiring capacitance | Row | tt | slow | fast |
|---|---|---|---|---|---|---|
| vref (macro) | 248.0 um x 316.0 um (78,370 um²) | 3577 fF | VREF after READY on the flat extraction, 614 to 626 mV | 620.2 mV | | |
| vref_core | 205.5 um x 102.1 um | 1252 fF | OTA output at the end of the third hold, 600 to 640 mV | 619.7 mV | 625.5 mV | 611.3 mV |
| vref_pgate | 233.9 um x 64.0 um | 967 fF | VDDA within 5 % of VDD after the latching edge, at most 1 us | 0.15 us | 0.27 us | 0.10 us |
| vref_bias | 80.0 um x 75.8 um | 429 fF | unit current, 150 to 400 nA | 247 nA | 198 nA | 346 nA |
| vref_ota | 126.3 um x 33.6 um | 218 fF | open-loop gain, at least 55 dB | 68.6 dB | 69.0 dB | 67.3 dB |
| | | | open-loop gain with boost high, at least 55 dB | 61.7 dB | 62.1 dB | 61.1 dB |
| vref_sh | 50.0 um x 37.4 um | 30 fF | droop over one cycle, at most 0.2 mV | 0.0002 mV | 0.0000 mV | 0.0071 mV |

The sequencer (95 um by 95 um) is placed and routed by the stock flow with its pins fixed where the macro's wires meet them. The layouts are pictured in `doc/` (`make doc/vref_layout.png` and the same for each block) and described in their notes in `doc/notes/`.

![vref macro layout](doc/vref_layout.png)

### Schematic against extraction

At tt the extraction of all five blocks moves the figures as below. The schematic figures come from `signoff sim signoff/vref.toml startup line tempco supply --corner tt --samples 0 --at vdd=1.2 --at temp=27 --schematic` on commit 0bcec6d, which simulates the five blocks from their schematics with the same wire loads between them, the extracted ones from the CI run above.

| Figure at tt | Schematic | Extracted | Shift |
|---|---|---|---|
| VREF | 620.78 mV | 619.96 mV | -0.82 mV |
| Ripple | 1.06 mV | 1.01 mV | -0.05 mV |
| Start-up | 8.69 us | 8.72 us | +0.03 us |
| Temperature coefficient | 12.6 ppm/C | 13.0 ppm/C | +0.4 ppm/C |
| Line regulation | 0.40 mV/V | 1.37 mV/V | +0.97 mV/V |
| Enabled supply current | 7.75 uA | 7.91 uA | +0.16 uA |

Line regulation on the extraction was 5.97 mV/V until the reset switch's gate lines were guarded (finding ER6, core layout notes). With the core and the OTA alone extracted it was 1.17 mV/V; the other three blocks added 0.2 mV/V. The enabled supply current rose by 0.12 uA with the power gating's wiring until its synchroniser's clock was stopped once the reset is released (power-gating notes). The shunts of 1 TOhm that the whole-macro decks now set for their operating points (bench notes) moved VREF at tt from 619.78 mV to 619.96 mV and the ripple from 0.98 mV to 1.01 mV between the CI runs of commits 8dac880 and b327f5e; the cause of that shift was not traced.

### Settling over cycles and the clock range

Each hold phase at the slow corner leaves 0.12 of the error it starts with, so VREF still converges over a few cycles after the boost ends rather than within one (core notes, section Hold settling at the slow corner). READY therefore stays four cycles after the reset releases: with three, the first cycle mean after READY was 1.17 mV from the final value at slow, against the 0.5 mV of the row `settled_after_ready`. The bench clock's period is the parameter `tclk` of the startup bench, and start-up runs at the slow corner (`signoff sim signoff/vref.toml startup --corner slow --samples 0 --at tclk=1.2u`, on commit 736ba9e, whose design is that of the results above with the solver of attempt 1 below) give:

| CLK | READY after EN | Start-up | VREF | Ripple | READY error | First cycle after READY | Result |
|---|---|---|---|---|---|---|---|
| 0.83 MHz (1.2 us) | 21.21 us | 10.54 us | 622.43 mV | 0.77 mV | -0.014 % | 0.053 mV | every row of the bench met |
| 0.91 MHz (1.1 us) | 19.36 us | 12.80 us | 622.19 mV | 0.77 mV | -0.028 % | 0.041 mV | every row of the bench met |
| 1.00 MHz (1.0 us) | 18.51 us | 13.08 us | 621.74 mV | 0.78 mV | -0.070 % | 0.182 mV | every row of the bench met (CI run of attempt 1) |
| 1.05 MHz (0.95 us) | 17.53 us | | | | | at least 0.35 mV | the record ends before VREF settles (0.067 mV between its last two cycles) |
| 1.11 MHz (0.9 us) | 16.56 us | | | | | at least 0.65 mV | the record ends before VREF settles (0.139 mV) |

The same runs at ss, 1.32 V and 85 C gave 1.03 mV and 1.07 mV of ripple at 0.83 and 0.91 MHz, and 1.20 mV and 1.29 mV at 1.05 and 1.11 MHz. The first cycle after READY is the cycle mean's distance from the final value; above 1 MHz it is bounded from below by the last cycle of the record, which still moved. The macro is therefore specified for CLK from 0.83 MHz to 1.0 MHz. Only the startup bench was run at the ends of that range, and only at the slow corner and its hot crossing; the other benches run at 1 MHz.

### Crossings of the ranges

None of the runs in this section and the next had the bias cell, the hold stage or the power gating extracted; they were made before those blocks were drawn.

The tables below were run on the designs before this round's changes to the OTA, the hold switch, the core's layout and the power gating (the commits are in each block's notes). Since then the OTA's gain at the two crossings was run again on commit 4318cd8 (68.94 dB at ff, 1.08 V and 0 C, and 66.60 dB at ss, 1.32 V and 85 C, boosted gain above 61 dB), the reset timer at the crossings on commit c6c0d4f (power-gating notes), and the two start-up crossings are rows of every CI run (table above). The others have not been run again.

Each block's shortest bench was run once at slow process with 1.32 V and 85 C and at fast process with 1.08 V and 0 C, outside CI, by `signoff sim CONFIG BENCH --corner slow --at vdd=1.32 --at temp=85` (and `--corner fast --at vdd=1.08 --at temp=0`), with the core and the OTA extracted where they appear. The startup cases are kept as rows of the project's own and are in the table above.

| Block | Bench and figure | ss, 1.32 V, 85 C | ff, 1.08 V, 0 C |
|---|---|---|---|
| vref_core | core, `core.out_mv` (600 to 640 mV) | 620.0 mV | 617.4 mV |
| vref_ota | ota_open, gain and boosted gain (at least 55 dB) | 63.6 / 61.4 dB | 66.5 / 60.9 dB |
| vref_bias | biasstart, `bias_start_us` (at most 5 us) | 4.36 us | 3.37 us |
| vref_bias | bias_dc, `unit_na` (150 to 400 nA) | 271 nA | 252 nA |
| vref_pgate | pgate_enable, `en_to_vdda_us` (at most 1 us) | 0.38 us | 0.40 us |
| vref_sh, whole macro | startup, ripple and start-up (from the CI run) | 1.02 mV, 8.94 us | 1.10 mV, 8.53 us |

The OTA figures are those of its current 1 um mirrors; the others were run before that change, which touches only the OTA. The temperature coefficient was run at the slow corner with 1.32 V and at the fast corner with 1.08 V (`signoff sim signoff/vref.toml tempco --corner slow --at vdd=1.32`) on the schematics of the core and OTA of an earlier design, before the brown-out detector was added to the power gating (which takes no part once the macro runs). It gave 30.1 ppm/C and 5.8 ppm/C.

The crossings of process against passives were run on a scratch copy of `signoff/vref.toml` with two more corners: ss devices with best-case passives and bipolars at 1.08 V and 0 C, and ff devices with worst-case ones at 1.32 V and 85 C (`signoff sim COPY BENCH --corner slow_bcs,fast_wcs --samples 0`, on the current OTA). Every row held:

| Bench and figure | ss, best-case passives | ff, worst-case passives |
|---|---|---|
| startup: start-up | 9.84 us | 8.76 us |
| startup: VREF | 618.6 mV | 621.0 mV |
| startup: ripple | at most 1.14 mV in both | |
| loopgain: boosted amplify margin | 69.3 deg | 63.8 deg |
| core (vref_core.toml): `core.out_mv` | 617.9 mV | 619.9 mV |
| ota_open (vref_ota.toml): gain / boosted gain | 66.7 / 63.4 dB | 63.9 / 59.5 dB |
| biasstart: `bias_start_us` | 3.33 us | 4.56 us |
| bias_dc: `unit_na` | 258 nA | 264 nA |
| pgate_enable: `en_to_vdda_us` | 0.53 us | 0.33 us |

The first of those corners was also run at 1.32 V and 85 C (start-up 5.94 us, ripple 1.07 mV) and the second at 1.08 V and 0 C (start-up 9.0 us, VREF error at READY -0.32 %).

### Process skews

The start-up bench was run once at the sf and fs skews (1.2 V, 27 C, typical passives and bipolars), outside CI, on a scratch copy of `signoff/vref.toml` with two more corners (`signoff sim COPY startup --corner sf,fs --samples 0`, on commit 30195f7):

| Skew | VREF | Ripple | Start-up | READY error | First cycle after READY |
|---|---|---|---|---|---|
| sf | 620.03 mV | 0.98 mV | 8.72 us | -0.000 % | 0.100 mV |
| fs | 619.59 mV | 1.06 mV | 8.72 us | -0.009 % | 0.077 mV |

Before the power gating held the node `por_p` of its reset's Schmitt trigger (finding ER7 of the design review), the operating point failed at sf.

## Pins

| Pin | Direction | Layer and edge | Function |
|---|---|---|---|
| VDD | supply | Metal4, bottom | 1.08 V to 1.32 V, always on |
| VSS | supply | Metal5, bottom | ground |
| EN | input | Metal3, bottom | enable, taken at the next falling CLK edge (up to one clock later), cleared at once |
| CLK | input | Metal3, bottom | 0.83 MHz to 1.0 MHz clock, may run while EN is low |
| VREF | output | Metal5, left | 620 mV, drives 2 pF and a comparator input |
| READY | output | Metal3, bottom | high once VREF is valid, low while off |

The datasheet gives the operating range and what VREF and READY do when CLK stops or VDD drops.

## Getting started

You need the tools of this machine: ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT`, xschem, Verilator, Yosys, OpenROAD, KLayout, Magic, netgen, Python 3 with pip, and `signoff`, the project's sign-off command. The Makefile takes `PDK_ROOT=/opt/pdk` and `FLOW_HOME=/opt/orfs/flow` where the environment does not set them, as CI does, so the commands below work in a clean shell.

Run the start-up bench at typical, which builds the netlists and the sequencer and prints VREF (`vref_mv`) and the start-up time (`startup_us`):

    make startup

Draw the five analog blocks into `build/gds/`, assemble the macro with the routed sequencer (its GDS, its LEF abstract in `build/lef/` and the netlist that LVS compares it with), and picture the macro for the documents:

    make layout
    make flow
    make macro
    make doc/vref_layout.png

`make flow` places and routes the sequencer with the kit's stock OpenROAD flow, with its pins where the macro's wires meet them; the supply and shutdown benches simulate its routed netlist.

Read the wire loads between blocks from the macro's extraction, after extracting the macro and each block (`signoff extract signoff/vref_macro.toml vref`, and `signoff extract signoff/vref_X.toml vref_X` for each block), which prints the lines that `netlist/vref_top.spice` holds:

    python3 -m vrefmeas.wires build/extracted/vref.spice --spice 0.5

Sweep the real-number model over temperature at each corner and over clock duty at tt, which rewrites `doc/model/` (about 12 CPU minutes):

    make model-sweeps

Draw the datasheet's curves from a finished sign-off run, and write its table of rows from the figures of that run:

    make plots RUN=build/signoff/vref MODEL=doc/model
    make datasheet-rows RUNS=build/signoff LABEL="the CI run of commit abc1234"

Add up the CPU and wall time of every simulation of finished sign-off runs, by bench and corner:

    make run-times RUNS=build/signoff

Run the measurement tests:

    make test

## Sign-off

The project needs the `signoff` command. CI builds everything from source and runs `signoff run` on each configuration in `signoff/`. `signoff/vref.toml` simulates every bench at the typical, slow and fast corners, with a 30-sample fixed-seed mismatch run for the sigma row, and holds each figure to the specification's locked limits in `signoff/vref.limits.toml`. `signoff/vref_supply.toml` holds the two supply-event rows (VDD ramped with EN high, and a 5 us dropout of VDD), with the same macro, drawn blocks and corners. `signoff/vref_core.toml`, `vref_ota.toml`, `vref_bias.toml`, `vref_sh.toml` and `vref_pgate.toml` check the five drawn blocks: DRC with the kit's KLayout deck, LVS with Magic and netgen, and one row of each block on its extracted netlist. `signoff/vref_macro.toml` checks the assembled macro: DRC, LVS of the flat layout against the top netlist with the five blocks and the routed sequencer, its LEF abstract, and one row on its flat extraction at tt. Only a run whose last line is SIGNOFF PASS is signed off. While rows stand in `signoff/pending`, the verdict is SIGNOFF OPEN.

## Simulation time

CI must finish the whole of `.ci/run` within 25 minutes and 100 CPU minutes on this machine (wall and user time of `time bash .ci/run` on a clean clone with an empty HOME), so that a machine of 2 cores at half the speed still ends inside CI's 120 minutes, and every bench's time-out must be at least three times its longest run in the CI log. The latest whole run is that of commit 0a7ef45, which changed only the datasheet and the power-gating notes after attempt 3 of this round below: 32 min 11.3 s and 216.8 CPU minutes, SIGNOFF PASS for every configuration with every planted fault caught, 131 tests passed and signoff/pending empty. Its longest runs under CI's load, against their time-outs: dropout 978 s (75 minutes), startup 446 s (40), macro_start 430 s (the default 30), tempco 300 s for its longest temperature (35) and pgate_enable 288 s (30). Neither budget is met. With all five blocks extracted every whole-macro run takes about 1.6 times its CPU of the previous round (a mismatch sample 141 s against 89 s, a tempco run at tt 162 s against 118 s), because the extracted power gating, bias cell and hold stage add some 1,000 wiring capacitors to the matrix, 719 of them in the power gating, and the configurations of the drawn blocks and the assembled macro add about 30 CPU minutes of their own. The CPU budget was already missed after three attempts in the previous round (best 136.6 minutes), and the attempts of this round are below.

| Attempt | Commit | Wall | CPU | Result | What changed before it |
|---|---|---|---|---|---|
| 1 | 8dac880 | 34 min 4 s | 249.8 min | SIGNOFF FAIL: the line run at tt lost its operating point; the model bench at slow took a resolved singular-matrix warning for a failure | the three blocks drawn and extracted, the macro assembled, its configuration, the supply and dropout decks without KLU; the drawn configurations run beside the rest, one core each |
| 2 | b327f5e | 38 min 54 s | 211.1 min | SIGNOFF FAIL: the dropout run at fast lost its operating point under KLU | shunts of 1 TOhm for the operating points, KLU back in the supply and dropout decks, the drawn configurations in two queues on one core each, the macro's rows on four cores |
| 3 | 0bcec6d | 34 min 10.3 s | 233.8 min | passed, with the figures of the Results section | the dropout deck on the default solver; the macro's rows on five cores |
| after | 0a7ef45 | 32 min 11.3 s | 216.8 min | passed | documents only: the datasheet's and the power-gating notes' turn-off delays |
| before | 30195f7 | 19 min 27.6 s | 136.6 min | passed (attempt 3 of the previous round) | |

Each ngspice run prints its own CPU and wall time at the end of its log (`benches/run_time.sh`), and `make run-times RUNS=build/signoff` adds them up by bench and corner. From the run of attempt 3 of this round:

| Configuration | Bench | Corner | Runs | CPU (s) | Longest run, wall (s) |
|---|---|---|---|---|---|
| vref | bias_dc | fast | 1 | 1 | 1 |
| vref | bias_dc | slow | 1 | 2 | 2 |
| vref | bias_dc | tt | 1 | 1 | 1 |
| vref | biasstart | fast | 1 | 12 | 12 |
| vref | biasstart | slow | 1 | 18 | 18 |
| vref | biasstart | tt | 1 | 11 | 11 |
| vref | flow | tt | 0 | no ngspice run | |
| vref | line | fast | 1 | 276 | 276 |
| vref | line | slow | 1 | 281 | 281 |
| vref | line | tt | 1 | 282 | 282 |
| vref | logic | tt | 0 | no ngspice run | |
| vref | loopgain | fast | 1 | 34 | 34 |
| vref | loopgain | slow | 1 | 43 | 43 |
| vref | loopgain | tt | 1 | 32 | 32 |
| vref | model | fast | 7 | 212 | 149 |
| vref | model | slow | 7 | 230 | 160 |
| vref | model | tt | 7 | 305 | 155 |
| vref | modelfit | tt | 6 | 154 | 119 |
| vref | pgate_enable | fast | 1 | 126 | 126 |
| vref | pgate_enable | slow | 1 | 200 | 201 |
| vref | pgate_enable | tt | 1 | 137 | 162 |
| vref | shutdown | fast | 1 | 100 | 100 |
| vref | startup | fast | 1 | 144 | 312 |
| vref | startup | fast temp 0 vdd 1.08 | 1 | 113 | 113 |
| vref | startup | slow | 1 | 166 | 364 |
| vref | startup | slow temp 85 vdd 1.32 | 1 | 113 | 113 |
| vref | startup | tt | 1 | 272 | 522 |
| vref | startup | tt, mismatch samples | 30 | 4218 | 260 |
| vref | supply | tt | 1 | 286 | 307 |
| vref | tempco | fast | 5 | 807 | 280 |
| vref | tempco | slow | 5 | 817 | 362 |
| vref | tempco | tt | 5 | 810 | 381 |
| vref, fault q1_feed_on_q8 | modelfit | tt | 6 | 82 | 62 |
| vref, fault seq_binary_count | logic | tt | 0 | no ngspice run | |
| vref_bias | bias_dc | fast | 1 | 1 | 3 |
| vref_bias | bias_dc | slow | 1 | 2 | 4 |
| vref_bias | bias_dc | tt | 1 | 2 | 4 |
| vref_core | core | fast | 1 | 7 | 15 |
| vref_core | core | slow | 1 | 7 | 14 |
| vref_core | core | tt | 1 | 8 | 17 |
| vref_core, fault cb_old_count | core | fast | 1 | 6 | 13 |
| vref_core, fault cb_old_count | core | slow | 1 | 6 | 14 |
| vref_core, fault cb_old_count | core | tt | 1 | 6 | 11 |
| vref_macro | macro_start | tt | 1 | 289 | 492 |
| vref_ota | ota_open | fast | 1 | 1 | 3 |
| vref_ota | ota_open | slow | 1 | 3 | 7 |
| vref_ota | ota_open | tt | 1 | 2 | 5 |
| vref_pgate | pgate_enable | fast | 1 | 125 | 125 |
| vref_pgate | pgate_enable | slow | 1 | 221 | 272 |
| vref_pgate | pgate_enable | tt | 1 | 183 | 366 |
| vref_sh | sh_droop | fast | 1 | 1 | 1 |
| vref_sh | sh_droop | slow | 1 | 1 | 1 |
| vref_sh | sh_droop | tt | 1 | 1 | 1 |
| vref_supply | dropout | fast | 1 | 713 | 740 |
| vref_supply | dropout | slow | 1 | 732 | 1027 |
| vref_supply | dropout | tt | 1 | 692 | 979 |
| vref_supply | powerup | fast | 1 | 135 | 135 |
| vref_supply | powerup | slow | 1 | 168 | 168 |
| vref_supply | powerup | tt | 1 | 148 | 148 |
| all | | | 125 | 13743 | |

The CPU time of the ngspice runs adds up to 229.1 CPU minutes of the run's 233.8; the rest is the build, the sequencer's place and route, extraction, DRC, LVS and the tests. The longest runs under CI's load, against their time-outs (`minutes`, three times the longest run at least): dropout 1,027 s (75 minutes), startup 522 s (40), the macro's flat extraction 492 s (the default 30), tempco 381 s for its longest temperature (35), pgate_enable 366 s and supply 307 s (30 each). On a machine of 2 cores at half this speed the run would take about 4 hours, which CI's 120 minutes do not allow.

### Where a start-up run spends its time

One start-up run at tt (the startup deck of commit 129a494, 31 us, `rusage all` added, run alone) took 100 s: 16,113 time points, of which 3,767 were rejected, 52,142 Newton iterations, and 81 s of the 100 s in loading the matrix, which is evaluating the PSP and VBIC models of about 310 MOSFETs and 73 npn13G2. 68 % of the accepted points lie within 10 ns after a half-period clock edge, and the median step is 75 ps. Each edge of CLK and of the comparator's clock (which share their edges), the sequencer's phase changes through its bridges and the comparator's regeneration cost about 100 points. Between edges the step is held at the print step of 10 ns.

Trials on the first 12 us of the same run at tt, counting Newton iterations (21,364 at the settings of commit 129a494):

| Change | Newton iterations | Kept |
|---|---|---|
| `reltol=2e-4` | 17,907 | yes |
| `reltol=3e-4` | 16,193 | no: 5e-4 had stopped runs before (below) |
| `method=trap` | 17,242 | yes, with `reltol=2e-4` |
| comparator clock held, for its cost only | 17,705 | no: the comparator is the specification's load |
| the sequencer bridges' edges 300 ps in place of 50 ps | 21,512 | no |
| `trtol=14` or `trtol=25` | 21,364, exactly the same | no |
| `itl4=20` or `itl4=50` | 21,364, exactly the same | no |
| KLU | 21,299 (0.84 of the CPU) | no: operating points failed (below) |

Whole-process CPU time of the same 12 us, three runs of each in turn (medians and the ratio of each pair): `reltol=2e-4` took 36.5 s against 43.5 s at 1e-4, a ratio of 0.85 (0.81 to 0.90); with KLU and `reltol=2e-4` in both, `method=trap` took 28.4 s against 35.4 s for gear, 0.81 (0.78 to 0.83).

### Solver settings and their check

The decks now solve by the trapezoidal rule to a relative tolerance of 2e-4 (`method=trap reltol=2e-4`, set in each whole-macro deck after the configuration's `method=gear reltol=1e-4`, which the block decks keep). A changed setting stands only where every figure at every corner and the sigma of the mismatch run stay within a tenth of their margin of the figures before it. The checks:

- `reltol=2e-4` with gear, on the design of commit 129a494 (startup, tempco and line with every row's corners, the 30 samples and the two crossings, `signoff sim signoff/vref.toml startup tempco line`), against the CI run of 02c96d4 at 1e-4: start-up 8.762 / 13.324 / 5.815 us (8.76 / 13.32 / 5.81), VREF 618.63 / 620.93 / 616.10 mV (618.6 / 620.9 / 616.1), ripple 0.927 / 0.932 / 1.216 mV (0.93 / 0.93 / 1.22), READY error -0.046 / -0.340 / 0.046 % (-0.05 / -0.34 / 0.05), sigma 4.068 mV (4.07), tempco 0.82 / 24.45 / 3.11 ppm/C (0.87 / 24.3 / 3.2), line 5.975 / 4.608 / 3.609 mV/V (5.97 / 4.61 / 3.62), the two crossings 1.020 mV and 8.531 us (1.02 mV and 8.53 us), every one within a tenth of its margin.
- `method=trap` with `reltol=2e-4`, on the same design with the power gating of this round (which moves the mismatch draws, so its samples are compared between attempts 1 and 2 instead): the corners within 0.005 mV, 0.001 us and 0.002 mV of gear, tempco 0.71 / 24.36 / 3.29 ppm/C, line 5.978 / 4.625 / 3.617 mV/V; no run stopped there, but on the current design three did (attempt 2), so the decks on the RTL sequencer stay on gear.
- Attempt 2 against attempt 1, on the same design, trap against gear at `reltol=2e-4` in every whole-macro deck: every figure of the supply, shutdown, powerup and dropout benches, where the trapezoidal rule stayed: supply current 7.901 against 7.896 uA, power-down current 9.551 against 9.552 nA, dropout margin 9.954 / 8.860 / 12.760 us against 9.954 / 8.860 / 12.761 us, powerup margin 9.778 / 5.428 / 12.654 us. The whole-macro figures of attempt 3 on gear equal those of attempt 1. A mismatch sample took 109 s of CPU on average in attempt 1, with up to about 30 simulations on 8 cores, and 89 s in attempt 3, with the cores shared: the same work costs about a fifth more when the cores are oversubscribed.
- On the supply, shutdown and dropout decks at `reltol=2e-4` with gear, on the design of 129a494: the supply current 7.3797 uA (7.38 uA at 1e-4), the dropout margin at slow 5.919 us (5.92 us). With trap, on the current design: supply current 7.901 uA (7.896 uA with gear), power-down current 9.551 nA (9.552 nA), dropout margin at slow 8.860 us (8.860 us), powerup margin at slow 5.428 us (5.428 us).

### Tried and dropped

- KLU in the startup, tempco and line decks, now that the power gating holds its Schmitt trigger's node (finding ER7): at the settings of 129a494 with the new power gating, the operating point failed in 6 of the 30 mismatch samples and in the tempco run at tt ("Transient op failed"), with gear and with trap.
- No `chgtol=1e-16` in the dropout, supply and shutdown decks: the dropout run at slow and the supply run at tt stopped with "timestep too small" near 4 us, and the power-down current moved from 9.55 nA to 9.59 nA.
- Ending READY a cycle earlier (three cycles after reset): at slow the first cycle mean after READY was 1.17 mV from the final value, against the 0.5 mV of the row `settled_after_ready` (a start-up run of the hold-settling design with `READY_CYCLES = 3`). Shorter records for that reason are out of reach too: the tempco and line records grew from 28 us to 31 us, so that their last two cycle means agree within 0.05 mV at slow.
- From the earlier rounds: `reltol=1e-3` and `5e-4` for every deck (runs stopped), shorter records than the settling allows, and oversubscribing the cores.

## Repository

| Folder | Content |
|---|---|
| `flow/schematics/` | one description of each leaf block, a device a line, with the reason for each size |
| `cells/` | xschem schematics and symbols placed from those descriptions by `flow/sch_place.py` (generated, do not edit) |
| `netlist/` | hand-written top level and the d_cosim view of the sequencer |
| `rtl/` | the SystemVerilog sequencer |
| `model/` | the real-number model of the core, OTA and hold stage, and its bench around the sequencer |
| `benches/` | one ngspice deck a bench, the next-stage load, and the sequencer's Verilator bench and Icarus reset test |
| `vrefmeas/` | measurement code that turns bench waveforms into figures, fits the model's parameters, runs the model and tempco benches, and reads the wire loads between blocks from the macro's extraction |
| `tests/` | pytest tests of the measurement code, with planted faults in `tests/faults/` |
| `layout/` | the KLayout scripts that draw the five analog blocks into `build/gds/`, the script that assembles the macro (`vref.py`), Magic's script for its abstract, and the script that pictures a layout |
| `flow/` | the sequencer's build (`build_seq.sh`), its place and route by the stock OpenROAD flow (`pnr_seq.sh`, `pnr/`), and the logic bench's script |
| `signoff/` | the sign-off configurations (the macro's rows, its supply events, the five drawn blocks and the assembled macro), the locked limits and the pending list |
| `doc/` | the datasheet, the design review table, notes of each block with the design failures met, the model sweeps, the curves and layout pictures, and the scripts that write the datasheet's table, its curves and the simulation-time table |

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

The figures come from the `.ci/run` of commit 02c96d4 on a clean clone with an empty HOME. Its `signoff run` of `signoff/vref.toml` and of `signoff/vref_supply.toml` (the supply ramp and dropout benches, in a configuration of their own so that CI runs them beside the rest) simulated every whole-macro bench with `vref_core` and `vref_ota` taken from their extracted layouts (Magic, capacitance only) and the other three analog blocks from their schematics, which are not drawn, so signoff labels each analog row "met on the schematic". Slow is ss, 1.08 V and 0 C with worst-case passives and bipolars; fast is ff, 1.32 V and 85 C with best-case ones. The datasheet (`doc/datasheet.md`) gives every row with the source of each figure.

| Row | Limit | tt | slow | fast | Bench |
|---|---|---|---|---|---|
| Start-up from EN to within 0.5 % | at most 20 us | 8.76 us | 13.32 us | 5.81 us | startup |
| VREF | 614 to 626 mV at tt, 600 to 640 mV | 618.6 mV | 620.9 mV | 616.1 mV | startup |
| Ripple on VREF, peak to peak | at most 2 mV | 0.93 mV | 0.93 mV | 1.22 mV | startup |
| Temperature coefficient, box method, 0 to 85 C | at most 80 ppm/C | 0.87 ppm/C | 24.3 ppm/C | 3.2 ppm/C | tempco |
| Sigma of VREF, 30 fixed-seed samples at tt | at most 6 mV | 4.07 mV | | | startup |
| Line regulation, 1.08 V to 1.32 V | at most 10 mV/V | 5.97 mV/V | 4.61 mV/V | 3.62 mV/V | line |
| Enabled supply current after READY | at most 8 uA | 7.38 uA | | | supply |
| Power-down current at rest, CLK running | at most 100 nA | | | 1.88 nA | shutdown |
| OTA phase margin, reset / amplify / hold | at least 55 deg | 88.3 / 84.9 / 103.2 deg | 92.1 / 88.9 / 106.4 deg | 84.1 / 80.4 / 98.6 deg | loopgain |
| OTA phase margin with boost high, reset / amplify / hold | at least 55 deg | 68.7 / 65.3 / 119.0 deg | 75.1 / 72.4 / 123.2 deg | 64.1 / 60.3 / 109.0 deg | loopgain |
| Bias cell start-up to 1 % | at most 5 us | 4.00 us | 3.80 us | 3.92 us | biasstart |
| Model against the extracted macro | at most 2 mV | 0.50 mV | 0.75 mV | 0.10 mV | model |
| Sequencer bench and reset test, failures | 0 | 0 | | | logic |
| Sequencer setup / hold slack, 5 % derate, slow / fast Liberty | at least 0 ns | 99.25 / 0.098 ns | | | flow |
| Sequencer routing violations | 0 | 0 | | | flow |
| READY after VREF settles, VDD ramped with EN high | at least 0 us | 9.74 us | 2.01 us | 12.69 us | powerup |
| READY after VREF settles, after a 5 us dropout of VDD | at least 0 us | 9.97 us | 5.92 us | 12.80 us | dropout |
| VREF error when READY rises | -0.5 to 0.5 % | -0.05 % | -0.34 % | 0.05 % | startup |
| VDDA within 5 % of VDD after EN | at most 1 us | 0.39 us | 0.55 us | 0.32 us | pgate_enable |
| Bias unit current | 150 to 400 nA | 247 nA | 198 nA | 346 nA | bias_dc |
| Ripple at ss, 1.32 V and 85 C | at most 2 mV | | 1.02 mV | | startup |
| Start-up at ff, 1.08 V and 0 C | at most 20 us | | | 8.53 us | startup |
| Model's temperature coefficient, 0 to 85 C in 1 C steps | at most 80 ppm/C | 9.3 ppm/C | 25.0 ppm/C | 7.1 ppm/C | model |
| Model's VREF at tt | 614 to 626 mV | 619.1 mV | | | modelfit |

The logic and flow rows run once, with no analog corner, and are listed under tt. The stretch goals are 10 us of start-up, met at tt and fast and missed at slow (finding LR9 of the design review), and 40 ppm/C, met at every corner. READY rises 18.5 us after EN at every corner. The output noise, an estimate from `.noise` (`signoff sim signoff/vref.toml noise --corner tt,slow,fast`, a bench with no row), is 321, 297 and 369 uV rms at tt, slow and fast.

Every planted fault is caught in the same run: `cb_old_count` (C_B left at its count before VREF was centred, caught at the fast corner by the core row `core_out` in `signoff/vref_core.toml`), `q1_feed_on_q8` (a Q1 feed unit's drain on the Q8 node, caught by the model row `model_vref_typical`), `seq_binary_count` (the sequencer's terminal count compared in binary with its Gray counter, caught by the logic bench) and `mb2_gate_on_s1` (a switch gate of the core's layout tapped onto the wrong phase track, caught by LVS in `signoff/vref_core.toml`).

The drawn blocks pass their own configurations (`signoff run signoff/vref_core.toml` and `signoff/vref_ota.toml`, in the same CI run): zero DRC errors in the kit's KLayout deck, an LVS match, and their own rows on the extracted netlist.

| Block | Size | Wiring capacitance | Row | tt | slow | fast |
|---|---|---|---|---|---|---|
| vref_core | 200.6 um x 102.1 um | 1231 fF | OTA output after three cycles, 600 to 640 mV | 618.8 mV | 625.2 mV | 608.8 mV |
| vref_ota | 126.3 um x 32.4 um | 196 fF | open-loop gain, at least 55 dB | 65.9 dB | 66.2 dB | 64.6 dB |
| | | | open-loop gain with boost high, at least 55 dB | 61.7 dB | 62.1 dB | 61.1 dB |

The layouts are pictured in `doc/vref_core_layout.png` and `doc/vref_ota_layout.png` (`make doc/vref_core_layout.png doc/vref_ota_layout.png`), and described in their notes in `doc/notes/`.

![vref_core layout](doc/vref_core_layout.png)

![vref_ota layout](doc/vref_ota_layout.png)

### Schematic against extraction

At tt the extracted core and OTA move the figures as below. The schematic figures come from `signoff sim signoff/vref.toml startup tempco line --corner tt --samples 0 --schematic` on commit e216603's design (run after it, with the power-gating deck's pin capacitance the only change), the extracted ones from the CI run of that commit. The OTA's mirror devices have since been shortened, which moved VREF at tt by 0.02 mV on the extraction.

| Figure at tt | Schematic | Extracted | Shift |
|---|---|---|---|
| VREF | 620.55 mV | 618.64 mV | -1.91 mV |
| Temperature coefficient | 11.9 ppm/C | 0.95 ppm/C | -11.0 ppm/C |
| Ripple | 0.92 mV | 0.92 mV | 0.00 mV |
| Start-up | 8.86 us | 8.85 us | -0.01 us |
| Line regulation | 0.42 mV/V | 5.96 mV/V | +5.54 mV/V |

Line regulation rises by about a factor of ten on the extraction and still meets its row with 4 mV/V to spare. Its cause in the layout has not been found yet.

### Crossings of the ranges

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

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD | supply | 1.08 V to 1.32 V, always on |
| VSS | supply | ground |
| EN | input | enable, set at the next falling CLK edge, cleared at once |
| CLK | input | 1 MHz clock, may run while EN is low |
| VREF | output | 620 mV, drives 2 pF and a comparator input |
| READY | output | high once VREF is valid, low while off |

The datasheet gives the operating range and what VREF and READY do when CLK stops or VDD drops.

## Getting started

You need the tools of this machine: ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT`, xschem, Verilator, Yosys, OpenROAD, KLayout, Magic, netgen, Python 3 with pip, and `signoff`, the project's sign-off command. Two commands do all of the set-up.

Run the start-up bench at typical, which builds the netlists and the sequencer and prints VREF (`vref_mv`) and the start-up time (`startup_us`):

    make startup

Draw the core and the OTA into `build/gds/`, and picture them for the documents:

    make layout
    make doc/vref_core_layout.png doc/vref_ota_layout.png

Place and route the sequencer with the kit's stock OpenROAD flow (the supply and shutdown benches simulate its routed netlist):

    make flow

Sweep the real-number model over temperature at each corner and over clock duty at tt, which rewrites `doc/model/` (about 12 CPU minutes):

    make model-sweeps

Draw the datasheet's curves from a finished sign-off run, and write its table of rows from the figures of that run:

    make plots RUN=build/signoff/vref MODEL=doc/model
    make datasheet-rows RUNS=build/signoff LABEL="the CI run of commit abc1234"

Run the measurement tests:

    make test

## Sign-off

The project needs the `signoff` command. CI builds everything from source and runs `signoff run` on each configuration in `signoff/`. `signoff/vref.toml` simulates every bench at the typical, slow and fast corners, with a 30-sample fixed-seed mismatch run for the sigma row, and holds each figure to the specification's locked limits in `signoff/vref.limits.toml`. `signoff/vref_supply.toml` holds the two supply-event rows (VDD ramped with EN high, and a 5 us dropout of VDD), with the same macro, drawn blocks and corners. `signoff/vref_core.toml` and `signoff/vref_ota.toml` check the drawn blocks: DRC with the kit's KLayout deck, LVS with Magic and netgen, and one row of each block on its extracted netlist. Only a run whose last line is SIGNOFF PASS is signed off. While rows stand in `signoff/pending`, the verdict is SIGNOFF OPEN.

## Simulation time

The latest whole `.ci/run`, on a clean clone of commit fce534a with an empty HOME and the machine to itself, took 24 min 42.8 s and 173.2 CPU minutes (user time of `time bash .ci/run`) on this machine's 8 cores, against a budget of 30 minutes and 200 CPU minutes, and passed: SIGNOFF PASS for vref, vref_supply, vref_core and vref_ota, with every planted fault caught. Both figures are within their budgets. On a machine of 2 cores the CPU time alone would take about 87 minutes, inside CI's limit of 120.

Where the time goes, from that run: the build takes about a minute, with the sequencer's place and route beside the rest. The measurement tests and the configurations other than the macro's run beside `signoff run signoff/vref.toml`, whose rows took 1,415 s and whose planted faults 71 s after them (the run of 1ef0c3f). `signoff/vref_supply.toml` holds the three dropout runs (74.5 us of the whole macro with the sequencer as kit cells at transistor level, the longest runs of all) and the three power-up runs, and took 1,012 s; in the macro's configuration the dropout runs had started only after every run of the locked rows, about 14 minutes in, and ended last.

Earlier runs, each on a clean clone with an empty HOME:

| Commit | Wall | CPU | Result | What changed before it |
|---|---|---|---|---|
| 1ef0c3f | 25 min 41.0 s | 177.6 min | passed | the datasheet's table, curves and layout pictures |
| 02c96d4 | 24 min 52.8 s | 172.7 min | passed, with the figures of the Results section | the core bench on the sequencer's phase lengths |
| 3a04c58 | stopped after about 4 minutes | | not a result: stopped when the core bench's phases were changed | the supply ramp and dropout in a configuration of their own |
| 2cff30d | 29 min 59.6 s | 187.3 min | passed | the fault judged by a fit-only model bench, the C_B fault on the core's bench, the dropout from 20.5 us, the 30 us shutdown record, the tests beside the sign-off |
| 26322e7 | 30 min 57 s | 182.3 min | SIGNOFF FAIL: the model bench stopped under the planted fault `q1_feed_on_q8` (a fit gave a negative node capacitance), so the fault was not caught | the model with diode nodes, its bench's whole macro beside its block runs |
| 61fbd85 | 33 min 51 s | 170.6 min | passed; another simulation job shared the machine | the build's place and route and the block configurations beside the rest |
| 1775107 | 30 min 9 s | 173.4 min | passed | the tempco deck back on the default solver |
| 7ab8aaf | 28 min 43 s | 157.8 min | SIGNOFF FAIL: under KLU the tempco deck's operating point did not converge at tt and fast | KLU in the dropout, powerup, supply, shutdown and tempco decks |
| db8542b | 36 min 41 s | 203.5 min | passed | the benches listed in another order, which did not change the order of the runs |
| e216603 | 37 min 9 s | 196 min | passed; another simulation job shared part of the run | the core and the OTA extracted |

What was tried to save time and dropped, each with the run that showed it:

- A looser tolerance for every deck, with a whole sign-off run of the schematics at each setting. With `reltol=1e-3` ngspice stopped with "timestep too small" in the Q1 diodes at about 2.14 us in the startup runs at tt, in 11 of the 30 mismatch samples and in every tempco run. With `reltol=5e-4` every figure agreed with those at `reltol=1e-4` within a tenth of its margin (the largest shift was 0.32 ppm/C of tempco at tt), but the biasstart run at tt and the line run at slow stopped the same way.
- `reltol=5e-4` in the startup deck alone, on the extracted core and OTA (`signoff sim signoff/vref.toml startup -j 8` on a copy): the corners agreed with `reltol=1e-4` within 0.02 mV, but 2 of the 30 mismatch samples stopped with "timestep too small" at the power gating.
- Shorter records, the startup deck to 27 us and the tempco and line decks to 24 us (`signoff sim signoff/vref.toml startup tempco line --corner tt,slow,fast --samples 0` on a copy): at the slow corner VREF still moves over the cycles after READY, so the ripple read 2.35 mV (against 0.93 mV) and the temperature coefficient 35.4 ppm/C (against 24.3).
- In the dropout deck, no `chgtol=1e-16` or `reltol=5e-4`: runs stopped with "timestep too small" (bench notes, section Supply dropout bench).
- KLU in the startup, tempco, line and loopgain decks: their operating points failed at some corners and samples (bench notes, section Sparse solver).
- Oversubscribing the cores (`-j` above 8): a list-scheduling estimate from the run times of commit 26322e7 gave no gain, so the runs were moved instead.

One startup run at tt (31 us of the whole macro) takes about 110 s of wall time with the machine full, and one supply run (28 us, the sequencer as routed kit cells at transistor level) about 7 minutes. Most of the time goes into evaluating the PSP transistor models.

## Repository

| Folder | Content |
|---|---|
| `flow/schematics/` | one description of each leaf block, a device a line, with the reason for each size |
| `cells/` | xschem schematics and symbols placed from those descriptions by `flow/sch_place.py` (generated, do not edit) |
| `netlist/` | hand-written top level and the d_cosim view of the sequencer |
| `rtl/` | the SystemVerilog sequencer |
| `model/` | the real-number model of the core, OTA and hold stage, and its bench around the sequencer |
| `benches/` | one ngspice deck a bench, the next-stage load, and the sequencer's Verilator bench and Icarus reset test |
| `vrefmeas/` | measurement code that turns bench waveforms into figures, fits the model's parameters and runs the model bench |
| `tests/` | pytest tests of the measurement code, with planted faults in `tests/faults/` |
| `layout/` | the KLayout scripts that draw `vref_core` and `vref_ota` into `build/gds/`, and the script that pictures a layout |
| `flow/` | the sequencer's build (`build_seq.sh`), its place and route by the stock OpenROAD flow (`pnr_seq.sh`, `pnr/`), and the logic bench's script |
| `signoff/` | the sign-off configurations (the macro, its supply events, and the two drawn blocks), the locked limits and the pending list |
| `doc/` | the datasheet, the design review table, notes of each block with the design failures met, the model sweeps, and the curves and layout pictures |

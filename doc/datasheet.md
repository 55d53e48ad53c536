# baobab-vref datasheet

Duty-cycled 620 mV switched-capacitor bandgap reference for an always-on domain, IHP SG13G2.

## What it is

baobab-vref gives a 620 mV reference voltage (VREF) and a flag (READY) that says when VREF may be used. It is meant for a processor that powers the reference down between housekeeping samples: it draws 9.9 nA when off (fast corner, 85 C, the reset timer still charging) and settles within 0.5 % in at most 12.9 us from EN. The macro is 248.0 um by 316.0 um.

| Figure | Value |
|---|---|
| VREF | 620.0 mV at tt, 618.2 mV to 621.9 mV over the corners |
| Sigma of VREF from mismatch, tt | 4.33 mV |
| Temperature coefficient, 0 C to 85 C | 13.0 ppm/C at tt, 32.2 ppm/C at worst (slow) |
| Ripple, peak to peak | 1.42 mV at worst (fast) |
| Line regulation | 1.37 mV/V at worst (tt) |
| Start-up to within 0.5 % | 12.9 us at worst (slow) |
| Supply current, enabled, tt | 7.91 uA |
| Supply current, off, fast | 9.9 nA |

These are whole-macro figures, with all five analog blocks extracted, from the CI run of commit 0bcec6d (Electrical characteristics gives each row with its source).

Two npn13G2 diodes give VBE (Q1, eight units fed by six bias units) and, against Q8 (64 units fed by two bias units), delta-VBE. A common-centroid array of cap_cmim units scales and sums them once per 4 us cycle of the 1 MHz clock,

    VREF = (1 - C_A / C_F) VBE1 + (C_B / C_F) dVBE,   C_F : C_A : C_B = 16 : 6.5 : 48 units,

and a class-AB OTA, whose offset is sampled on the same capacitors in the reset phase of every cycle, gives the result to a sample-and-hold stage that drives the pin. A self-biased PTAT cell biases the core and the OTA. Thick-oxide header switches, set by a reset-dominant enable latch, cut the analog and logic rails when EN is low, and a power-on reset with a brown-out detector clears the latch when VDD comes up or drops. A sequencer in sg13g2_stdcell derives the reset, amplify and hold phases and the OTA's boost, and raises ready a fixed number of cycles after the rails come up. There is no trim: every figure below is untrimmed.

## Pins

| Pin | Direction | Layer and edge | Function |
|---|---|---|---|
| VDD | supply | Metal4, bottom | 1.08 V to 1.32 V, always on |
| VSS | supply | Metal5, bottom | ground |
| EN | input | Metal3, bottom | enable; the macro starts at the next falling CLK edge, up to one clock later, and stops at once when EN falls |
| CLK | input | Metal3, bottom | 0.83 MHz to 1.0 MHz clock; may run while EN is low |
| VREF | output | Metal5, left | 620 mV, valid while READY is high; not driven while the macro is off |
| READY | output | Metal3, bottom | high once VREF is within 0.5 % of its final value, low while off or while VDD is out of range |

## Operating conditions

| Quantity | Range | As simulated |
|---|---|---|
| VDD | 1.08 V to 1.32 V | corners at 1.08 V (slow), 1.2 V (tt), 1.32 V (fast), and both crossings |
| Temperature | 0 C to 85 C | 0 C (slow), 27 C (tt), 85 C (fast); the tempco bench at five temperatures |
| CLK | 0.83 MHz to 1.0 MHz | 1 MHz with 5 ns edges through 1 kOhm in every bench, and 0.83 MHz to 1.11 MHz in start-up runs at the slow corner (clock range below); duty 50 % on the transistors, 30 % at one transistor point, 30 % to 70 % in the model |
| EN | CMOS level of VDD | 5 ns edges through 1 kOhm |
| VREF load | 2 pF and one comparator input | 2 pF of cap_cmim and the input of a dynamic comparator strobed on both CLK edges |
| READY load | a CMOS input on VDD | the input of a kit buffer (sg13g2_buf_1) on VDD behind 5 fF of wire, in every whole-macro bench |

The corners are tt (typical devices, 1.2 V, 27 C), slow (ss devices, worst-case passives and bipolars, 1.08 V, 0 C) and fast (ff devices, best-case passives and bipolars, 1.32 V, 85 C).

## Timing

| Event | Time | Source |
|---|---|---|
| EN rising to the latching CLK edge | up to one clock period: the enable latch sets at the next falling CLK edge (0.985 us to 0.993 us for EN just after a falling edge at 1 MHz) | pgate_enable bench, `en_latency_us` |
| Latching CLK edge to VDDA within 5 % of VDD | 0.19 us, 0.35 us and 0.12 us (tt, slow and fast) | pgate_enable bench, row `enable_rails` |
| Bias cell within 1 % of its current | 3.9 us to 4.3 us after EN | biasstart bench |
| VREF within 0.5 % of its final value | 8.72 us, 12.88 us and 5.84 us after EN (tt, slow and fast) | startup bench |
| READY rising | 17.5 clock periods after the latching edge (four cycles of the sequencer after its reset releases), so at most 18.5 us after EN at 1 MHz, as in the benches, whose EN waits a whole clock for that edge | startup bench |
| EN falling to READY low | 8.74 ns, 13.28 ns and 26.45 ns (fast, tt and slow) | pgate_enable bench on the extracted power gating, `ready_fall_ns`, in the CI run of commit 0a7ef45 |

The first three cycles run with the OTA boosted. When READY rises, VREF is within 0.07 % of its final value at worst, and every later cycle mean within 0.18 mV (row settled_after_ready).

Waking the macro costs VDD times the enabled supply current times the time to READY: 1.2 V x 7.91 uA x 18.5 us = 176 pJ at tt and 1 MHz. EN falling clears the latch at once, the headers open and READY falls. VREF is no longer driven; no bench follows it after EN falls, so treat it as invalid until READY rises again.

## Conditions of use

**Clock range.** Every row holds at 1 MHz, the frequency of every bench. Start-up runs at the slow corner, where VREF converges slowest over the cycles after the boost, keep every row of the startup bench at 0.83 MHz and 0.91 MHz too, with READY after VREF has settled, and at 1.05 MHz and above the first cycle after READY moves toward the 0.5 mV bound of the row `settled_after_ready` (README, section Settling over cycles and the clock range). Use CLK from 0.83 MHz to 1.0 MHz. At the low end READY comes 21.2 us after EN.

**Keep CLK running while EN is high.** The macro does not watch its clock. If CLK stops, the sequencer stops in whatever phase it was in, READY stays high, and VREF is held on the hold capacitor and the load (about 4 pF) against leakage alone. The model's leakage term, fitted at each corner over one 4 us cycle with the clock running (the model bench's parameters in the CI run named below), puts that drift at about 0.4 mV/ms at tt, 1.9 mV/ms at the fast corner and 0.02 mV/ms at the slow corner, so VREF would leave its 0.5 % band after about 8 ms at tt and 1.7 ms at the fast corner. This is an estimate: no run here stops the clock, and a clock stopped in the hold phase leaves VREF on the OTA, whose summing node then leaks instead. To stop the clock, clear EN first.

**VDD drops.** READY follows VDD down and goes low. The dropout bench takes VDD to 0 V for 5 us with EN high, the enable latch set, the synchroniser released and ready_raw high, and ramps it back in 10 us. While VDD climbs back through its lower half, READY can follow VDD, because the logic cannot drive it low there: up to 0.68 V at the slow corner, 0.55 V at tt and 0.12 V at the fast corner in that bench. The brown-out detector then clears the latch, the reset timer runs, the macro starts again, and READY rises only after VREF is back within 0.5 %: 9.01 us (slow corner, CI run of commit 0bcec6d) after it at worst. That margin moves with the clock's phase when the supply returns, by up to a cycle of VREF's settling at the slow corner (5.9 us and 8.5 us in two phases run on an earlier design). Qualify READY with VDD in its range.

**VDD comes up with EN low.** The power-on reset holds the latch and the synchroniser clear until 1.6 us to 9.5 us after the end of a 10 us ramp (power-gating notes). Its timer capacitor then charges through 1.8 MOhm with a time constant near 4.3 us, so the supply current falls for some tens of microseconds: the shutdown bench, which ramps VDD in 2 us and averages over 26 us to 30 us, gives 9.88 nA at the fast corner and 85 C, and vref_pgate alone with EN low settles to 1.86 nA in a 60 us run at that corner (power-gating notes).

**VDD ramps with EN high.** The powerup bench ramps VDD from 0 V in 10 us with EN tied to it. READY rises only after VREF is within 0.5 %, 5.43 us after it at worst, 35.5 us after the ramp starts at the slow corner.

**Noise.** ngspice has no periodic noise analysis, so the output noise is an estimate from `.noise` in the hold phase with the sampled kT/C terms added (noise bench): 321, 297 and 369 uV rms at tt, slow and fast over 10 Hz to 1 GHz, on the design of commit 02c96d4, before this round's changes to the OTA and the core's layout; it has not been run since. It leaves out the folding of the 250 kHz sampling and the OTA noise that the offset sampling removes, and it errs high by the hold switch's noise, counted twice. It is labelled an estimate wherever it is quoted.

**Hot end.** The kit's npn13G2 model states a VBE range of 0.65 V to 0.96 V. Both diodes run below it: Q8 near 0.5 V at 27 C and 0.45 V at 85 C, and Q1 about 80 mV above Q8. Every figure at the hot end, and the temperature coefficient, therefore rests on the diode model's extrapolation below its stated range.

## Electrical characteristics

Each row below is a row of `signoff/vref.toml` (the macro), of `signoff/vref_supply.toml` (the macro's supply events), of the configurations of the five drawn blocks or of the assembled macro's configuration, with the worst figure at each corner where it applies. The source column says what each figure was simulated on. In every whole-macro bench all five analog blocks are their extracted layouts (Magic, with capacitance to substrate and between nets), the wires between them are the loads read from the assembled macro's extraction, and READY's load, a kit buffer, is the kit's own layout extracted. The decks with the sequencer at transistor level take its kit cells from the kit's netlists, and the pgate_enable deck its kit-cell loads, so `signoff` labels their rows "met on the schematic". The row on the macro's flat extraction simulates everything as drawn, the sequencer's routing included.

<!-- ROWS_BEGIN: generated by make datasheet-rows (doc/datasheet_rows.py) from the CI run of commit 0bcec6d -->

| Row | Limit | tt | slow | fast | Source |
|---|---|---|---|---|---|
| Start-up from EN to within 0.5% of final VREF | at most 20 us | 8.721 | 12.88 | 5.843 | all five blocks extracted, RTL sequencer |
| Box-method temperature coefficient, 0 to 85 C, five temperatures | at most 80 ppm/C | 13.03 | 32.18 | 5.919 | all five blocks extracted, RTL sequencer |
| Sigma of VREF, fixed-seed mismatch, 27 C (30 mismatch samples, sigma) | at most 6 mV | 4.334 |  |  | all five blocks extracted, RTL sequencer |
| Clock ripple on VREF, peak to peak | at most 2 mV | 1.013 | 0.8091 | 1.282 | all five blocks extracted, RTL sequencer |
| Line regulation, 1.08 V to 1.32 V | at most 10 mV/V | 1.372 | 0.9893 | 0.6335 | all five blocks extracted, RTL sequencer |
| Enabled supply current after READY, sequencer and clock drivers included | at most 8 uA | 7.915 |  |  | all five blocks extracted, routed sequencer |
| Power-down current of the whole macro, logic included | at most 100 nA |  |  | 9.884 | all five blocks extracted, routed sequencer |
| Start-up, stretch goal | at most 10 us | 8.721 | 12.88 (missed) | 5.843 | all five blocks extracted, RTL sequencer |
| Temperature coefficient, stretch goal | at most 40 ppm/C | 13.03 | 32.18 | 5.919 | all five blocks extracted, RTL sequencer |
| Settled VREF at typical | 614 to 626 mV | 620 |  |  | all five blocks extracted, RTL sequencer |
| Settled VREF at every corner | 600 to 640 mV | 620 | 621.9 | 618.2 | all five blocks extracted, RTL sequencer |
| OTA phase margin in the reset phase, with its switched load | at least 55 deg | 77.77 | 82.08 | 73.7 | extracted bias cell, core, OTA and hold stage |
| OTA phase margin in the amplify phase, with its switched load | at least 55 deg | 74.53 | 79.15 | 69.78 | extracted bias cell, core, OTA and hold stage |
| OTA phase margin in the hold phase, with its switched load | at least 55 deg | 103.9 | 107.2 | 99.67 | extracted bias cell, core, OTA and hold stage |
| PTAT bias cell start-up to 1% of its final current | at most 5 us | 4.178 | 4.228 | 3.947 | extracted bias cell and power gating |
| Real-number model against extracted VREF | at most 2 mV | 0.08825 | 0.2698 | 0.07792 | model against all five blocks extracted |
| Sequencer self-checking bench and reset test, failures | at most 0 | 0 |  |  | RTL |
| Sequencer setup slack at the slow corner, 5% derate | at least 0 ns | 99.2 |  |  | routed sequencer |
| Sequencer hold slack at the fast corner, 5% derate | at least 0 ns | 0.1001 |  |  | routed sequencer |
| Sequencer routing violations | at most 0 | 0 |  |  | routed sequencer |
| OTA phase margin in the reset phase with boost high, with its switched load | at least 55 deg | 67.38 | 73.37 | 63.2 | extracted bias cell, core, OTA and hold stage |
| OTA phase margin in the amplify phase with boost high, with its switched load | at least 55 deg | 64.8 | 71.39 | 59.98 | extracted bias cell, core, OTA and hold stage |
| OTA phase margin in the hold phase with boost high, with its switched load | at least 55 deg | 112 | 115.2 | 105.8 | extracted bias cell, core, OTA and hold stage |
| VDDA within 5% of VDD within one clock period of the latching CLK edge, the falling CLK edge that sets the enable latch | at most 1 us | 0.145 | 0.2676 | 0.09727 | extracted power gating |
| Bias unit current under its cascode, drain at 0.6 V, 0.6 to 1.6 times its 250 nA design value | 150 to 400 nA | 246.7 | 198.4 | 345.9 | extracted bias cell |
| VREF error against its final value when READY rises | -0.5 to 0.5 % | -0.006655 | -0.06484 | -0.009879 | all five blocks extracted, RTL sequencer |
| Every whole cycle's mean of VREF after READY within 0.5 mV of the final value | at most 0.5 mV | 0.0881 | 0.1599 | 0.09327 | all five blocks extracted, RTL sequencer |
| Line regulation, 1.08 V to 1.32 V, held near the schematic's figure on the extracted core | at most 1.5 mV/V | 1.372 | 0.9893 | 0.6335 | all five blocks extracted, RTL sequencer |
| Clock ripple on VREF at slow process, top of the supply and temperature ranges (1.32 V, 85 C) | at most 2 mV |  | 1.03 |  | all five blocks extracted, RTL sequencer |
| Start-up at fast process, bottom of the supply and temperature ranges (1.08 V, 0 C) | at most 20 us |  |  | 8.527 | all five blocks extracted, RTL sequencer |
| Box-method temperature coefficient of the model's VREF, 0 to 85 C in 1 C steps, parameters from the corner's block runs | at most 80 ppm/C | 11.95 | 30.48 | 7.45 | model |
| Settled VREF of the model at typical, parameters from the typical block runs | 614 to 626 mV | 620 |  |  | model |
| Bias unit current under its cascode, drain at 0.6 V, 0.6 to 1.6 times its 250 nA design value | 150 to 400 nA | 246.7 | 198.4 | 345.9 | extracted bias cell |
| OTA output at the end of the third hold phase, core with ideal bias currents | 600 to 640 mV | 619.7 | 625.5 | 611.3 | extracted core, schematic OTA |
| VREF of the drawn macro's flat extraction over the cycle after READY, within the typical window | 614 to 626 mV | 620.2 |  |  | flat extraction of the drawn macro |
| Open-loop DC gain into 4 pF of cap_cmim, biased by the bias cell, boost low | at least 55 dB | 68.58 | 69.03 | 67.28 | extracted OTA, schematic bias cell |
| Open-loop DC gain with boost high | at least 55 dB | 61.68 | 62.05 | 61.08 | extracted OTA, schematic bias cell |
| VDDA within 5% of VDD within one clock period of the latching CLK edge, the falling CLK edge that sets the enable latch | at most 1 us | 0.1451 | 0.2676 | 0.09725 | extracted power gating |
| VREF droop from 50 ns after the hold to the next hold, worse of in 0.3 V above and below, next stage loading VREF | at most 0.2 mV | 0.0002 | 0 | 0.0071 | extracted hold stage |
| READY rises only after VREF is within 0.5%, after VDD drops to 0 V for 5 us with EN high | at least 0 us | 9.951 | 9.01 | 12.76 | all five blocks extracted, synthesised sequencer |
| READY rises only after VREF is within 0.5%, with VDD ramped in 10 us and EN high | at least 0 us | 9.787 | 5.633 | 12.66 | all five blocks extracted, RTL sequencer |

<!-- ROWS_END -->

The stretch goals are 10 us of start-up and 40 ppm/C; a stretch row gates nothing. The logic and flow rows run once, with no analog corner, and are listed under tt; the flow times the sequencer against the kit's slow and fast Liberty with a 5 % derate. The output noise has no row (conditions of use).

## Curves

The curves are drawn by `make plots RUN=<run folder> MODEL=doc/model` (`doc/plots.py`) from the CI run of commit 0bcec6d, and from the model sweeps in `doc/model/` (`make model-sweeps`), which were made on the design of commit 02c96d4 and have not been run again, so the model's lines in the temperature and duty curves belong to the earlier OTA and core layout while the transistor points are today's.

![Start-up at the three corners](vref_startup.png)

![Ripple over two cycles](vref_ripple.png)

![VREF against temperature: model sweep and transistor points](vref_tempco.png)

![VREF against clock duty: model sweep and transistor point](vref_duty.png)

![Mismatch spread of VREF, 30 fixed-seed samples at tt](vref_mismatch.png)

## Layout

The macro is 248.0 um by 316.0 um (78,370 um²), with its pins on Metal3 to Metal5 at the bottom and left edges (section Pins). Its abstract is written by Magic into `build/lef/vref.lef` by `make macro`.

| Block | Size | Drawn by |
|---|---|---|
| vref (the macro) | 248.0 um x 316.0 um | `layout/vref.py`, from the blocks below and the sequencer's routed GDS |
| vref_core | 205.5 um x 102.1 um | `layout/vref_core.py` |
| vref_pgate | 233.9 um x 64.0 um | `layout/vref_pgate.py` |
| vref_ota | 126.3 um x 33.6 um | `layout/vref_ota.py` |
| vref_seq | 95.0 um x 95.0 um | the stock OpenROAD flow (`make flow`) |
| vref_bias | 80.0 um x 75.8 um | `layout/vref_bias.py` |
| vref_sh | 50.0 um x 37.4 um | `layout/vref_sh.py` |

The core's cap_cmim array holds C_F, C_A and C_B in common centroid inside a ring of dummy units, with the summing node shielded, the reset switch's gate lines guarded so that the OTA output and the T-switch middle see both of them equally, and Q1's eight units spread through the common-centroid npn13G2 array of Q8. The OTA has a common-centroid input pair and interdigitated mirrors. The bias cell has its 1:8 pair in common centroid with dummies, its rppd resistor in unit segments with dummy ends, and its start-up branch apart from its core. The hold stage's switch stands beside its drivers, with VREF shielded from the phase lines. The power gating has its headers on the rails they switch and its reset timer's capacitor away from them. In the macro the summing node runs only between the core and the OTA, and VREF leaves the hold stage for the left edge crossing nothing but the supply trunks (macro layout notes). Every block and the macro pass the kit's KLayout DRC deck with zero errors and match their schematics in LVS (Magic and netgen). The picture is made by `make doc/vref_layout.png`.

![vref macro layout](vref_layout.png)

## Known limits

- The stretch goal of 10 us of start-up is missed at the slow corner (12.88 us). There VREF enters its band only in the third hold phase, because the bias cell and the diodes are still settling in the first cycle (design review, LR9). The binding 20 us is met with room to spare.
- VREF does not settle within one cycle: each hold phase at the slow corner leaves 0.12 of its error, so VREF converges over a few cycles after the boost ends. READY is set four cycles after reset for that reason, and the clock is limited to 0.83 MHz to 1.0 MHz (conditions of use).
- There is no trim. The sigma of VREF over 30 fixed-seed mismatch samples at tt is 4.33 mV, so three sigma is about 13 mV (2.1 %).
- The enabled supply current leaves 0.09 uA (7.91 uA) to its 8 uA limit at tt.
- The clock is not watched (conditions of use above), and READY does not watch VDD below about 0.7 V while it returns.
- The output noise is an estimate, and the figures at the hot end rest on the diode model's extrapolation (conditions of use above).
- The real-number model agrees with the transistors within 0.45 mV at each corner's own temperature (the row model_agreement allows 2 mV). Its curves over temperature in doc/model come from `make model-sweeps` on the design of commit 02c96d4, before this round's changes, and have not been run again (model notes).

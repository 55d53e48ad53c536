# baobab-vref datasheet

Duty-cycled 620 mV switched-capacitor bandgap reference for an always-on domain, IHP SG13G2.

## What it is

baobab-vref gives a 620 mV reference voltage (VREF) and a flag (READY) that says when VREF may be used. It is meant for a processor that powers the reference down between housekeeping samples: it draws __IOFF__ nA when off (fast corner, 85 C) and settles within 0.5 % in at most __STARTUP_WORST__ us from EN.

Two npn13G2 diode stacks give VBE (Q1, eight units fed by six bias units) and delta-VBE (Q8, 64 units fed by two bias units). A common-centroid array of cap_cmim units scales and sums them once per 4 us cycle of the 1 MHz clock,

    VREF = (1 - C_A / C_F) VBE1 + (C_B / C_F) dVBE,   C_F : C_A : C_B = 16 : 6.5 : 48 units,

and a class-AB OTA, whose offset is sampled on the same capacitors in the reset phase of every cycle, gives the result to a sample-and-hold stage that drives the pin. A self-biased PTAT cell biases the core and the OTA. Thick-oxide header switches, set by a reset-dominant enable latch, cut the analog and logic rails when EN is low, and a power-on reset with a brown-out detector clears the latch when VDD comes up or drops. A sequencer in sg13g2_stdcell derives the reset, amplify and hold phases and the OTA's boost, and raises ready a fixed number of cycles after the rails come up. There is no trim: every figure below is untrimmed.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD | supply | 1.08 V to 1.32 V, always on |
| VSS | supply | ground |
| EN | input | enable; the macro starts at the next falling CLK edge and stops at once when EN falls |
| CLK | input | 1 MHz clock; may run while EN is low |
| VREF | output | 620 mV, valid while READY is high; not driven while the macro is off |
| READY | output | high once VREF is within 0.5 % of its final value, low while off or while VDD is out of range |

## Operating conditions

| Quantity | Range | As simulated |
|---|---|---|
| VDD | 1.08 V to 1.32 V | corners at 1.08 V (slow), 1.2 V (tt), 1.32 V (fast), and both crossings |
| Temperature | 0 C to 85 C | 0 C (slow), 27 C (tt), 85 C (fast); the tempco bench at five temperatures |
| CLK | 1 MHz | 5 ns edges through 1 kOhm; duty 50 % on the transistors, 30 % at one transistor point, 30 % to 70 % in the model |
| EN | CMOS level of VDD | 5 ns edges through 1 kOhm |
| VREF load | 2 pF and one comparator input | 2 pF of cap_cmim and the input of a dynamic comparator strobed on both CLK edges |
| READY load | a CMOS input | no added load |

The corners are tt (typical devices, 1.2 V, 27 C), slow (ss devices, worst-case passives and bipolars, 1.08 V, 0 C) and fast (ff devices, best-case passives and bipolars, 1.32 V, 85 C).

## Timing

- EN rises: the enable latch sets at the next falling CLK edge, the headers bring VDDA within 5 % of VDD in at most __ENABLE_RAILS__ us, and the bias cell starts within __BIAS_START__ us.
- The first __BOOST_CYCLES__ cycles run with the OTA boosted. VREF is within 0.5 % of its final value __STARTUP_RANGE__ us after EN (tt, slow and fast).
- READY rises __READY_US__ us after EN at every corner (a fixed count of cycles), when VREF is within __READY_ERROR__ % of its final value at worst.
- EN falls: the latch clears at once, the headers open and READY falls. VREF is no longer driven and decays from its held value.

## Conditions of use

**Keep CLK running while EN is high.** The macro does not watch its clock. If CLK stops, the sequencer stops in whatever phase it was in, READY stays high, and VREF is held on the hold capacitor and the load (about 4 pF) against leakage alone. The model's leakage term, fitted over one 4 us cycle with the clock running, puts that drift at about 0.4 mV/ms at tt, 1.9 mV/ms at the fast corner and 0.02 mV/ms at the slow corner, so VREF would leave its 0.5 % band after about 8 ms at tt and 1.7 ms at the fast corner. This is an estimate: no run here stops the clock, and a clock stopped in the hold phase leaves VREF on the OTA, whose summing node then leaks instead. To stop the clock, clear EN first.

**VDD drops.** READY follows VDD down and goes low. The dropout bench takes VDD to 0 V for 5 us with EN high, the enable latch set, the synchroniser released and ready_raw high, and ramps it back in 10 us. While VDD climbs back through its lower half, READY can follow VDD, because the logic cannot drive it low there: up to 0.65 V at the slow corner, 0.55 V at tt and 0.11 V at the fast corner in that bench. The brown-out detector then clears the latch, the macro starts again, and READY rises only after VREF is back within 0.5 %: __DROPOUT_MARGIN__ us after it at worst (slow). Qualify READY with VDD in its range.

**VDD ramps with EN high.** The powerup bench ramps VDD from 0 V in 10 us with EN tied to it. READY rises only after VREF is within 0.5 %, __POWERUP_MARGIN__ us after it at worst.

**Noise.** ngspice has no periodic noise analysis, so the output noise is an estimate from `.noise` in the hold phase with the sampled kT/C terms added (noise bench): __NOISE_TOTAL__ uV rms at tt, slow and fast over 10 Hz to 1 GHz. It leaves out the folding of the 250 kHz sampling and the OTA noise that the offset sampling removes, and it errs high by the hold switch's noise, counted twice. It is labelled an estimate wherever it is quoted.

**Hot end.** The kit's npn13G2 model states a VBE range of 0.65 V to 0.96 V. Both diodes run below it: Q8 near 0.5 V at 27 C and 0.45 V at 85 C, and Q1 about 80 mV above Q8. Every figure at the hot end, and the temperature coefficient, therefore rests on the diode model's extrapolation below its stated range.

## Electrical characteristics

Each row below is a row of `signoff/vref.toml` (the macro) or of the configurations of the two drawn blocks, with the worst figure at each corner where it applies. The source column says what each figure was simulated on. In every whole-macro bench the switched-capacitor core and the OTA are their extracted layouts (Magic, with capacitance to substrate and between nets), while the bias cell, the power gating and the hold stage are schematics with estimated wire loads, because they are not drawn. `signoff` therefore labels these rows "met on the schematic".

<!-- ROWS_BEGIN: filled in by make datasheet-rows -->
<!-- ROWS_END -->

The stretch goals are 10 us of start-up and 40 ppm/C; a stretch row gates nothing.

## Curves

The curves are drawn by `make plots RUN=<run folder> MODEL=doc/model` (`doc/plots.py`) from __CURVES_RUN__, and from the model sweeps in `doc/model/` (`make model-sweeps`).

![Start-up at the three corners](vref_startup.png)

![Ripple over two cycles](vref_ripple.png)

![VREF against temperature: model sweep and transistor points](vref_tempco.png)

![VREF against clock duty: model sweep and transistor point](vref_duty.png)

![Mismatch spread of VREF, 30 fixed-seed samples at tt](vref_mismatch.png)

## Layout

| Block | Size | Drawn by |
|---|---|---|
| vref_core | 200.6 um x 102.1 um | `layout/vref_core.py` |
| vref_ota | 126.3 um x 32.4 um | `layout/vref_ota.py` |

The core's cap_cmim array holds C_F, C_A and C_B in common centroid inside a ring of dummy units, with the summing node shielded, and Q1's eight units spread through the common-centroid npn13G2 array of Q8. The OTA has a common-centroid input pair and interdigitated mirrors. Both pass the kit's KLayout DRC deck with zero errors and match their schematics in LVS (Magic and netgen). The pictures are made by `make doc/vref_core_layout.png doc/vref_ota_layout.png`.

![vref_core layout](vref_core_layout.png)

![vref_ota layout](vref_ota_layout.png)

## Known limits

__KNOWN_LIMITS__

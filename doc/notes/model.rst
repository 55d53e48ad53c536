Real-number model
=================

The model in ``model/vref_model.sv`` (module ``vref_model``) steps the core, the OTA and the hold stage in time, 5 ns a step, from the moment the analog rail comes up (``on``). It is driven by the sequencer's phases and boost, so it gives start-up, settled VREF and ripple, and it gives the temperature curve when it is run at each temperature. It compiles in Icarus Verilog 13 (``-g2012``) and in Verilator 5 (``--binary --timing``). The model bench ``model/vref_model_tb.sv`` runs it around the sequencer RTL, with the enable latch and the reset synchroniser as two flops, and traces VREF and READY.

Ports
-----

========  =========  ====================================================
Port      Direction  Function
========  =========  ====================================================
on        input      analog rail up, the enable latch's pon
ph1       input      reset phase
ph2       input      amplify phase
ph3       input      hold switch closed
boost     input      boosted OTA and replica feed
vref      output     real, volts on the hold capacitor
========  =========  ====================================================

Equations
---------

The diodes follow the diode law at the run's temperature T, with the bias unit current I(T) = BIAS_UNIT (T / T_NOM) ^ BIAS_EXPONENT:

    VBE = N VT ln(I_feed / (units IS (T / T_NOM) ^ (XTI / N) exp((T / T_NOM - 1) EG / (N VT))) + 1)

Q1 takes Q1_FEED units on Q1_UNITS npn units, Q8 takes Q8_FEED (1 + Q8_FEED_TC (T - T_NOM)) units on Q8_UNITS, and the replica takes REPLICA_FEED units, plus BOOST_FEED while boost is high. The drift of Q8's share is needed because dVBE / VT rose by 0.05 % per kelvin in the diode run, which no single emission coefficient fits.

In reset the OTA follows the replica, out = VREP A / (1 + A). At the end of reset the model keeps VBE1 and N (VBE1_R and VN_R). The core's switches take C_F's bottom plate from VBE1 to the output, C_A's from ground to VBE1 and C_B's from VBE1 to VBE8, so the charge on N gives

    (C_F + C_FO + C_TOT / A) out = (C_F + C_B) VBE1_R - C_A VBE1 - C_B VBE8 + C_TOT VREP - (C_TOT - C_FO) VN_R - Q_RESET

with C_TOT = C_F + C_A + C_B + C_N + C_FO. With infinite gain and no injection this is VREF = (1 - C_A / C_F) VBE1 + (C_B / C_F) dVBE, which is the form the core as built gives. The form (C_A VBE1 + C_B dVBE) / C_F belongs to the first switch plan (C_A from VBE1 to ground, C_F from ground to the output) and does not apply. To first order the finite gain adds (C_TOT / C_F) (VBE1 - VREF) / A. The OTA's offset is left out, because it cancels.

The output settles to its target with a first-order time constant in each phase (reset, amplify, idle or boosted), and VREF settles to the output with the hold time constant while ph3 is high. When ph3 falls, Q_HOLD / C_HOLD is added to VREF. While the hold is open, I_LEAK / C_HOLD is taken off each second. The comparator's strobe (period CLOCK_PERIOD_NS, duty CLOCK_DUTY, first rise at CLOCK_DELAY_NS) adds Q_KICK_RISE / C_HOLD and Q_KICK_FALL / C_HOLD at its edges. The bias current rises with the time constant BIAS_TAU_NS from ``on``. That constant is not fitted, so the model's start-up is an estimate.

Model bench
-----------

The command bench ``model`` in ``signoff/vref.toml`` (``python3 -m vrefmeas model``) runs, at each corner, the block decks below through the corner's header and netlist, fits the parameters, runs the model in Icarus at the corner's temperature and at every degree from 0 C to 85 C, and runs the whole macro as the startup bench does (31 us). It prints ``model_error_mv``, the absolute difference between the model's settled VREF and the transistors', along with the model's ``vref_mv``, ``ripple_mv``, ``startup_us`` and ``tc_ppm`` and the transistors' ``transistor_vref_mv``, ``transistor_ripple_mv`` and ``transistor_startup_us``. Any ngspice error, missing file or failed fit makes it exit 1. The fitted parameters are written to ``parameters.csv`` and the fine sweep to ``fine_sweep.csv`` in the run folder.

The row ``model_agreement`` (at most 2 mV at every corner) judges ``model_error_mv``, the project's row ``model_tempco`` holds ``tc_ppm`` to 80 ppm/C, and ``model_vref_typical`` holds the model's settled VREF at tt to the window of ``vref_typical`` (614 to 626 mV).

==========================================  =====================  ==========================================================
Parameter                                   tt value               Block run
==========================================  =====================  ==========================================================
C_F, C_A, C_B                               622.8, 253.4, 1867 fF  extracted vref_core, cap_cmim sizes by plate and the wiring
                                                                   beside them, each size valued by an AC sense deck (caps)
C_N, C_FO                                   53.9 fF, 4 aF          the rest of the extracted wiring on N, and N to out
Q1_FEED, Q8_FEED, REPLICA_FEED, BOOST_FEED  6, 2, 1, 3             counted in the extracted vref_core
Q1_UNITS, Q8_UNITS                          8, 64                  counted in the extracted vref_core
IS, N_EMISSION, XTI, EG, Q8_FEED_TC         1.20e-17 A, 1.023,     bias cell, core in reset and OTA, DC sweep 0 to 85 C in
                                            4.17, 0.982 eV,        5 C steps (diodes), fitted within 0.07 mV
                                            -5.3e-4 /K
BIAS_UNIT, BIAS_EXPONENT                    250.1 nA, 1.141        one bias feed unit into 0.6 V in the same sweep
GAIN, GAIN_BOOST                            65.7 dB, 61.2 dB       OTA open loop as ota_open, at 0, 42.5 and 85 C (gains)
TAU_RESET, TAU_AMPLIFY, TAU_HOLD            11.7, 419, 555 ns      bias, core, OTA, hold stage and next-stage load, two
                                                                   cycles from a hold 50 mV low (core)
the same, boosted                           3.7, 382, 302 ns       the same deck with boost high
Q_RESET                                     1.15 fC                the core run's output at the end of the second amplify
                                                                   phase, solved from the charge equation above
Q_HOLD, I_LEAK                              0.64 fC, -1.6 pA       the core run's VREF step as ph3 falls and its drift until
                                                                   the next hold
Q_KICK_RISE, Q_KICK_FALL                    -2.22 fC, 2.18 fC      hold stage open with the next stage strobed (kick)
C_HOLD                                      3.92 pF                two 36 um cap_cmim and the 20 fF wire load, from caps
==========================================  =====================  ==========================================================

Q_RESET is whatever the charge equation leaves unexplained at the end of the amplify phase, so it holds the switches' charge, the clock feedthrough of the extracted wiring and the OTA's nonlinearity. With boost high the same solve gives 0.64 fC. The model uses the idle value, because the settled VREF is taken with boost low. The amplify time constant is set by the diode nodes' recovery after C_A and C_B land on them, not by the OTA. The gain and the leakage move with temperature in the fine sweep (the gain linear in dB between the three measured temperatures, the leakage doubling every 10 C, which no run here checks). Everything else keeps its corner value.

Agreement
---------

At tt the figures come from ``signoff sim signoff/vref.toml model --corner tt --samples 0 -j 1 --out /tmp/h1/runs/tt`` (2 min 41 s in all). The slow and fast figures come from ``make model-sweeps``, which ran the same command at each corner.

==========  ==========  ============  ===========  ==========  ==========
Corner      Model VREF  Transistors   Error        Model tc    Ripple
==========  ==========  ============  ===========  ==========  ==========
tt          619.06 mV   618.64 mV     0.42 mV      23.3 ppm/C  1.00 mV (0.92 mV)
slow        621.52 mV   620.96 mV     0.56 mV      6.2 ppm/C   3.23 mV (0.94 mV)
fast        615.96 mV   616.10 mV     0.14 mV      8.4 ppm/C   1.23 mV (1.21 mV)
==========  ==========  ============  ===========  ==========  ==========

The ripple in parentheses is the transistors'. The model's start-up was 7.5, 20.5 and 4.6 us against the transistors' 8.9, 13.4 and 5.9 us. Ripple and start-up are not judged against the transistors. At the slow corner both are far off, because in the cold the output climbs about 50 mV from the replica level in each amplify phase and the model's single time constant leaves too much of that step when the hold closes. At a clock duty of 30 % at tt the model gave 619.10 mV and the transistors 618.66 mV.

Sweeps
------

``make model-sweeps`` runs the bench at each corner, with a second whole-macro run at a clock duty of 30 % at tt, runs the model's duty-cycle sweep from 30 % to 70 % in 5 % steps there, and writes ``doc/model/`` (a CSV for each curve, with the transistor point beside it, and ``summary.md``, misses included). The duty parameter moves the bench clock and the comparator's strobe together.

Failures met
------------

The first diode fit let the feed shares of Q8 and the replica float beside IS and N. It fitted within 0.05 mV with N of 1.5 and a Q8 share of 5.7, which means nothing. The shares are now the counted ones and only Q8's drift is fitted, which gives N of 1.02 within 0.07 mV.

The gain deck's first version read the follower's offset from the AC solution, so every temperature looked like a follower with no DC point. The offset is now read from an operating point before each AC run, and kept in an ngspice variable, because a vector of one plot is gone in the next.

The first solve for Q_RESET gave -2.9 fC idle and -5.1 fC boosted, because it took N in amplify as the replica less out / A while N at the end of reset carried the OTA's offset (1.4 mV at tt). That offset times C_TOT / C_F looked like 5 mV of injected charge. The solve now adds the offset found at the end of reset to N in amplify as well.

The first model used the amplify time constant in reset too. At 419 ns the output was still 9 % short of the replica when reset ended, and N's sampled level put VREF 3 mV high (621.9 mV against the core run's 618.5 mV). The reset phase has its own time constants now (11.7 ns and 3.7 ns at tt).

Planted fault
-------------

``tests/faults/q1_feed_on_q8.patch`` puts the sixth Q1 feed unit's drain on the Q8 node, in the description and in the layout. The model bench counts the feeds in the extracted core and runs the fine sweep, so both model rows move. The fault entry ``q1_feed_on_q8`` is judged by ``model_vref_typical``, which runs at tt alone, so that the fault costs one bench run in CI rather than three. On a patched copy (``patch -p1``, ``make schematics netlists layout``, then ``signoff sim signoff/vref.toml model --corner tt --samples 0 -j 1``) the model gave 288 ppm/C against the row's 80 ppm/C, and VREF fell to 569.5 mV (568.9 mV on the transistors, so the model still agreed within 0.55 mV). The catch in CI is recorded in the README.

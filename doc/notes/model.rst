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

The replica is taken at its diode law. VBE1 and VBE8 are nodes of their own: each is a feed current I into a diode and a capacitance C, the node's own C_D1 or C_D8 plus the switched capacitors that sit on it in the phase (C_F and C_B on VBE1 in reset, C_A in amplify; C_B on VBE8 in amplify, none in reset):

    C dv/dt = I (1 - exp((v - VBE) / (N VT)))

with VBE the diode law at I. The model steps it exactly: exp(-(v - VBE) / (N VT)) - 1 decays with tau = C N VT / I, so a dip recovers at first at I / C and a small error with the diode's small-signal time constant, which follows temperature and bias. At each phase edge the node shares charge with the capacitors that switch onto it, their far plates on N, which the OTA holds:

    reset to amplify:  VBE8 <- (C_D8 VBE8 + C_B VBE1) / (C_D8 + C_B),  VBE1 <- C_D1 VBE1 / (C_D1 + C_A)
    amplify to reset:  VBE1 <- (C_D1 VBE1 + C_F out + C_B VBE8) / (C_D1 + C_F + C_B)

In reset the OTA follows the replica, out = VREP A / (1 + A). At the end of reset the model keeps VBE1 and N (VBE1_R and VN_R). The core's switches take C_F's bottom plate from VBE1 to the output, C_A's from ground to VBE1 and C_B's from VBE1 to VBE8, so the charge on N gives the amplify target

    (C_F + C_FO + C_TOT / A) out = (C_F + C_B) VBE1_R - C_A VBE1 - C_B VBE8 + C_TOT VREP - (C_TOT - C_FO) VN_R - Q_RESET

with C_TOT = C_F + C_A + C_B + C_N + C_FO, and VBE1 and VBE8 the nodes' present values, so the target moves as they recover. With infinite gain and no injection this is VREF = (1 - C_A / C_F) VBE1 + (C_B / C_F) dVBE, which is the form the core as built gives. The form (C_A VBE1 + C_B dVBE) / C_F belongs to the first switch plan (C_A from VBE1 to ground, C_F from ground to the output) and does not apply. To first order the finite gain adds (C_TOT / C_F) (VBE1 - VREF) / A. The OTA's offset is left out, because it cancels.

The output follows its target with a first-order time constant in each phase: in reset TAU_RESET, in amplify the OTA's own closed-loop lag TAU_AMPLIFY (idle or boosted), and it stops at ground and at VDDA, where the target lies while VBE1 still charges at start-up. VREF settles to the output with the hold time constant while ph3 is high. When ph3 falls, Q_HOLD / C_HOLD is added to VREF. While the hold is open, I_LEAK / C_HOLD is taken off each second. The comparator's strobe (period CLOCK_PERIOD_NS, duty CLOCK_DUTY, first rise at CLOCK_DELAY_NS) adds Q_KICK_RISE / C_HOLD and Q_KICK_FALL / C_HOLD at its edges. The bias current rises with the time constant BIAS_TAU_NS from ``on``. That constant is not fitted, so the model's start-up is an estimate; the diode nodes charge from ground at I / C behind it, as the circuit's do.

Model bench
-----------

The command bench ``model`` in ``signoff/vref.toml`` (``python3 -m vrefmeas model``) runs, at each corner, the block decks below through the corner's header and netlist, fits the parameters, runs the model in Icarus at the corner's temperature and at every degree from 0 C to 85 C, and runs the whole macro as the startup bench does (31 us). It prints ``model_error_mv``, the absolute difference between the model's settled VREF and the transistors', along with the model's ``vref_mv``, ``ripple_mv``, ``startup_us`` and ``tc_ppm`` and the transistors' ``transistor_vref_mv``, ``transistor_ripple_mv`` and ``transistor_startup_us``, and the fits' residuals ``diode_fit_mv`` and ``ota_lag_fit_mv`` (rms of the OTA's lag behind the charge equation's target). Any ngspice error, missing file or failed fit makes it exit 1. The fitted parameters are written to ``parameters.csv`` and the fine sweep to ``fine_sweep.csv`` in the run folder.

To save time, the whole macro runs beside the block runs, and the core at its other temperatures beside the first core run, each as an ngspice of one thread; an error in either still fails the bench. ``python3 -m vrefmeas model --fit-only`` makes the same block runs, fit and model runs without the whole macro, and so prints no ``model_error_mv`` or transistor figures. It is the command of the bench ``modelfit``, which serves the row ``model_vref_typical`` at tt, so that the planted fault that row judges costs no whole-macro run in CI.

The row ``model_agreement`` (at most 2 mV at every corner) judges ``model_error_mv``, the project's row ``model_tempco`` holds ``tc_ppm`` to 80 ppm/C, and ``model_vref_typical`` holds the model's settled VREF at tt, from the bench ``modelfit``, to the window of ``vref_typical`` (614 to 626 mV).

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
GAIN, GAIN_BOOST                            65.9 dB, 61.7 dB       OTA open loop as ota_open, at 0, 42.5 and 85 C (gains)
C_D1, C_D8                                  2.28 pF, 2.06 pF       bias, core, OTA, hold stage and next-stage load, four
                                                                   cycles from a hold 50 mV low (core): VBE1's recovery from
                                                                   1.1 us and VBE8's from 1.4 us into the last amplify phase
                                                                   (45 and 208 ns), fitted with the model's diode-node law,
                                                                   as tau I / (N VT) less C_A or C_B
TAU_RESET, TAU_HOLD                         8.0, 546 ns            the same core run, first cycle: output in reset, VREF
                                                                   while the hold is closed
TAU_AMPLIFY                                 98 ns                  the same core run, last cycle: the output's lag behind the
                                                                   charge equation's target taken from the run's own VBE1,
                                                                   VBE8 and replica, 1.2 to 2 us into amplify (0.18 mV rms)
the three, boosted                          59.7, 293, 42 ns       the same deck with boost high
Q_RESET                                     0.96 fC                the core run's output at the end of the last amplify
                                                                   phase, solved from the charge equation above; the same
                                                                   solve at 0, 42.5 and 85 C (core_temperatures, hold
                                                                   started at the expected VREF) gives 0.65, 1.12, 1.48 fC
Q_HOLD, I_LEAK                              0.63 fC, -1.6 pA       the core run's VREF step as ph3 falls and its drift until
                                                                   the next hold
Q_KICK_RISE, Q_KICK_FALL                    -2.22 fC, 2.18 fC      hold stage open with the next stage strobed (kick)
C_HOLD                                      3.92 pF                two 36 um cap_cmim and the 20 fF wire load, from caps
VDDA                                        1.2 V                  the corner's supply
==========================================  =====================  ==========================================================

Q_RESET is whatever the charge equation leaves unexplained at the end of the amplify phase, so it holds the switches' charge, the clock feedthrough of the extracted wiring and the OTA's nonlinearity. With boost high the same solve gives 0.63 fC. The model uses the idle value, because the settled VREF is taken with boost low. C_D1 and C_D8 came out at 2.0 to 2.5 pF and 1.4 to 2.1 pF over the three corners: the decoupling cap_cmim (about 2.0 pF on VBE1, 0.22 pF on VBE8) and roughly 30 fF for each npn unit and its wiring. The gain, Q_RESET and the leakage move with temperature in the fine sweep (the gain linear in dB and Q_RESET linear between their measured temperatures, the leakage doubling every 10 C, which no run here checks). Everything else keeps its corner value, C_D1 and C_D8 included, while the diode nodes' time constants follow temperature and bias through N VT / I.

Agreement
---------

The figures come from ``signoff sim signoff/vref.toml model --corner tt,slow,fast --samples 0 -j 3`` (about 7 minutes on three cores, before the model bench ran its whole macro beside its block runs, after which the tt corner alone took 2 min 1 s of wall time, against 3 min 36 s in that three-corner run), the transistors' temperature coefficient from ``signoff sim signoff/vref.toml tempco --corner tt,slow,fast --samples 0 -j 2``.

==========  ==========  ===========  =======  ===========  =============  ===========  ===========
Corner      Model VREF  Transistors  Error    Model tc     Transistor tc  Ripple       Start-up
==========  ==========  ===========  =======  ===========  =============  ===========  ===========
tt          619.12 mV   618.62 mV    0.50 mV  9.3 ppm/C    0.87 ppm/C     0.98 (0.93)  8.9 (8.8)
slow        621.67 mV   620.92 mV    0.75 mV  25.0 ppm/C   24.3 ppm/C     0.79 (0.93)  16.1 (13.3)
fast        616.00 mV   616.09 mV    0.10 mV  7.1 ppm/C    3.2 ppm/C      1.24 (1.22)  4.6 (5.8)
==========  ==========  ===========  =======  ===========  =============  ===========  ===========

Ripple is in mV and start-up in us, the transistors' in parentheses. Ripple and start-up are not judged against the transistors. The model's curves keep the transistors' shape: at tt the transistors stay within 0.05 mV from 0 to 85 C and the model falls 0.49 mV, at slow both rise by 1.3 mV, and at fast both fall at the hot end, by 0.16 mV on the transistors and 0.37 mV on the model. Half a millivolt is the model's accuracy, so at tt, where the transistors are flat, the model's tc stays about 8 ppm/C above theirs. The slow corner's error is mostly VBE1 at the end of reset: the OTA's slow settling in reset drags it through C_F and C_B, so the transistors' VBE1 is 0.18 mV short of its diode level when reset ends and the model's is not, which (C_F + C_B) / C_F turns into about 0.7 mV. At a clock duty of 30 % at tt the model gave 619.12 mV and the transistors 618.64 mV (from ``make model-sweeps``), and over duties of 30 to 70 % the model stays within 619.09 to 619.12 mV.

Sweeps
------

``make model-sweeps`` runs the bench at each corner, with a second whole-macro run at a clock duty of 30 % at tt, runs the model's duty-cycle sweep from 30 % to 70 % in 5 % steps there, and writes ``doc/model/`` (a CSV for each curve, with the transistor point beside it, and ``summary.md``, misses included). The duty parameter moves the bench clock and the comparator's strobe together.

Failures met
------------

The first diode fit let the feed shares of Q8 and the replica float beside IS and N. It fitted within 0.05 mV with N of 1.5 and a Q8 share of 5.7, which means nothing. The shares are now the counted ones and only Q8's drift is fitted, which gives N of 1.02 within 0.07 mV.

The gain deck's first version read the follower's offset from the AC solution, so every temperature looked like a follower with no DC point. The offset is now read from an operating point before each AC run, and kept in an ngspice variable, because a vector of one plot is gone in the next.

The first solve for Q_RESET gave -2.9 fC idle and -5.1 fC boosted, because it took N in amplify as the replica less out / A while N at the end of reset carried the OTA's offset (1.4 mV at tt). That offset times C_TOT / C_F looked like 5 mV of injected charge. The solve now adds the offset found at the end of reset to N in amplify as well.

The first model used the amplify time constant in reset too. At 419 ns the output was still 9 % short of the replica when reset ended, and N's sampled level put VREF 3 mV high (621.9 mV against the core run's 618.5 mV). The reset phase has its own time constants now (11.7 ns and 3.7 ns at tt).

The model then moved the output in amplify from the replica level to the charge equation's target with one time constant, 419 ns at tt, fitted to the core run's output from 100 ns into amplify. In the core run the output follows the target within about 100 ns; the slow part is VBE8 recovering (about 200 ns) after C_B lands on it, a few millivolts of the output, down to 0.3 mV when the hold closes. Applied to the whole step from the replica to VREF, the single constant left about 9 % of it when ph3 closed, and since the replica falls about 1.6 mV/K while VREF is flat, that residue grew away from 27 C: the fine sweep fell from 619.8 mV at 0 C to 617.25 mV at 85 C at tt, and the ripple rose to 2.2 mV at 0 C and 3.1 mV at 85 C. The diode nodes now have their own state and the output lags the target with the OTA's own time constant. Before and after, from the model bench at each corner (tt, slow, fast): model tc 48.9, 18.7, 8.5 ppm/C, now 9.3, 25.0, 7.1 ppm/C, against the transistors' 0.87, 24.3, 3.2 ppm/C; model error 0.56, 0.11, 0.14 mV, now 0.50, 0.75, 0.10 mV; ripple 1.04, 1.88, 1.23 mV, now 0.98, 0.79, 1.24 mV, against 0.93, 0.93, 1.22 mV; start-up 5.0, 20.1, 4.5 us, now 8.9, 16.1, 4.6 us, against 8.8, 13.3, 5.8 us. At the slow corner the small error before came partly from that residue cancelling the error of the next paragraph.

Q_RESET was solved on the core run's second cycle, whose hold still started 3.5 mV (tt) to 9 mV (slow) below the output, and the hold dragged the output down when it closed. At the slow corner that put the solved charge 0.9 fC high, and with the new amplify dynamics the model 1.25 mV low. The core run now lasts four cycles and Q_RESET comes from the last. The same solve at other temperatures showed Q_RESET rising from 0.65 fC at 0 C to 1.48 fC at 85 C at tt, 1.3 mV of VREF that the fine sweep missed while it held Q_RESET at its corner value (16.7 ppm/C at tt at that stage); it is now interpolated between those runs.

The first fit of C_D1 took VBE1's reset tail (135 ns at tt), which gave 5.2 pF: in reset the OTA's own slow settling drags VBE1 through C_F and C_B, so that tail is not the node's. With it the diode nodes charged too slowly at start-up, VBE1 was far below its level when the first reset ended, the target lay below ground and the output, unclipped, went to -530 mV, and start-up took 11.9 us against 8.8 us. C_D1 now comes from VBE1's recovery in amplify, fitted with the model's diode-node law (2.0 to 2.5 pF at every corner, in line with the cap_cmim and the npn units on the node), and the output stops at the rails.

Planted fault
-------------

``tests/faults/q1_feed_on_q8.patch`` puts the sixth Q1 feed unit's drain on the Q8 node, in the description and in the layout. The model bench counts the feeds in the extracted core and runs the fine sweep, so both model rows move. The fault entry ``q1_feed_on_q8`` is judged by ``model_vref_typical``, which runs at tt alone, so that the fault costs one bench run in CI rather than three. On a patched copy (``patch -p1``, ``make schematics netlists layout``, then ``signoff sim signoff/vref.toml model --corner tt --samples 0 -j 1``) the model gave 288 ppm/C against the row's 80 ppm/C, and VREF fell to 569.5 mV (568.9 mV on the transistors, so the model still agreed within 0.55 mV). The catch in CI is recorded in the README.

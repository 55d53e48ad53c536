Core, OTA and hold stage
========================

OTA gain without cascodes
-------------------------

The first cut of ``vref_ota`` had plain mirror outputs with L = 2 um. Its open-loop gain at tt was far below 60 dB, because the output devices at 0.75 uA have only a few megohms of output resistance each. The finite-gain error (C_tot / C_F) (VBE1 - VREF) / A then reaches several millivolts at the ends of the temperature range. A PMOS cascode on ``vbc`` and an NMOS cascode with its own narrow-diode bias were added, and the NMOS cascode was widened to 4 um so that its source stays above 0.12 V at ss. The OTA open-loop bench (``benches/ota_open.sp``, biased by the bias cell, 4 pF load) then gave 65.7 dB at tt, 66.1 dB at the slow corner and 64.4 dB at the fast corner, the same on the extracted layout as on the schematic (``signoff run signoff/vref_ota.toml``). Since the mirror devices were shortened to 1 um for the boosted phase margin, it gives 65.9, 66.2 and 64.6 dB (OTA layout notes).

Ripple from the Q8 decoupling capacitor
---------------------------------------

With 1 pF on the Q8 node, a core deck with ideal bias currents and phase pulses showed ripple near the 2 mV limit at tt. C_B lands on Q8 at the start of ph2, and with 1 pF beside it the node recovers with a time constant near 130 ns at 0.5 uA. When ph3 closed 0.5 us later the OTA output was still low, and the hold capacitor shared that error. The Q8 decoupling was cut to 0.2 pF. The remaining dip comes from the Q8 tail and the hold-phase time constant.

Loop-gain operating point
-------------------------

The loopgain deck at first found no operating point in the amplify and hold settings, and ngspice fell back to a transient operating point with the OTA output at the rail. In those phases the summing node N, the held VREF and the middle node of the stacked hold switch have no DC path but off switches. Giga-ohm resistors to the OTA output now hold all three, as described in the bench notes, and the deck converges at every corner.

Output slewing at the start of the amplify phase
------------------------------------------------

With the bottom plates switched as first planned (C_A from VBE1 to ground, C_F from ground to the output), the OTA output fell to about 0.1 V at the start of every amplify phase and was still low when ph3 closed 0.5 us later. The hold capacitor shared that error, and with C_F 15, C_A 9 and C_B 45 units the whole macro showed 2.09 mV of ripple at tt (startup bench), above the 2 mV limit. Moving Q8 to three feed units only halved it.

The fix keeps the same charge equation but takes C_F's bottom plate to VBE1 in the reset phase and swaps C_A's plates in time (ground in reset, VBE1 in amplify). The output is then

    VREF = (1 - C_A / C_F) VBE1 + (C_B / C_F) dVBE

and at each phase change the charge steps of C_A and C_B on the summing node nearly cancel while C_F's bottom plate moves by only a few millivolts. With C_F 15, C_A 6 and C_B 45 units the coefficients of VBE1 and dVBE stayed 0.6 and 3.0. The OTA offset still cancels, because the summing node sits at the same voltage at the end of both phases. The hold capacitor, raised to 3.9 pF while the slewing stood, went back to 2 pF, and the startup bench at tt then gave 1.17 mV of ripple and 9.2 us of start-up.

Capacitor counts
----------------

With C_F 12, C_A 7 and C_B 38 units and the bias cell's rppd current law (unit current near T to the power 1.16), the tempco bench at tt gave 625.7 mV at 0 C rising linearly to 631.6 mV at 85 C (111 ppm/C). Fitting that slope gives about -1.41 mV/K for VBE1 and +0.28 mV/K for dVBE. Zero slope near 620 mV then needs coefficients near 0.6 and 3.0, which C_F 15 resolves exactly.

Ripple at the slow corner, 1.32 V and 85 C
------------------------------------------

The first phase decode closed the hold switch half a clock after the amplify phase began. At ss, 1.32 V and 85 C the startup bench gave 2.28 mV of ripple (limit 2 mV), from a dip of 2.25 mV each time ph3 closed. In the reset phase the OTA output sits at N, one diode voltage (550 mV when hot), so at each amplify phase it has to climb 77 mV to VREF. With a settling time constant near 0.19 us it was still 9.6 mV short when ph3 closed, and the hold capacitor shared the error. The probe run was `signoff sim signoff/vref.toml startup --corner slow --at vdd=1.32 --at temp=85` with v(xdut.out) saved.

The sequencer now starts ph2 a whole clock before ph3 (reset phase in slots 0 and 1, amplify in slots 2 to 7, hold in slots 4 to 6), so the output settles for 1 us before the hold. The reset phase of 1 us is still many time constants of the diode nodes. The same run then gave 0.83 mV of ripple, and ripple at tt fell from 1.19 mV to 0.94 mV. The case stays as the row ``ripple_slow_hot``.

The new decode costs temperature coefficient at the slow corner. With the same counts and OTA, the tempco bench at slow (`signoff sim signoff/vref.toml tempco --corner slow`) gave 18.9 ppm/C with the old decode and 34.2 ppm/C with the new one. VREF moved 0.3 mV down at 0 C and 0.5 mV up at 85 C. The likely causes are the shorter reset phase for the diode nodes in the cold and the longer time that N floats before the hold opens in the heat. The binding limit of 80 ppm/C and the stretch goal of 40 ppm/C are both still met there.

Boost moved the settled VREF
----------------------------

While boost was high, VREF settled 0.3 % to 0.6 % away from its final value, above it when cold and below it when hot, so at ff, 1.08 V and 0 C it entered the 0.5 % band only when boost ended and start-up took 16.5 us. The charge equation has no term in the OTA's bias, and the shift followed the sign of the output step between the phases, which pointed to finite gain. The boost tail tripled the current of the input pair, and the nonlinear mirrors passed all of the extra current to the output branches, so their quiescent current rose about fivefold and the cascoded output lost most of its gain. At ff, 1.08 V and 0 C the OTA's open-loop gain was 66.5 dB with boost low and 40.5 dB with boost high, and its offset rose from 1.0 mV to 6.7 mV (`signoff sim signoff/vref_ota.toml ota_open --schematic --corner fast --at vdd=1.08 --at temp=0` on that description).

Boost now also switches three more vbp units into each fixed share (MXA1 to MXA3, MXB1 to MXB3), so the mirror diodes and the output branches stay near their idle current and only the input pair's transconductance rises. With boost high the same run now gives 60.5 dB and 1.4 mV. At the end of the last boosted hold phase VREF was then within 0.05 % of its final value at tt, at both ends of the fast corner and at the slow corner with 1.32 V and 85 C, and start-up at ff, 1.08 V and 0 C took 8.5 us (startup bench). The case stays as the row ``startup_fast_cold``, and the OTA's own configuration holds the gain with boost high.

Centring VREF at typical
------------------------

With C_F 15, C_A 6 and C_B 45 units VREF was 624.5 mV at tt, 1.5 mV inside the 626 mV limit before any layout. At zero slope, VREF is (1 - C_A / C_F) times a bandgap voltage that the diodes fix, so only the ratio C_A / C_F centres it without spending the temperature coefficient. One unit of C_B moves VREF by 5.5 mV but tilts the curve by 1.5 mV over the range (about 34 ppm/C), and no small integer set gives both 620 mV and zero slope. C_F 16, C_A 6.5 and C_B 48 units, with the half unit of C_A drawn as a 5 um x 2.5 um cap_cmim, gave 620.2 mV to 620.8 mV from 0 C to 85 C (11.9 ppm/C) in the tempco bench at tt, against 19.9 ppm/C for C_F 15, C_A 6 and C_B 44.5 at 621.7 mV. A whole sign-off run of these schematics gave 11.9, 34.2 and 4.6 ppm/C at tt, slow and fast. With the core and the OTA extracted, the CI run of commit e216603 gave VREF of 618.6 mV at tt and 0.95, 23.7 and 3.2 ppm/C.

Those extracted figures owed part of their flatness to the layout. The reset switch's gate lines coupled unequally onto the OTA output and the T-switch middle, and the charge this left on the sampled node varied with temperature (layout notes, section Line regulation on the extraction). With that coupling removed at commit bf886a8, the tempco bench on the extraction gives 14.19, 38.80 and 5.72 ppm/C at tt, slow and fast (``signoff sim signoff/vref.toml tempco --corner tt --samples 0 -j 1``, and likewise at slow and fast), against 12.08 ppm/C on the schematics at tt. The binding limit of 80 ppm/C is met at every corner. The stretch goal of 40 ppm/C is met at slow by only 1.2 ppm/C.

Hold settling at the slow corner
--------------------------------

At ss, 1.08 V and 0 C VREF needed five cycles after boost ended to settle, and the first cycle mean after READY was 1.5 mV below the final value. The probe was a copy of the slow start-up run (``signoff sim signoff/vref.toml startup --corner slow --samples 0 -j 1``, commit 129a494) with its transient lengthened to 50 us and out, N, inp, vbp, vbn, VDDA, the stack middle and the OTA's inner nodes saved. Cycles run from one rising edge of ph1 to the next, READY rises at 19.51 us and boost falls at 15.51 us.

=========  ==================  =======================
Cycle      Cycle mean of VREF  VREF at the end of hold
=========  ==================  =======================
11.51 us   610.14 mV           621.06 mV (boosted)
15.51 us   620.16 mV           619.18 mV
19.51 us   619.63 mV           620.88 mV
23.51 us   620.82 mV           621.24 mV
27.51 us   621.08 mV           621.32 mV
31.51 us   621.13 mV           621.33 mV
35.51 us   621.14 mV           621.33 mV
=========  ==================  =======================

Two causes add up.

Each hold left 0.21 of the error it started with, a time constant of 0.96 us in the 1.5 us window. The stacked hold switch had about 65 kOhm between out and VREF (the voltage across it over the current into the 4.4 pF on VREF), because at mid-rail its NMOS is nearly off and its PMOS has little overdrive there. That alone is 0.29 us. The rest came from the idle OTA, whose loop in the hold phase crossed unity at 0.233 MHz (a copy of the loopgain deck's slow run with the extracted OTA and the hold stage of commit 129a494 put back). The output moved by a few millivolts at most in a hold, far from slewing, and the hold phase margin of 106 deg left no other pole near that crossover. The comparator moves VREF by about 0.4 mV at each clock edge, but the same kicks come every cycle, so they set the ripple and not the convergence.

The first idle cycle also started from a wrong target. When boost falls, the share switches of the OTA and the start-up switch of the core's replica feed open, and the nine vbp units behind them see their drains rise to VDDA. Their channels take more charge, which pulls vbp towards VDDA. VDDA - vbp fell from 538.6 mV to 522.0 mV, vbn fell by 18.7 mV through the eight boost tail units in the same way, and both recovered with a time constant near 0.63 us. At the end of that cycle's reset phase VDDA - vbp was still 4.1 mV short, and inp rose by 1.1 mV during the amplify phase, so that cycle's output was 2.85 mV low (617.43 mV against 620.28 mV just before the hold). This is the drop after the first idle cycle, and the slow hold then carried it over several cycles. The boosted and the idle settled values differ by only 0.27 mV there (VREF at the end of the last boosted hold against the settled value).

Three changes fix both:

- The OTA's idle tail has six units in place of four, and each fixed share two units in place of one, so the excess through each mirror diode and each output branch stays at one unit while the input pair's transconductance rises by half. With boost high the OTA keeps its twelve tail units and four shares a side (two fixed, two switched), so its boosted state is unchanged. It draws two bias units more when idle (3.32 uA at tt against 2.81 uA).
- Three vbp units with source and drain on boost (MK1 to MK3) are inverted like the shares while boost is high. When boost falls, their channels empty and return to vbp about the charge that the shares take. Fewer switched units (four shares and six boost tail units in place of six and eight) leave less to cancel.
- The OTA-side gates of the hold stack are four times wider (MH1N 2 um, MH1P 4 um). The hold-side gates keep their size, because their injection lands on VREF. Widening both to 1 um and 2 um as well settled 0.005 mV closer in the second cycle after READY but raised the ripple at the fast corner from 1.41 mV to 1.69 mV, in 40 us to 50 us copies of the start-up runs.

Copies of the start-up runs on commit 4318cd8 (``signoff sim signoff/vref.toml startup --corner CORNER --samples 0``), each lengthened to 50 us, give these cycle means of VREF after READY. The final value is the mean of the last whole cycle.

===========================  ==========  ==========  ==========
Cycle after READY            tt          slow        fast
===========================  ==========  ==========  ==========
First                        618.855 mV  621.519 mV  616.334 mV
Second                       618.764 mV  621.692 mV  616.243 mV
Third                        618.761 mV  621.712 mV  616.240 mV
Fourth                       618.761 mV  621.714 mV  616.240 mV
Fifth to seventh             618.761 mV  621.714 mV  616.240 mV
Largest distance from final  0.094 mV    0.195 mV    0.094 mV
===========================  ==========  ==========  ==========

From the second cycle after READY on, consecutive cycle means differ by at most 0.020 mV at every corner. At the slow corner each hold now leaves 0.12 of the error it starts with (VREF at the end of the holds 621.631, 621.896, 621.927 and 621.931 mV), and the hold-phase loop crosses unity at 0.330 MHz in place of 0.233 MHz (loopgain deck). The first idle cycle's output is 0.35 mV low at the slow corner and 0.13 mV and 0.16 mV high at tt and at the fast corner, because the compensation follows the shares' charge only roughly across the corners. The hold still does not settle to 0.1 % of its error within one window. That would take a time constant near 0.2 us, more than three times the present transconductance or a much smaller hold load, and the supply current leaves no room for the former.

The other figures on commit 4318cd8, all from the extracted core and OTA, are in this table. Start-up, ripple and VREF come from ``signoff sim signoff/vref.toml startup --corner CORNER --samples 0`` (at tt with ``--at vdd=1.2 --at temp=27``), the crossings from the same run of the slow and the fast corner, the temperature coefficient from ``tempco``, line regulation from ``line``, the phase margins from ``loopgain --corner tt,slow,fast`` and the supply current from ``supply --corner tt`` after ``make flow``.

=================================  ==========  ==========  ==========
Figure                             tt          slow        fast
=================================  ==========  ==========  ==========
VREF (startup bench)               618.76 mV   621.70 mV   616.24 mV
Start-up                           8.70 us     13.07 us    5.84 us
Ripple                             1.02 mV     0.78 mV     1.42 mV
Temperature coefficient            0.88 ppm/C  18.8 ppm/C  2.00 ppm/C
Line regulation                    5.98 mV/V   5.52 mV/V   3.42 mV/V
Phase margin, reset                78.0 deg    82.4 deg    73.7 deg
Phase margin, amplify              74.5 deg    79.1 deg    69.7 deg
Phase margin, hold                 103.9 deg   107.2 deg   99.7 deg
Phase margin, reset, boost high    67.7 deg    73.7 deg    63.3 deg
Phase margin, amplify, boost high  64.7 deg    71.3 deg    59.8 deg
Phase margin, hold, boost high     112.0 deg   115.2 deg   105.8 deg
Enabled supply current             7.89 uA
=================================  ==========  ==========  ==========

At ss, 1.32 V and 85 C the ripple is 1.13 mV, and at ff, 1.08 V and 0 C start-up takes 8.53 us. The supply current rose by 0.51 uA with the two idle tail units and the two fixed share units, which leaves 0.11 uA to the 8 uA limit.

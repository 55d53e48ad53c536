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

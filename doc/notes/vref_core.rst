Core, OTA and hold stage
========================

OTA gain without cascodes
-------------------------

The first cut of ``vref_ota`` had plain mirror outputs with L = 2 um. Its open-loop gain at tt, 1.2 V and 27 C was 40 dB into 4 pF, because the output devices at 0.75 uA gave only about 4.8 MOhm each. The finite-gain error (C_tot / C_F) (VBE1 - VREF) / A then reaches several millivolts at the ends of the temperature range. A PMOS cascode on ``vbc`` and an NMOS cascode with its own narrow-diode bias were added, which gave 59.5 dB at tt, 65.7 dB at ss (1.08 V, 0 C) and 58.2 dB at ff (1.32 V, 85 C) in an open-loop deck with ideal bias currents. The NMOS cascode was then widened to 4 um so that its source stays above 0.12 V at ss.

Ripple from the Q8 decoupling capacitor
---------------------------------------

With 1 pF on the Q8 node, the core with ideal bias currents and ideal phase pulses gave 2.1 mV of peak-to-peak ripple at tt. C_B lands on Q8 at the start of ph2, and with 1 pF beside it the node recovers with a time constant near 130 ns at 0.5 uA. When ph3 closed 0.5 us later the OTA output was still 12 mV low, and the hold capacitor shared that error. Cutting the Q8 decoupling to 0.2 pF brought the ripple to 1.4 mV in the same deck. The remaining dip comes from the Q8 tail and the hold-phase time constant of about 0.45 us.

Loop-gain operating point
-------------------------

The loopgain deck at first found no operating point in the amplify and hold settings, and ngspice fell back to a transient operating point with the OTA output at the rail. In those phases the summing node N and the held VREF have no DC path at all (only capacitors and off switches), so the matrix was singular. Tera-ohm resistors from N to the OTA input and from VREF to the OTA output now give both nodes a DC level without loading the loop above 100 Hz.

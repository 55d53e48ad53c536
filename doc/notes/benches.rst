Benches
=======

Each bench is a plain ngspice deck in ``benches/`` that sign-off runs at every corner of its rows. The decks write waveforms with ``wrdata``, and ``python3 -m vrefmeas BENCH`` turns them into the printed figures. The whole-macro decks include ``macro.spice`` (the macro with its 2 pF and comparator load) and, except for shutdown and powerup, ``drive.spice`` (supply, EN and CLK through 1 kOhm with 5 ns edges).

d_cosim keeps its state between runs
------------------------------------

The first tempco deck ran its five temperatures one after the other in one ngspice session. Only the first gave a reference voltage (625.7 mV at tt), and the other four ended between 1.7 mV and 9.1 mV. The Verilator model behind d_cosim kept the sequencer's state and time from the run before, so the phases never restarted. A ``reset`` before each run restarts it, which a sequencer-only deck confirmed (READY at 18.99 us in the first, second and a third run at 85 C). The line deck needs the same ``reset`` between its two supplies, and the ``alter`` commands come after it.

Temperature in the tempco file names
------------------------------------

``wrdata tempco_$temperature.txt`` wrote a single file named ``tempco_``, because ngspice read ``$temperature.txt`` as one variable name. The deck now writes ``tempco_{$temperature}.txt``, and the post-processing fails when any of the five files is missing.

Comparator clock and simulation time
------------------------------------

With the next stage's comparator strobed 0.25 us after the bench clock, 10 us of the whole macro took 85 s at tt, against 51 s with the comparator clock held and 69 s with its edges on the bench clock's. The comparator is now strobed on the bench clock edges, which keeps its kickback on VREF and spares time steps.

Bias start-up bench with the real headers
-----------------------------------------

Once the stand-in header was replaced by ``vref_pgate``, the biasstart deck stopped at 1.5 us with "timestep too small" at tt, at the moment the header turned on, when it was run with a 5 ns print step. With a 10 ns step, as in the other decks, it ran at all three corners.

Loop-gain operating point held by leakage
-----------------------------------------

With the real bias cell, the loopgain deck found no operating point in the amplify and hold phases at tt. Gmin stepping and source stepping failed, although the reset phase and the bias cell alone converged at once. Three nodes were set by leakage alone. VREF had 1 TOhm to out against picoamps from the open hold switch and the comparator input, the middle node of the stacked hold switch was reached only through the two open switches, and the summing node N had only 10 GOhm back to out. The deck now ties all three to out through 1 GOhm (``rdc``, ``rhold`` and ``rmid``). VREF then stays within 10 mV of out at ff and 85 C, and doubling the three conductances moves no margin by more than 0.05 degree.

Inductor in the loop-gain DC path
---------------------------------

A 1 GH inductor from out to N was tried in place of ``rdc``. Over 81 operating points (tt, ss and ff, 0, 27 and 85 C, 1.08, 1.2 and 1.32 V, three phases) it left 2 with no solution and needed source stepping for 8 more, while the resistor gave all 81 by gmin stepping. Keep the DC paths of the loopgain deck resistive.

Transient operating point taken as the answer
---------------------------------------------

When gmin stepping and source stepping both fail, ngspice 45 runs a 10 us transient and uses its end as the operating point, with no error. Nodes behind 1 GOhm take milliseconds to settle, so that point is wrong. One trial of the loopgain deck at ss ended with VREF at 2 mV and out at 0.67 V. If ``Transient op started`` appears in a run log, do not trust the figures of that run.

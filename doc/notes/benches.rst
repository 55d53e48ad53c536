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

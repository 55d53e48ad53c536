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

Loop gain with boost high
-------------------------

The loopgain deck breaks the loop in each phase twice, once with ``boost`` low and once with it high, and so runs six settings. Before each pair of AC runs it solves the operating point on its own and writes out, N, VREF, the OTA's supply current (``ota_ua``, from a 0 V source in the OTA's supply branch) and the bias unit current (``unit_na``, from one NMOS unit on vbn) to ``op_SETTING.txt``. The AC runs that follow start from the same state after a ``reset``, so they solve the same point. ``python3 -m vrefmeas loopgain`` rejects a run whose point is not the one the circuit is designed for, prints no figure and exits with an error:

=========================  ==============================================================
Quantity                   Bound
=========================  ==============================================================
out and N                  0.3 V to 0.9 V
VREF                       within 50 mV of out
OTA supply current         within a factor of 1.5 of 13 bias units idle, 25 units boosted
=========================  ==============================================================

The OTA draws its tail (six units idle, twelve boosted), three times the excess of each half current over its fixed share in the two mirror outputs (the share is two units idle and four boosted, the excess one unit idle and two boosted), and one unit for its cascode bias. Counting in bias units takes the spread of the unit current over the corners out of the bound, so a boost that does not switch, or one that stays on, fails at every corner. The tail itself cannot be probed, because the OTA is simulated from its extracted layout and its devices are renumbered. A transient operating point (see above) leaves out or VREF far from these bounds and is caught the same way.

``signoff sim signoff/vref.toml loopgain --corner tt,slow,fast --samples 0`` gives, with the core and the OTA from their extracted layouts, the OTA's mirror devices 1 um long and its idle tail of six units (commit 4318cd8):

=============================  ======  ======  ======
Figure                         tt      slow    fast
=============================  ======  ======  ======
pm_reset_deg                   78.0    82.4    73.7
pm_amplify_deg                 74.5    79.1    69.7
pm_hold_deg                    103.9   107.2   99.7
pm_reset_boost_deg             67.7    73.7    63.3
pm_amplify_boost_deg           64.7    71.3    59.8
pm_hold_boost_deg              112.0   115.2   105.8
ugf_amplify_boost_mhz          8.29    7.25    9.96
out_amplify_boost_v            0.667   0.707   0.583
vref_amplify_boost_v           0.667   0.707   0.591
OTA current idle (units)       11.5    11.2    11.8
OTA current boosted (units)    22.1    21.5    22.7
=============================  ======  ======  ======

Boosted amplify margin at the fast corner
-----------------------------------------

With the mirror devices MD1, MO1, MD2 and MO2 2 um long, the same run gave a boosted amplify margin of 53.2 degrees at the fast corner (57.9 at tt, 64.9 at slow), below the row's 55, and 44.8 degrees with ``--schematic``, with the crossover at 16.7 MHz against 8.0 MHz with boost low. Cause: the boost shares hold the mirror diodes near their idle current, so the poles at the mirror nodes (near 7 MHz at that current, from the 2 um gate area) stay where they are with boost low while the gm of the input pair triples, and the crossover moves up to them. Fix: the four mirror devices are 1 um long in the schematic and the layout, which halves their gate capacitance and so roughly doubles the frequency of those poles. On commit 7143658 the boosted amplify margin was then 65.3, 72.4 and 60.3 degrees at tt, slow and fast, and the boosted gain still meets its row in the OTA's own configuration. The run takes 26 s of CPU at tt.

Supply dropout bench
--------------------

The dropout deck powers the whole macro with EN tied to VDD through 1 kOhm. The enable latch is set by the first falling CLK edge and READY rises at 18.5 us. VDD then falls to 0 V in 1 us from 20.5 us, stays there for 5 us and ramps back in 10 us. The sequencer is the gate-level netlist. With d_cosim, rst_n falls below the bridge threshold as the supply collapses, so the sequencer model clears ``ready_raw`` and restarts its count, and a first version of this deck on d_cosim passed by 5.4 us at tt with the old power gating (``signoff sim signoff/vref.toml dropout --corner tt`` on that deck). The kit flops keep their state as charge, as the latches of ``vref_pgate`` do, and then READY follows VDD up when the supply returns.

``python3 -m vrefmeas dropout`` takes the supply as back when it rises through 90 % of its final value. READY has risen at that moment if it is already above half the supply, and otherwise at its first rise after it. The figure ``ready_margin_us`` is that rise less the time VREF settles within 0.5 % of its final value, counted from the same moment. The measurement fails when READY is not high before the dropout, when it is low at the end of the record and when VREF ends outside the band. A rise of READY while the supply is below 90 % is not counted, because the logic cannot hold its outputs low there.

``signoff sim signoff/vref.toml dropout --corner tt,slow,fast --samples 0 -j 3`` gives, on the current design (1 um OTA mirrors, KLU):

=======================  ======  ======  ======
Figure                   tt      slow    fast
=======================  ======  ======  ======
ready_margin_us          9.97    8.52    12.80
ready_us                 24.51   35.51   21.51
settle_us                14.53   26.99   8.70
vref_mv                  618.6   620.5   616.1
=======================  ======  ======  ======

``ready_us`` and ``settle_us`` count from the moment the supply is back. With the previous power gating the same deck gave -7.00 us at tt, with READY already high then. With the default solver a run took 751 s of CPU at tt and 786 s at the slow corner; under KLU the three runs of the table above took 31 CPU minutes together (10 min 35 s on three cores). The bench allows 60 minutes.

Where a shorter record was looked for, to save CI time: with the supply falling from 22 us, it was back at 37 us, and at the slow corner READY rose 35.5 us later, at 72.5 us, so the record could not end much before its 76 us. READY first rises at 18.5 us, so the 22 us before the dropout could lose 1.5 us, 2 % of the run. The deck now drops the supply from 20.5 us and ends at 74.5 us. That moved the slow corner's margin from 8.52 us to 5.92 us (READY 35.0 us and VREF settled 29.1 us after the supply is back, against 35.5 us and 27.0 us; the CI run of commit 2cff30d), while tt and fast moved by less than 0.01 us. At the slow corner VREF enters its band only at a hold phase, so its settling moves in steps of a cycle with the clock's phase when the supply returns, while READY comes a fixed count after the reset releases. The margin therefore depends on that phase, and 5.9 us is the least of the two phases run. The supply ramp and dropout benches are in a configuration of their own, ``signoff/vref_supply.toml``, which CI runs beside ``signoff/vref.toml``, so that the dropout runs start at once rather than after every run of the locked rows. Other ways were tried and dropped: without ``chgtol=1e-16`` the runs at tt and slow stopped with "timestep too small" at an npn of the core, and with ``reltol=5e-4`` the run at tt stopped the same way (``signoff sim signoff/vref.toml dropout --corner tt,slow,fast --samples 0 -j 3`` on a copy of each).

Operating point of the dropout deck
-----------------------------------

The first dropout deck set the enable latch, the synchroniser and the sequencer's flops by ``.ic`` so that the run began ready. The operating point then had VDDA on, and at the slow corner gmin stepping, source stepping and the transient operating point all failed at an npn of the core. Starting from ``uic`` with every state node set did not help either, because the decoupling capacitors start discharged whatever ``.ic`` says. The deck now sets only the enable latch clear, so the operating point has the rails off, and lets the macro start from the first CLK edge. That costs 20.5 us of simulated time.

Sparse solver (KLU)
-------------------

``.option klu`` took a fifth to a third less CPU than the default solver in the dropout, powerup, supply and shutdown decks, with the same figures, and those decks keep it. It failed elsewhere: the operating point of the startup and line decks at ss with 1.32 V did not converge, nor did two of three mismatch samples of the startup deck, the loopgain deck's operating points, or the tempco deck at tt and fast, where the whole CI run of commit 7ab8aaf ended SIGNOFF FAIL for that reason. Adding gmin or shunt resistance did not make them converge reliably. Cause: not found. The extracted npn13G2 instances carry no ``selft=0``, so each has a self-heating node, but no run tested whether that is the cause. Fix: those decks stay on the default solver (commit 1775107), and each deck that sets KLU says so in a comment. KLU also breaks ``.noise`` (see below).

Block decks of the notes
------------------------

``benches/pgate_enable.sp`` runs ``vref_pgate`` alone with EN on from 1.3 us to 14.3 us, then
with EN rising 20 ns after a falling CLK edge, and then with VDD ramped from 0 V in 10 us and EN
high. ``benches/bias_dc.sp`` runs operating points and a temperature sweep of ``vref_bias`` with
its biasstart loads. Both print their figures from the deck, and the notes of each block quote
them with the command. Their rows are ``enable_rails`` (the latching CLK edge to VDDA within 5 %
of VDD, at most 1 us) and ``bias_unit`` (the unit current under its cascode, 150 nA to 400 nA).
The enable deck takes 55 s to 62 s of CPU a run and the DC deck 2 s.

The latching CLK edge is the falling CLK edge that sets the enable latch, the second one of the
first run. ``en_latency_us`` is the time from EN to pon in the second run, where EN just misses a
falling edge and waits for the next one, and ``late_en_to_vdda_us`` is the time from EN to VDDA
within 5 % there. ``timer_us`` is the time from the brown-out detector's release to the end of
the power-on reset on the ramp.

The meas lines of the enable deck write to ``meas.log``, so that only the figures built from
them are printed. In the first runs of the enable deck the time step collapsed at EN, at tt with
no pin capacitance and at ff 0 C and ss 85 C with 50 fF, each time at a different instant. The
1 kOhm source resistance into a few femtofarads of gate made EN and CLK femtosecond nodes.
With 200 fF of pin and route capacitance on each, all eleven runs since (the three corners, six
other supply and temperature pairs and the two crossings) have converged.

Enable row measured in its best case
------------------------------------

In the enable deck EN rises 0.2 us before the falling CLK edge that sets the latch, and the row
``enable_rails`` was first measured from EN, so it held only 0.2 us of waiting for the clock
(0.385 us at tt, 0.546 us at slow, 0.322 us at fast, commit 129a494). EN that just misses a
falling edge waits a whole clock, and it then took 1.165 us at tt and 1.326 us at slow from EN to
VDDA within 5 % (``late_en_to_vdda_us``), more than the row's 1 us. Fix: the row is now measured
from the latching CLK edge, and its description says so. The wait for the clock is printed on its
own as ``en_latency_us``, 0.985 us to 0.993 us at the three corners, which is one clock period
plus the latch's delay less the 20 ns by which EN misses the edge (commit c6c0d4f,
``signoff sim signoff/vref.toml pgate_enable --corner tt,slow,fast --samples 0 -j 2``). The
start-up benches, whose EN rises together with a falling CLK edge at 1.0 us
(``benches/drive.spice``), were not changed.

Output noise estimate
---------------------

``benches/noise.sp`` holds the macro in the hold phase with boost low, as the loopgain deck does in its hold setting, and runs ``.noise`` at VREF from 10 Hz to 1 GHz. The bias cell, the core, the OTA, the hold stage and the next stage are all in the deck, with the core and the OTA from their extracted layouts, and VDDA comes from the bench supply. The summing node keeps the loopgain deck's 1 GOhm tie to out, made noiseless with ``noisy=0``, because its own 4 uV/rtHz would swamp VREF below 100 Hz and the macro has no such resistor. ``python3 -m vrefmeas noise`` integrates the density over the whole 10 Hz to 1 GHz band and adds two sampled terms:

=================  ==================================================================
Term               Estimate
=================  ==================================================================
``ktc_hold_uv``    kT / (C_H + C_L), the hold capacitor and the next stage's 2 pF
``ktc_core_uv``    sqrt(kT (C_A + C_B + C_F)) / C_F, left on the summing node by reset
``total_uv_rms``   the band and both terms added in power
=================  ==================================================================

The unit capacitance comes from a lone 5 um x 5 um cap_cmim in the same deck at the corner's capacitor corner, so the kT/C terms follow it. The figures are an estimate, because ngspice has no periodic noise analysis and sees one static phase. They leave out the noise that the 250 kHz sampling folds down, the OTA noise that the offset sampling removes far below the cycle rate and doubles above it, the reset and amplify phases as configurations of their own, the supply, EN and CLK, and the wiring capacitance of the extracted core in the kT/C terms. The hold switch's own noise is in the band as well as in ``ktc_hold_uv``, so the total errs high by that much. Most of the band is the OTA's input pair and mirror diodes, the input diode QR and its feed MPR1, and in the same deck run on the schematics these gave two thirds of the power at tt. They act like the OTA's offset, which the reset phase samples, so the band errs high too. With the 2 um mirrors, flicker noise was 31 % of the band at tt and 37 % at the slow corner.

``signoff sim signoff/vref.toml noise --corner CORNER --samples 0 -j 1`` gives:

=======================  ======  ======  ======
Figure                   tt      slow    fast
=======================  ======  ======  ======
noise_uv_rms             268.9   250.0   308.7
density_1khz_nv          2094    2115    2180
density_100khz_nv        369.2   353.8   391.3
ktc_hold_uv              32.6    29.7    37.5
ktc_core_uv              172.6   157.2   198.5
total_uv_rms             321.2   296.8   368.9
unit_ff                  38.30   42.05   34.56
=======================  ======  ======  ======

These are the figures of the OTA with 1 um mirror devices (commit 7143658 and after). With the
earlier 2 um mirrors the band was 235.5, 216.9 and 274.1 uV and the total 293.8, 269.5 and
340.5 uV. The shorter mirrors have half the gate area each, and the density at 1 kHz rose by
about a third, which points to their flicker noise; no run split the band by device again. Below 1 kHz the band held 65 uV at tt with the 2 um
mirrors; that split was not run again. A run takes 5 s. The bench has no row.

Kit traps in the noise run
--------------------------

KLU breaks ``.noise``, so the deck must not set ``.option klu``. The kit's rppd is the r3_cmc model through OSDI, and its noise is trusted only after a check in every run: the deck runs ``.noise`` on a lone rppd of the bias cell's size, and the measurement fails unless the power is within 0.8 to 1.25 times 4kTR (0.999999 at all three corners). A fully-on thick-oxide switch can give negative thermal noise in this kit. The deck has no header switch, and the thick-oxide devices of the bias cell (XM22 fully on, XM28, XM29, XM38 and XM39) gave positive shares at all three corners when the run's own ``run.sp`` was rerun by hand with a summary point on the noise line. The measurement fails on any density that is not a positive number. In that listing the total of each OSDI device disagrees with its parts by orders of magnitude, while the parts add up in power to ``onoise_total``, so read the parts, never the device totals.

Settled records
---------------

Every final value of VREF is the mean of the last whole cycles of its record (two for the startup, powerup and dropout benches, one for tempco and line), and ``settling.final_value`` refuses a record whose last two cycle means differ by more than 0.05 mV, with the message "the record ends before it settles". The startup and powerup benches also refuse a final window that starts before READY rises, and the startup bench prints ``after_ready_mv``, the largest distance of a whole cycle's mean after READY from the final value, which the row ``settled_after_ready`` holds to 0.5 mV. With that check in place the tempco bench's 28 us records failed at tt (0.135 mV between the last two cycles at 0 C, on commit 99a9568), because VREF was still converging after boost ended. On the hold-settling design the startup bench's 31 us passes at every corner (at most 0.024 mV between its last two cycles at slow), and the tempco and line records were lengthened from 28 us to 31 us to match. The powerup record runs to 48 us, three whole cycles past READY at the slow corner (35.5 us).

Tempco bench as parallel runs
-----------------------------

The tempco bench is a command (``python3 -m vrefmeas tempco``) that writes the whole-macro deck once for each of the five temperatures, through ``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST`` as the model bench does, starts the five as one-thread ngspice runs at once, and prints ``vref_0_mv`` to ``vref_4_mv`` and ``tc_ppm``. Each run has its own folder (``temp_0`` to ``temp_85``) and is read by the startup bench's measurement. Run one after the other in one ngspice, the five had taken more than 30 minutes at the slow corner on a slower machine of this kind.

Run time in every log
---------------------

Every deck ends by calling ``benches/run_time.sh``, which finds the ngspice above it and prints its CPU and wall time ("run time: 97.3 s of CPU, 120.2 s of wall"), and the model and tempco commands print their own wall time ("bench time"). ``make run-times RUNS=build/signoff`` (``doc/run_times.py``) adds them up by bench and corner, and stops on a deck whose log holds no such line.

Bench clock period
------------------

The startup bench's clock period is the parameter ``tclk`` (``--at tclk=1.2u``), which ``drive.spice`` and ``macro.spice`` both define, and its record is ``ten + 30 * tclk``. The first version defined ``tclk`` in ``macro.spice`` alone, and the biasstart deck, which includes ``drive.spice`` without the macro, stopped at every corner with "Undefined parameter [tclk]" in the CI run of commit c846018. ``drive.spice`` now defines it too.

Solver settings
---------------

The whole-macro decks on the RTL sequencer (startup, line, and the tempco and model benches' macro runs) solve to ``reltol=2e-4`` with gear, and those on the transistor-level sequencer (supply, shutdown, powerup, dropout) to ``reltol=2e-4`` by the trapezoidal rule; each deck's ``.option`` line comes after the configuration's ``method=gear reltol=1e-4``, which the block decks keep. The comparisons that let them stand are in the README (section Simulation time). Under the trapezoidal rule the decks on the RTL sequencer stopped with "timestep too small" at an npn13G2 of the core, at a clock edge, in the tempco run at tt, the line run at tt and one of the 30 mismatch samples (the CI run of commit 38464e1), although the same setting had run every corner and sample of the design of 129a494; they went back to gear. KLU made the operating point of 6 of the 30 mismatch samples and of the tempco run at tt fail, with the power gating's fixed Schmitt node, under gear and under the trapezoidal rule. Without ``chgtol=1e-16`` the dropout run at slow and the supply run at tt stopped with "timestep too small" near 4 us. ``trtol`` (14 and 25) and ``itl4`` (20 and 50) left the number of time points and iterations of a start-up run exactly as it was.

READY's load
------------

Every whole-macro deck loads READY with ``ready_load`` (``benches/next_stage.spice``): 5 fF of wire and the input of a kit buffer (sg13g2_buf_1) on VDD, the next stage a user would connect. Before it, READY had no load, and at its rising edge it kicked 0.2 V below VSS for half a nanosecond at the slow corner.

KLU and the drawn power gating
------------------------------

Once the power gating was drawn, the operating point of the supply deck at tt failed under KLU: gmin stepping, source stepping and the transient fallback all stopped, with the macro off, VDDA discharged and most analog nodes held only by leakage. The dropout deck's first operating point failed the same way, and the first CI run of this design (commit 8dac880) lost the line run at tt to the same failure under the default solver. A copy of each run with its transient cut to 50 ns converged once every node was tied to ground through 1 TOhm (``.option rshunt=1e12``): the line run at tt under the default solver, and the supply run at tt and the dropout runs at tt and slow under KLU. The startup, line, supply, dropout and macro decks and the model bench's macro deck now set it, and the supply deck keeps KLU. The dropout deck does not: in the CI run of commit b327f5e its operating point at fast failed under KLU with the shunts, while a copy of each corner's run under the default solver converged. A shunt draws at most 1.3 pA; the power-down deck, whose operating point is taken at 0 V and whose figure is a few nanoamps, sets none. Without the shunts and under the default solver the supply run at tt had taken 271 s of CPU against 253 s under KLU, both with other simulations on the machine. The macro's own deck on the flat extraction needs KLU: with the default solver a run had taken 19 CPU minutes without finishing, against about 4 under KLU.

Thresholds on a ramping supply
------------------------------

Inside ``.control``, ``{vdd/2}`` reads the saved node VDD rather than the corner's parameter. The pgate_enable deck's ramp run therefore compared pon and rst_n with a threshold that ramped with the supply, and it altered VDD into a ramp while the source kept its DC value, so that ngspice took the operating point at the full supply and the ramp began with a step down to 0 V. On the extracted power gating ``ramp_rst_n_us`` read 0.2 ns to 0.5 ns at every corner. The deck now sets the DC values of VDD and EN to 0 V, ramps EN with VDD as a pin tied to the supply does, and takes the thresholds of that run at half the full supply, measured before the ramp. rst_n then rises at 17.03 us, 22.05 us and 14.02 us at tt, slow and fast, 1.5 us after pon (power-gating notes).

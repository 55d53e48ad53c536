vref_bias PTAT bias cell
========================

The cell is a self-biased beta multiplier with an NMOS density ratio of 8 and an rppd
resistor. It sets the unit current I_u, near 250 nA at typical, and hands it to the rest of the
macro as three gate voltages: vbp for PMOS unit sources, vbn for NMOS unit sinks and vbc for
the PMOS cascodes above the unit sources. The beta multiplier itself (the core) is kept small
and fast. vbp and vbn come from separate output diodes, fed from the core through current
mirrors, so that the 5 pF of gate load on vbp stays outside the core's positive-feedback loop.

The schematic is generated from ``flow/schematics/vref_bias.txt`` by ``flow/sch_place.py``.

Ports
-----

=====  =====  ==========================================================================
Port   Dir    Function
=====  =====  ==========================================================================
VDDA   inout  Gated analog rail, 0 V while the header is off
VSS    inout  Ground
vbp    out    Gate of the PMOS unit source, sg13_lv_pmos w=2u l=10u, source at VDDA
vbn    out    Gate of the NMOS unit sink, sg13_lv_nmos w=1u l=10u, source at VSS
vbc    out    Gate of the PMOS cascode, sg13_lv_pmos w=2u l=2u, above a unit source
=====  =====  ==========================================================================

The cell is sized for about 30 unit gates on vbp, 6 on vbn and 8 cascode gates on vbc.

Normal operation
----------------

The core is M1 to M7 with R1. The NMOS diode M5 and the eight-unit device M6 run at the same
current, so the difference of their gate voltages (about 81 mV at 27 C) lies across R1, which
sets the current. M1 to M4 form a cascoded PMOS mirror, and the diode of the core (vbpi) is
taken at the drain of the low-voltage cascode M2. The PMOS cascodes take their gate from vbc.

The lv NMOS devices of this kit have a poor output conductance (a 1u/10u device carries 17 %
more at 1.2 V than at 0.31 V), and a plain cascode still lets its source move by about
19 mV/V. Because the core's current follows any shift of the gate voltage of M6 divided by
81 mV, M7 and the output cascode M13 are regulated cascodes. M9 and M11 hold the sources
near 0.3 V, each with a 60 nA load copied from vbpi.

The vbp output is M12, three PMOS units as a diode, fed by M14 (three copies of M5) through
M13. The three units give the node three times the gm of a unit, and vbp settles with a time
constant of 0.65 us to 0.71 us into its gate load (small kick at the three corners). The vbn
output is the NMOS unit diode M17, fed by M15 and M16 with one core current. vbc comes from
M18 to M21. M21 is a cascode replica at unit density and the triode device M20 adds the drop
that a unit source needs, so the unit source under a cascode keeps about 0.23 V at typical.
C1 to C3 decouple the outputs. C1 is returned to VDDA so that the loads keep their VSG, and C3
to VSS so that vbc starts low.

Start-up
--------

The zero-current state of the core is left by a pulldown on the core's diode-connected node
vbpi (M28), which is switched off by a mirrored copy of the core current, as design review
DR7 asks. The always-on thick-oxide pull-up M22 (18 nA to 60 nA) and the copy M23 of the core
current compare at stc. C4 holds stc high while VDDA ramps, two inverters sharpen the result
into st, and st drives M28 and M29. M28 and M29 are thick-oxide devices that limit the pull by
their own saturation current (M28 0.2 uA to 0.8 uA), and they leak only a few pA at the fast
corner and 85 C. M29 pulls vbc down so that the cascodes conduct from the first
instant. Once the core carries 9 % to 17 % of its final current, st falls and both legs are
off with a gate voltage of 0 V.

The vbp node would slew for several microseconds on the feed current alone, so a booster
pulls it down while the vbp copy M30 carries less than the core copy (the stack M32 to M35).
M36 takes the shortfall, M37 multiplies it by eight and the thick-oxide mirror M38 and M39
sinks it from vbp. The comparison is between copies of the cell's own currents, so the booster
releases at 80 % to 88 % of the final vbp current at every corner and supply (replica deck,
see below). M40 absorbs the leakage of M37 when hot and sets part of that threshold.

Results
-------

From the schematic, with the loads of ``benches/biasstart.sp`` or of the dc checks (29 plain
units, 6 NMOS units, one measured unit with its cascode, 6 further cascode gates):

==============================================  =========  ==========  ===========
Figure                                          tt 1.20 V  ss 1.08 V   ff 1.32 V
                                                27 C       0 C         85 C
==============================================  =========  ==========  ===========
bias_start_us (biasstart bench)                 2.81       2.44        2.81
startup_leg_pct (biasstart bench)               7e-6       2e-7        0.0023
I_u, unit under cascode, drain at 0.6 V (nA)    247        198         346
unit, drain at VDDA-0.3 V / at 0.4 V (nA)       248 / 250  200 / 202   346 / 350
unit under cascode, line (%/V)                  0.26       0.31        0.28
plain unit, drain at 0.4 V, line (%/V)          1.33       1.46        1.19
unit VSD, cascode drain at VDDA-0.45 V (V)      0.230      0.200       0.288
cascode VSD at that drain (V)                   0.220      0.250       0.162
NMOS unit at drain 0.15 V / 0.6 V / VDDA (nA)   233 / 264  186 / 212   318 / 365
                                                / 288      / 231       / 397
Cell current from VDDA (uA)                     1.81       1.43        2.59
==============================================  =========  ==========  ===========

The line figure of the plain unit is mostly its own channel-length modulation. Use a cascode
(vbc) where the current must not follow the supply, and note that an NMOS unit sink carries
I_u only with its drain near 0.3 V.

Over 20 mismatch samples of each corner (seeds 1 to 20), the unit current has a sigma of
7.0 % (tt), 5.5 % (ss) and 4.5 % (ff), and the start-up legs stay below 0.004 % of the
branch current. Over 10 samples of the start-up bench at each corner, bias_start_us lies
between 1.7 us and 3.5 us. The other supply and temperature pairs (ss 1.32 V 0 C, ff 1.08 V
85 C, ss 1.08 V 85 C, ff 1.32 V 0 C, tt 1.08 V and 1.32 V) give 2.0 us to 3.2 us. With VDD
ramped over 10 us and the header on, the unit current is within 1 % by 10.5 us at the slow
corner.

Temperature law
---------------

R1 is rppd (+170 ppm/K) rather than rhigh (-2300 ppm/K). Its corner spread is 10 % against
25 % for rhigh, which narrows the spread of I_u over the corners and keeps the slow corner
quick to start.
From 0 C to 85 C the unit current follows

    I_u(T) = I_u(300 K) * (T / 300 K)^m

with m = 1.16 at tt (1.15 at ss, 1.17 at ff), within 0.2 % at five temperatures. I(85 C)
over I(0 C) is 1.37, against 1.31 for a pure PTAT current, because M5 runs in moderate
inversion. At 27 C the slope is +3900 ppm/K. The capacitor ratio of the core is set from
this law.

==========  ======  ======  ======  ======  ======
T (C)       0       21.25   42.5    63.75   85
==========  ======  ======  ======  ======  ======
tt (nA)     222.1   241.4   261.5   282.3   303.9
ss (nA)     198.3   215.5   233.3   251.7   270.8
ff (nA)     252.1   274.2   297.2   321.1   346.0
==========  ======  ======  ======  ======  ======

Current budget
--------------

The cell draws 1.81 uA at typical against the 0.6 uA of the plan: core 0.49 uA, vbp output
0.75 uA, vbn output 0.25 uA, cascode regulation 0.14 uA, vbc 0.08 uA, booster comparator
0.06 uA and start-up detector 0.04 uA. The vbp output is what the start-up time costs. With
two units instead of three (0.25 uA less), the scratch start-up deck gave 3.65 us (tt),
2.75 us (ss) and 3.80 us (ff), and 4.15 us at ss, 1.32 V and 0 C.

Testbench
---------

``benches/biasstart.sp`` switches VDDA on through the hv header from EN at 0.5 us and
prints bias_start_us, the time from the middle of the EN edge to the last sample of the unit
current outside 1 % of its mean over the last microsecond, and startup_leg_pct, the current
of M28, M29 and M39 at 10 us as a percent of the current of M5. It runs in about 4 s.

To run it by hand, prepend the kit's ``.lib`` lines, ``.temp`` and ``.param vdd`` to a copy
and point its ``.include`` at your netlist of the cell.

Design failures
---------------

Plain beta multiplier and the supply
  The first core without cascodes moved by 19 %/V between 1.08 V and 1.32 V (tt, 27 C). The
  NMOS output conductance dominates. Cascodes on both sides brought it to 0.8 %/V.

Core driving the gate load directly
  With 29 unit gates on the core's own PMOS diode, the unit current reached 1 % of its final
  value after 14.6 us (one unit in the diode) and 8 us (three units), tt. The positive
  feedback of the core divides its speed by about two. A separate three-unit output diode
  settled with a 0.74 us time constant at 203 nA, so the output was moved out of the loop.

Cascode bias blocking the start
  Pulling only vbp down did not start the cascoded core, because vbc sat at VDDA and the
  cascodes stayed off. The first cut reached 118 nA after 1 us and then overshot to 740 nA
  (tt). vbc is now pulled down by M29 and returned to VSS by C3.

Booster with a threshold above the final current
  A first booster switched by an inverter, with copies whose ratio exceeded one, relaxed
  every 1.5 us between 450 nA and 1.2 uA (tt). The booster is now a linear current mirror
  and its copies are ratioed from the same unit devices.

Kill sensed on the PMOS side
  A start-up leg switched off by a PMOS copy of vbpi released before the NMOS diode had
  charged. The core fell back to 0.35 nA and regrew, and the unit current reached 1 % at
  9.6 us (tt). The kill now senses an NMOS copy of the core current.

Diode-limited pulldown too weak when slow
  Limiting the pulldown with two stacked NMOS diodes kept the core below 1 nA for 2 us at the
  slow corner, and the bias took 10.4 us there. The thick-oxide pulldown with its gate at
  VDDA, limited by its own saturation, gives 2.4 us.

lv switches leaking when hot
  An off lv NMOS pulldown of ten 0.5 um fingers at 0 V gate carried 45 nA at ff and 85 C,
  about 10 % of the branch current. Every start-up switch is now a thick-oxide device.

Copies scaled by length
  An NMOS copy of 0.5u/21u carried 0.32 of the core current instead of 0.24, so at the slow
  corner the booster never released and 13 % of the branch current stayed in the start-up leg.
  The copies are now stacks of the core's own device.

Slow leakage absorber
  An absorber of two 0.3u/40u devices on the core's diode coupled the booster's slowly
  decaying node into the core, which then drifted by 6 % for 3 us (tt). One 0.3u/10u device
  fixes it.

Ringing of the regulated cascodes
  With 0.5u/20u amplifier inputs, a 100 nA kick into the cascode source left the core ringing
  by 1.4 % 1.5 us later (ff, 85 C). With 0.3u/12u inputs the ringing is 0.05 %.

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

The lv NMOS devices of this kit have a poor output conductance (an NMOS unit sink carries
233 nA with its drain at 0.15 V and 288 nA at 1.2 V, tt), and a plain cascode still lets its
source follow the supply. Because the core's current follows any shift of the gate voltage of M6 divided by
81 mV, M7 and the output cascode M13 are regulated cascodes. M9 and M11 hold the sources
near 0.3 V, each with a 60 nA load copied from vbpi.

The vbp output is M12, three PMOS units as a diode, fed by M14 (three copies of M5) through
M13. The three units give the node three times the gm of a unit, which sets how fast vbp
settles into its gate load. The vbn
output is the NMOS unit diode M17, fed by M15 and M16 with one core current. vbc comes from
M18 to M21. M21 is a cascode replica at unit density and the triode device M20 adds the drop
that a unit source needs, so the unit source under a cascode keeps about 0.23 V at typical.
C1 to C3 decouple the outputs. C1 is returned to VDDA so that the loads keep their VSG, and C3
to VSS so that vbc starts low.

Start-up
--------

The zero-current state of the core is left by a pulldown on the core's diode-connected node
vbpi (M28), which is switched off by a mirrored copy of the core current, as design review
DR7 asks. The always-on thick-oxide pull-up M22 and the copy M23 of the core current compare
at stc. C4 holds stc high while VDDA ramps, two inverters sharpen the result
into st, and st drives M28 and M29. M28 and M29 are thick-oxide devices that limit the pull by
their own saturation current, and their leakage at the fast corner and 85 C is small against
the branch current (startup_leg_pct below). M29 pulls vbc down so that the cascodes conduct
from the first instant. Once the copy M23 outgrows M22, st falls and both legs are off with a
gate voltage of 0 V.

The vbp node would slew for several microseconds on the feed current alone, so a booster
pulls it down while the vbp copy M30 carries less than the core copy (the stack M32 to M35).
M36 takes the shortfall, M37 multiplies it by eight and the thick-oxide mirror M38 and M39
sinks it from vbp. The comparison is between copies of the cell's own currents, so the booster
releases below the final vbp current at every corner and supply. M40 absorbs the leakage of M37
when hot and sets part of that threshold.

Results
-------

The figures below come from the schematic with the loads of ``benches/biasstart.sp`` (eight
cascoded units, 22 plain units and six NMOS unit sinks). ``benches/bias_dc.sp`` holds the drains
of one cascoded unit, one plain unit and one NMOS unit with DC sources, and the rows come from
``signoff sim signoff/vref.toml bias_dc --corner CORNER --samples 0`` and
``signoff sim signoff/vref.toml biasstart --corner CORNER --samples 0``.

==============================================  ===========  ===========  ===========
Figure                                          tt 1.20 V    ss 1.08 V    ff 1.32 V
                                                27 C         0 C          85 C
==============================================  ===========  ===========  ===========
bias_start_us (biasstart)                       4.00         3.80         3.92
startup_leg_pct (biasstart)                     7e-6         2e-7         0.0024
I_u, unit under cascode, drain at 0.6 V (nA)    246.7        198.3        346.0
same, drain at VDDA-0.3 V / 0.4 V (nA)          246.5/246.8  198.3/198.3  344.4/346.0
plain unit, drain at 0.4 V (nA)                 250.4        201.6        350.1
unit under cascode, line (%/V)                  0.25         0.31         0.26
plain unit, drain at 0.4 V, line (%/V)          1.32         1.45         1.17
unit VSD, cascode drain at VDDA-0.45 V (V)      0.230        0.200        0.288
cascode VSD at that drain (V)                   0.220        0.250        0.162
NMOS unit, drain at 0.15 V (nA)                 232.9        185.6        318.2
NMOS unit, drain at 0.6 V (nA)                  263.7        212.3        365.5
NMOS unit, drain at VDDA (nA)                   288.5        231.2        396.8
Cell current from VDDA (uA)                     1.81         1.43         2.59
==============================================  ===========  ===========  ===========

The line figures are taken between 1.08 V and 1.32 V. The line figure of the plain unit is
mostly its own channel-length modulation. Use a cascode (vbc) where the current must not follow
the supply, and note that an NMOS unit sink carries I_u only with its drain near 0.3 V. The row
``bias_unit`` holds I_u between 150 nA and 400 nA at every corner.

Over 20 fixed-seed mismatch samples (``--samples 20`` on the bias_dc command), the unit current
has a sigma of 15.9 nA (6.4 %) at tt, 14.5 nA (7.3 %) at ss and 17.4 nA (5.0 %) at ff. Over 10
samples of the start-up bench (``--samples 10`` on the biasstart command), bias_start_us lies
between 2.43 us and 4.25 us at tt, 2.50 us and 4.70 us at ss and 3.45 us and 4.07 us at ff,
and the start-up legs stay below 0.003 % of the branch current. The other supply and
temperature pairs, run with ``--at`` on the biasstart command (ss 1.32 V 0 C, ff 1.08 V 85 C,
ss 1.08 V 85 C, ff 1.32 V 0 C, tt 1.08 V and 1.32 V), give 3.24 us to 4.34 us.

Temperature law
---------------

R1 is rppd (+170 ppm/K) rather than rhigh (-2300 ppm/K). Its corner spread is 10 % against
25 % for rhigh, which narrows the spread of I_u over the corners and keeps the slow corner
quick to start.
From 0 C to 85 C the unit current follows

    I_u(T) = I_u(300 K) * (T / 300 K)^m

with m = 1.158 at tt (1.150 at ss, 1.169 at ff), within 0.23 % at five temperatures (bias_dc
prints m as ``tc_exponent`` and the largest deviation as ``tc_fit_error_pct``). I(85 C) over
I(0 C) is 1.37, against 1.31 for a pure PTAT current, because M5 runs in moderate inversion.
The slope m / T is +3900 ppm/K at 27 C. The capacitor ratio of the core is set from this law.

==========  ======  ======  ======  ======  ======
T (C)       0       21.25   42.5    63.75   85
==========  ======  ======  ======  ======  ======
tt (nA)     222.1   241.4   261.5   282.3   303.9
ss (nA)     198.3   215.5   233.3   251.7   270.8
ff (nA)     252.1   274.1   297.1   321.1   346.0
==========  ======  ======  ======  ======  ======

Current budget
--------------

The cell draws 1.81 uA at typical (``cell_ua`` of bias_dc) against the 0.6 uA of the plan. The
vbp output, three units as a diode, takes the largest share, and it is what the start-up time
costs.

Testbench
---------

``benches/biasstart.sp`` switches VDDA on through the hv header from EN at 1 us and
prints bias_start_us, the time from the middle of the EN edge to the last sample of the unit
current outside 1 % of its mean over the last microsecond, and startup_leg_pct, the current
of M28, M29 and M39 at 10 us as a percent of the current of M5. Because an extracted cell keeps
its net names but not its device names, the deck reads these four currents on replicas of the
devices, set to the cell's node voltages at 10 us. It takes 8 s of CPU at tt.

``benches/bias_dc.sp`` runs operating points of the cell at the corner's supply, with the drain
of the cascoded unit at 0.6 V, VDDA - 0.3 V, 0.4 V and VDDA - 0.45 V, the NMOS unit at 0.15 V,
0.6 V and VDDA, and the supply at 1.08 V and 1.32 V, and then sweeps the temperature from 0 C to
85 C in five steps. It prints the figures of the table above and takes 2 s of CPU at tt.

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

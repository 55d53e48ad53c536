Bias cell layout
================

The PTAT bias cell ``vref_bias`` is drawn by ``layout/vref_bias.py`` from the kit's ``nmos``,
``pmos``, ``nmosHV``, ``pmosHV``, ``rppd``, ``cmim``, ``ptap1`` and ``ntap1`` PCells, one device
at a time, with straight wires that the script draws for this block alone. You build it with
``make build/gds/vref_bias.gds`` and sign it off with ``signoff run signoff/vref_bias.toml -j 2``.
The picture comes from ``make doc/vref_bias_layout.png``. The block measures 80.01 um by
75.77 um (6062 um²).

.. image:: ../vref_bias_layout.png

Floorplan
---------

R1 stands on the left and runs the height of the core rows. The decoupling capacitors C2, C3
and C1 sit in a band along the bottom, and the seven rows of the core are placed above them.
The two start-up rows are at the top, 2 um further away than the rows of the core are from each
other, with C4 at the right end of the top row. The rows are listed from the bottom up.

=====  ====================================================================================
Row    Devices
=====  ====================================================================================
1      M6 M6 M6 M6 M5 M6 M6 M6 M6 between two dummies
2      M32 to M35 and M14 on one diffusion of seven fingers, between two dummies
3      M9 and M11 on one diffusion, M7 and M13
4      M17, M18, M19, M31 and M40, then M38 and the five fingers of M39 on one diffusion
5      M3 and M1 on one diffusion and M15 between two dummies, M8 and M10, the cascodes M2,
       M4 and M16
6      M12 and its copy M30
7      M20 and M21, then M36 and the eight fingers of M37 on one diffusion
8      start-up: M23, M25 and M27, M28 and M29
9      start-up: M22, M24 and M26
=====  ====================================================================================

Every segment of a row is one PCell on its own diffusion, drawn upright as in the OTA. Source
and drain strips run down on Metal1 to Metal2 tracks below the row, and gates are contacted
above the diffusion and lifted to their own tracks, or tied to their strip for a diode. Each row
has its own tap under it and its own rail on Metal2, which runs across the whole block. Metal3
columns join the rows. A column stands at the mean position of its net's vias, at least 0.6 um
from every other column, except that the columns of vbp, vbn, vbc and stc stand on the
top-plate stacks of their capacitors and the column of rs on the end of R1. Two columns at the
left edge join the VSS rails and the VDDA rails. The thick-oxide devices (M22, M28, M29, M38 and
M39) are kept 1.6 um from thin-oxide diffusion, under one ThickGateOx region for each run.

Matching
--------

The 1:8 pair is a common centroid in one row. M5 is a single 1 um by 5 um finger in the middle,
and M6 is drawn as two PCells of four such fingers, one on each side, so both have their
centre at M5. A dummy of the same unit closes each end, and one gate line on Metal1 joins all
nine gates to the drain of M5. The copies of M5 in row 2 (M14 and the stack M32 to M35) use the
same unit in the same orientation, directly above the pair. M23 is also a copy of M5, but it is
placed in the start-up row, because its current only sets the detector threshold (10 to 20 %
of the core current) and its drain stc belongs with the start-up devices.

M1 and M3 share a VDDA strip, M15 stands next to M1, and a dummy closes each end. M36 is the
first finger of the diffusion that holds M37, so the 1:8 mirror of the booster has one gate
line. M12 and its copy M30 are side by side in row 6.

R1
--

R1 is eleven straight ``rppd`` segments of 0.5 um by 58.91 um at a pitch of 1 um, joined at
alternate ends on Metal1, with a dummy segment at each end whose two heads are on VSS. pSD,
SalBlock and EXTBlock are drawn over the whole array. The end rs leaves at the bottom of the
segment next to the rows, and the VSS end at the top of the far segment.

The schematic text holds R1 as the same eleven devices (R1A to R1K, with the nets r1 to r10
between them). It used to hold one resistor of 0.5 um by 58.5 um with ten bends (b=10). The
segment length keeps the resistance: both give 330.61 kOhm at tt and 27 C, and they agree
within 0.07 % at every resistor corner from 0 C to 85 C, because eleven straight segments have
22 contact heads where the bent resistor had two heads and ten corners.

Ports
-----

Every port is labelled on metal in the top cell, with the origin at the lower left corner.
Each signal output runs on Metal4 under the capacitors to a Metal3 stub at the right edge.

========  ==========  ==============  =================================================
Port      Layer       Edge            Place (um)
========  ==========  ==============  =================================================
vbn       Metal3      right           stub x 78.01 to 80.01, y 3.7 to 4.3
vbc       Metal3      right           stub x 78.01 to 80.01, y 7.2 to 7.8
vbp       Metal3      right           stub x 78.01 to 80.01, y 10.7 to 11.3
VSS       Metal2      left and right  strap y 0 to 0.8, rails at y 14.39, 19.74, 24.48,
                                      31.62 and 59.42
VDDA      Metal2      left and right  strap y 1.1 to 1.9, rails at y 38.27, 47.32, 53.17
                                      and 68.47
========  ==========  ==============  =================================================

The straps are 0.8 um wide and the rails 0.6 um, and all of them run from x = 0 to 80.01. No
metal of the block lies above Metal4 except the capacitors' own Metal5 and TopMetal1, their
TopMetal1 straps and the vias down from them.

Results
-------

``signoff run signoff/vref_bias.toml -j 2`` passes: the kit's DRC deck finds no violation, LVS
matches 55 devices and 5 ports, and the extraction adds 429.2 fF of wiring capacitance. The row
``bias_unit`` runs the bench ``benches/bias_dc.sp`` on the extraction. The schematic figures
come from ``signoff sim signoff/vref_bias.toml bias_dc --corner tt,slow,fast --samples 0 -j 2
--schematic``, and the former ones from the same command on a copy with the bent R1.

==================================  ==========  ==========  ==========
Unit current (bias_unit)            tt          slow        fast
==================================  ==========  ==========  ==========
extracted                           246.75 nA   198.38 nA   345.88 nA
schematic, R1 in segments           246.74 nA   198.38 nA   345.87 nA
schematic, bent R1                  246.74 nA   198.31 nA   345.95 nA
==================================  ==========  ==========  ==========

With the core, the OTA and this cell extracted, ``signoff sim signoff/vref.toml startup --corner
tt --samples 0 -j 1`` gave VREF 619.80 mV, a start-up of 8.72 us, 1.02 mV of ripple, READY at
18.50 us and 0.09 mV after READY. The CI run of commit 30195f7, with the bias cell's
schematic, gave 619.8 mV, 8.73 us and 1.02 mV at tt.

``signoff sim signoff/vref.toml biasstart --corner tt --samples 0 -j 1`` gave a start-up of
4.21 us on the extraction against 4.00 us on the schematic (``--schematic``), with the legs at
6.9e-6 % of the branch current in both. The extraction adds capacitance to the slow nodes of
the core, and the row ``bias_start`` allows 5 us.

Off-grid columns
----------------

The first layout placed each Metal3 column at the exact mean of its net's vias, and the DRC
deck reported 568 off-grid shapes on Metal2, Via2 and Metal3. The columns are now rounded to
0.05 um before they are spread apart.

Notches between via pads
------------------------

Via pads on Metal2 were 0.29 um wide on 0.28 um tracks, and two vias 0.4 um apart on one track
left a notch of 0.11 um between their pads (M2.b, five places). The tracks are now 0.29 um
wide, the width of a pad.

Supply straps
-------------

The VSS and VDDA straps at the bottom were first 1 um apart, which left 0.2 um between them
(M2.b). The VDDA strap now stands at y = 1.5 um, 0.3 um clear of VSS.

Bent resistor in LVS
--------------------

With R1 still one resistor with ten bends in the schematic, LVS matched the eleven segments,
but only because signoff widens its length tolerance for every bend. It takes the bent
resistor's centre line as 655.3 um, and the segments add up to 648.0 um, 1.1 % less. R1 is now
the same eleven segments in the schematic, so the lengths agree exactly.

Device probes in the start-up bench
-----------------------------------

``benches/biasstart.sp`` read the currents of M5, M28, M29 and M39 through their names in the
schematic (``@n.xbias.xm28.nsg13_hv_nmos[ids]``). The extracted cell keeps its net names but
names its devices X0, X1 and so on, so with this cell's layout in ``signoff/vref.toml`` the
deck stopped with "no such vector ileg" at tt and the row ``bias_start`` was not measured. The
deck now holds replicas of the four devices on sources of their own, sets them to the cell's
node voltages at the end of the transient and reads startup_leg_pct from an operating point of
the replicas. On the schematic the replicas give 6.9031e-6 %, and the device probes gave
6.9032e-6 % on the schematic with the bent R1.

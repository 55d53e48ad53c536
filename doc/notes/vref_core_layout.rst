Core layout
===========

The layout of ``vref_core`` is drawn by ``layout/vref_core.py`` from the kit's PCells, one device at a time, with straight wires that the script places for this block alone. You build it with ``make build/gds/vref_core.gds``. The block is 205.5 um by 102.1 um (20,966 um²). The unit-capacitor array is on the upper left and the diode array on the upper right. One row of MOSFETs with its routing channel runs along the bottom, and the three decoupling capacitors are placed over the right half of that row.

.. image:: ../vref_core_layout.png

Capacitor array
---------------

The 16 C_F units, 6.5 C_A units and 48 C_B units fill a grid of 11 by 7 cells at a pitch of 7 um, inside a ring of 40 dummy units. The cells are assigned by a rule in the script:

- The half unit of C_A takes the centre. Without a half unit, the first group with an odd count takes it.
- Two further odd groups, if any, take two triples of edge cells whose positions sum to zero.
- All other cells are taken in pairs mirrored about the centre. The dummies take the outermost pairs, and the remaining pairs are dealt from the centre outwards, each to the group with the largest share still to place.

The centroid of every group then lies exactly at the centre of the array, and the script prints the centroids and the map while it runs. Spare cells become dummies on the edge of the grid, next to the ring. Every dummy has both plates on VSS, so LVS drops it.

To change a capacitor, edit ``COUNTS`` or ``HALF_UNIT`` at the top of the script. The script stops with a message when the grid is too small or when the counts leave no exact centroid. In that case change ``CAP_COLUMNS`` or ``CAP_ROWS``, which must both stay odd. Note that the rule has been checked only for counts near the drawn ones: C_B at 44, 45 and 46 units extracted cleanly, but C_B at 38 units, which leaves 16 spare cells, gave a layout in which LVS found inn shorted to VSS (``signoff extract signoff/vref_core.toml vref_core`` on that copy). Check any larger change of the counts with LVS first.

The summing node N (``inn``) is joined on TopMetal2. Each active unit has one TopVia2 in its middle, a TopMetal2 line runs over each row, and a spine over the left column of the ring joins the rows. The top plates are not strapped to each other on TopMetal1, because every strap end adds capacitance from N to the bottom plate under it, and inner units would get more of it than outer ones. Each bottom plate sits in a frame of VSS Metal5 strips in the gaps between units.

The bottom plates drop through Via4 to Metal4 lanes under each row, one lane for each group present in the row (``bf`` lowest, then ``ba`` and ``bb``). The lanes run left to three Metal3 buses outside the ring, and the buses go down to the channel.

N leaves the array through a gap in the bottom row of the ring, on a 2 um TopMetal1 strap with a VSS Metal5 plate under it and VSS TopMetal1 on both sides. It reaches the bottom track of the channel directly above MR2N.

Diode array
-----------

Q1 and Q8 are 72 npn13G2 units in 9 columns by 8 rows, at a pitch of 6.7 um by 7.11 um. Q1 takes the units at columns and rows (1, 1), (7, 6), (7, 1), (1, 6), (3, 3), (5, 4), (5, 3) and (3, 4), which is symmetric about the centre of the array. QR stands to the right of row 4. Each unit has its collector and base joined on Metal1 and taken to a Metal3 line of its own net in its column. The emitters are joined by a Metal2 line along each row and a spine on the left. No dummy units are drawn, because no Q1 unit is on the edge of the array and the edge units all belong to Q8.

Transistor row
--------------

Every MOSFET is turned so that its gate runs along the row. NMOS devices are below the channel and PMOS devices above it, never one above the other, so that the Metal1 risers of two devices never share a column. Each device brings its gate (left), near diffusion (middle) and far diffusion (right side, or straight to its rail) to the Metal2 track of its net. The order from the left is:

- the reset switch MR2 between two VSS shield risers,
- the rest of the T-switch (MR1, a shield riser, MRS),
- the bottom-plate switches and a shield riser,
- the phase drivers, the boost inverter and MPRS,
- the 12 feed units, with the two Q8 units and the four replica units placed in a mirrored order among the six Q1 units.

N has the bottom track, with a VSS track above it. The complementary phase lines (``s1``/``s1b``, ``s2``/``s2b``, ``r``/``rb``) run side by side at the top of the channel. Because MR2 is at the left end, no phase line other than ``r`` and ``rb`` passes it. MR2N and MR2P have N on their far diffusion, so the riser of N keeps away from the gate risers of ``r`` and ``rb``, with the ``tr`` riser between them.

The six devices of the T-switch (MR2, MR1 and MRS, listed in ``GUARDED``) have their gate contact 0.5 um further out than the other devices, and a VSS guard riser runs between the gate riser and the riser of the near diffusion, from the VSS rail to just past the gate. Together with the shield risers after MR1P and after MF2P, the guards keep ``out`` and ``tr`` coupled to ``r`` and ``rb`` by nearly equal amounts (section Line regulation on the extraction). If you add a device whose ``out`` or ``tr`` riser runs across the channel beside a gate riser of ``r`` or ``rb``, put a shield riser between them.

Ports
-----

Every port is labelled on metal in the top cell.

========  ==========  =============================================
Port      Layer       Place
========  ==========  =============================================
VDDA      Metal1      rail above the PMOS devices
VSS       Metal1      rail below the NMOS devices
vbp       Metal2      left end of its channel track
boost     Metal2      left end of its channel track
ph1       Metal2      left end of its channel track
ph2       Metal2      left end of its channel track
inp       Metal2      left end of its channel track
inn       TopMetal1   strap below the gap in the ring
out       Metal2      left end of its channel track
========  ==========  =============================================

Verification
------------

``signoff run signoff/vref_core.toml -j 2`` checks DRC with the kit's KLayout deck, LVS with Magic and netgen, and the row ``core_out`` on the extracted netlist. Its bench ``benches/core_out.sp`` closes the core with ``vref_ota`` (its schematic). The biases come from current sources into diode-connected kit devices (250 nA for ``vbp`` and ``vbn``, 80 nA into the triode-and-cascode replica for ``vbc``). The phases have a 4 us cycle, a 1 us reset and a 3 us amplify phase as the sequencer gives them, with 10 ns between them, fed through 1 kOhm with 5 ns edges. The figure is the OTA output at the end of the third hold phase (11.5 us), where the sequencer's ph3 falls 0.5 us before the amplify phase ends and VREF is taken. The deck has no hold stage. This is the core deck with ideal bias currents.

=====================  ============  ============  ============
Figure                 tt            slow          fast
=====================  ============  ============  ============
core_out, extracted    619.61 mV     625.28 mV     611.12 mV
core_out, schematic    620.20 mV     625.77 mV     611.65 mV
=====================  ============  ============  ============

The extracted figures come from ``signoff run signoff/vref_core.toml -j 1`` at commit bf886a8, and the schematic ones from ``signoff sim signoff/vref_core.toml core --corner tt,slow,fast --samples 0 --schematic`` on the same deck. Until commit bf886a8 the figure was read at the end of the third amplify phase (11.95 us), where VREF is not taken. In this deck the OTA output does not move between the end of the hold and the end of amplify, so both times give the same value within 0.01 mV, on the schematic and on the extraction of commit 129a494 (618.80, 625.21 and 608.82 mV). The extracted figures rose with the guarded reset switches of commit bf886a8, by 0.81 mV at tt and 2.30 mV at the fast corner, because less charge from ``r`` and ``rb`` now reaches ``out`` and ``tr``. Until commit 3a04c58 the deck still drove the first phase plan (a 1.5 us reset and a 2.5 us amplify phase), which gave 619.06, 625.63 and 609.06 mV extracted; the sequencer had moved to a 1 us reset when the amplify phase was started a clock before the hold (core notes, ripple at the slow corner). The row holds between 600 mV and 640 mV. DRC reports no errors, LVS matches 205 devices and 9 ports, and the extraction holds 1252 fF of wiring capacitance (1231 fF before the guards).

The coupling from N in the extracted netlist is listed below. It comes from ``signoff extract signoff/vref_core.toml vref_core`` at commit bf886a8.

=========  ===========
Net        Coupling
=========  ===========
bf         9.99 fF
ba         4.27 fF
bb         29.08 fF
s1, s1b    0
s2, s2b    0
r          0.047 fF
rb         0.046 fF
out        0.003 fF
tr         1.38 fF
VSS        52.4 fF
=========  ===========

Per unit, the bottom-plate coupling is 0.625 fF for C_F, 0.606 fF for C_B and 0.656 fF for C_A, whose half unit has more edge for its area.

Reset-switch coupling onto N
----------------------------

In the first cut, N was on the near diffusion of MR2N, and N's riser ran beside the ``r`` gate riser across the whole channel. The extraction gave 1.03 fF from ``r`` to N and 0.21 fF from ``rb``. With the capacitor counts of that time (15, 6 and 45 units), the core deck gave 624.43 mV at tt, 1.65 mV above the same layout with MR2 turned round (622.78 mV, 0.06 fF from each of ``r`` and ``rb``). This matches the charge that ``r`` puts on C_F when it falls. N now goes on the far diffusion, with a VSS riser on each side of the pair.

Top-plate straps
----------------

With the top plates strapped to their neighbours on TopMetal1, the coupling from N to the bottom plates was 0.80, 0.81 and 0.76 fF per unit for C_F, C_A and C_B, and 0.84, 0.84 and 0.80 fF before the VSS frame was drawn. The spread follows the number of active neighbours of each group's units, since every strap end lies over a bottom-plate margin. Joining N on TopMetal2 with one via per unit brought the spread between C_F and C_B down from 0.036 fF to 0.019 fF per unit.

Line regulation on the extraction
---------------------------------

With the core and the OTA extracted, the line bench gave 5.96, 4.51 and 3.60 mV/V at tt, slow and fast in the CI run of commit e216603, against 0.42 to 0.82 mV/V on the schematics of the same design. At commit 129a494 it gave 5.97 mV/V at tt, against 0.43 mV/V on the schematics (``signoff sim signoff/vref.toml line --corner tt --samples 0 -j 1``, with ``--schematic`` for the second).

The cause was unequal coupling from the reset switch's gate lines onto ``out`` and ``tr``. Each time the reset switch opens, ``r`` falls and ``rb`` rises by VDDA, so a node coupled equally to both gets no net charge, while any difference between the two couplings puts a charge in proportion to VDDA on the node that is being sampled. The extraction of commit 129a494 gave ``out`` 1.04 fF to ``rb`` against 0.49 fF to ``r``, and ``tr`` 1.47 fF to ``rb`` against 0.67 fF to ``r``. On a copy of that run with the 26 extracted capacitors that touch ``out`` or ``tr`` deleted, the figure fell to 0.01 mV/V (copy the run folder with ``run.sp``, ``cells.spice`` and the configuration's ``spice/.spiceinit``, edit ``cells.spice`` and run ``ngspice -b run.sp`` there). Trial layouts, each extracted with ``signoff extract signoff/vref_core.toml vref_core``, found three sources of the difference:

- The far-diffusion riser of MF2P (``out``) ran across the channel 0.8 um from the gate riser of MIRN (``rb``). A VSS shield riser between them brought ``out`` to ``rb`` from 1.04 fF to 0.19 fF.
- The far-diffusion riser of MR1P (``tr``) ran across the channel 0.8 um from the gate riser of MRSN (``rb``). A shield riser there brought ``tr`` to ``rb`` from 1.47 fF to 0.58 fF.
- In every switch, the gate riser runs 0.36 um (NMOS) or 0.51 um (PMOS) from the riser of the near diffusion. The NMOS gate risers cross the whole channel and the PMOS ones are short, so MR2N and MR1N coupled ``tr`` and ``out`` to ``r`` more than MR2P and MR1P coupled them to ``rb``. Swapping the diffusions of MR1 only moved the difference from ``out`` to ``tr``.

The fix is the two shield risers and a VSS guard riser inside each of the six T-switch devices, between the gate riser and the near diffusion (section Transistor row). The block became 4.9 um wider. The coupling at commit bf886a8 is listed below, in femtofarads.

========  ============  =============  ============  =============
Net       r, 129a494    rb, 129a494    r, bf886a8    rb, bf886a8
========  ============  =============  ============  =============
out       0.487         1.037          0.053         0.093
tr        0.666         1.465          0.128         0.110
inn       0.062         0.056          0.047         0.046
========  ============  =============  ============  =============

With the core and the OTA extracted, the line bench then gave the figures below (``signoff sim signoff/vref.toml line --corner CORNER --samples 0 -j 1`` at commit bf886a8). The schematic figure comes from the same command with ``--schematic``. The schematics do not change on this commit.

=====================  ============  ============  ============
Line regulation        tt            slow          fast
=====================  ============  ============  ============
extracted, 129a494     5.97 mV/V
extracted, bf886a8     1.06 mV/V     0.16 mV/V     0.51 mV/V
schematic              0.43 mV/V
=====================  ============  ============  ============

The charge from the unequal coupling had also moved VREF and flattened its temperature curve. At tt the guards raised VREF in the startup bench from 618.62 mV to 619.67 mV, and the temperature coefficient from 0.87 ppm/C to 14.19 ppm/C, near the schematic's 12.08 ppm/C. VREF now rises by 0.73 mV more at 0 C and 1.47 mV more at 85 C.

=======================  ============  ============  ============
Figure at tt             129a494       bf886a8       schematic
=======================  ============  ============  ============
VREF, startup bench      618.62 mV     619.67 mV
VREF at 0 C, tempco      618.59 mV     619.32 mV     620.20 mV
VREF at 85 C, tempco     618.60 mV     620.07 mV     620.84 mV
temperature coefficient  0.87 ppm/C    14.19 ppm/C   12.08 ppm/C
=======================  ============  ============  ============

The figures of commit bf886a8 come from ``signoff sim signoff/vref.toml startup --corner tt --samples 0 -j 1`` and ``signoff sim signoff/vref.toml tempco --corner tt --samples 0 -j 1``, the schematic ones from the tempco command with ``--schematic``. Those of commit 129a494 come from copies of the same run folders with that commit's extracted core in ``cells.spice``. At the slow and fast corners the tempco bench gave 38.80 and 5.72 ppm/C at commit bf886a8 (``--corner slow``, ``--corner fast``).

The extraction at tt is still 0.63 mV/V above the schematic, and it still comes through ``out`` and ``tr``. On copies of the tt run of commit bf886a8, deleting the 26 capacitors that touch ``out`` or ``tr`` gave 0.11 mV/V, and deleting only the four from ``out`` and ``tr`` to ``r`` and ``rb`` gave 0.66 mV/V. Deleting those from ``out`` to the phase lines ``s1``, ``s1b``, ``s2`` and ``s2b``, or from ``out`` and ``tr`` to VDDA, left 1.07 mV/V. The rest of the difference has not been traced.

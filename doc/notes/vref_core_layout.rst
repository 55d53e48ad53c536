Core layout
===========

The layout of ``vref_core`` is drawn by ``layout/vref_core.py`` from the kit's PCells, one device at a time, with straight wires that the script places for this block alone. You build it with ``make build/gds/vref_core.gds``. The block is 200.6 um by 102.1 um (20,466 um²). The unit-capacitor array is on the upper left and the diode array on the upper right. One row of MOSFETs with its routing channel runs along the bottom, and the three decoupling capacitors are placed over the right half of that row.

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
- the rest of the T-switch,
- the bottom-plate switches,
- the phase drivers, the boost inverter and MPRS,
- the 12 feed units, with the two Q8 units and the four replica units placed in a mirrored order among the six Q1 units.

N has the bottom track, with a VSS track above it. The complementary phase lines (``s1``/``s1b``, ``s2``/``s2b``, ``r``/``rb``) run side by side at the top of the channel. Because MR2 is at the left end, no phase line other than ``r`` and ``rb`` passes it. MR2N and MR2P have N on their far diffusion, so the riser of N keeps away from the gate risers of ``r`` and ``rb``, with the ``tr`` riser between them.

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

``signoff run signoff/vref_core.toml -j 2`` checks DRC with the kit's KLayout deck, LVS with Magic and netgen, and the row ``core_out`` on the extracted netlist. Its bench ``benches/core_out.sp`` closes the core with ``vref_ota`` (its schematic). The biases come from current sources into diode-connected kit devices (250 nA for ``vbp`` and ``vbn``, 80 nA into the triode-and-cascode replica for ``vbc``). The phases have a 4 us cycle, a 1 us reset and a 3 us amplify phase as the sequencer gives them, with 10 ns between them, fed through 1 kOhm with 5 ns edges. The figure is the OTA output at the end of the third amplify phase. This is the core deck with ideal bias currents.

=====================  ============  ============  ============
Figure                 tt            slow          fast
=====================  ============  ============  ============
core_out, extracted    618.80 mV     625.21 mV     608.82 mV
core_out, schematic    620.20 mV     625.77 mV     611.65 mV
=====================  ============  ============  ============

The figures come from ``signoff sim signoff/vref_core.toml core --corner tt,slow,fast --samples 0``, with and without ``--schematic``. Until commit 3a04c58 the deck still drove the first phase plan (a 1.5 us reset and a 2.5 us amplify phase), which gave 619.06, 625.63 and 609.06 mV extracted; the sequencer had moved to a 1 us reset when the amplify phase was started a clock before the hold (core notes, ripple at the slow corner). The row holds between 600 mV and 640 mV. DRC reports no errors, LVS matches 205 devices and 9 ports, and the extraction holds 1231 fF of wiring capacitance.

The coupling from N in the extracted netlist is listed below. It comes from ``signoff extract signoff/vref_core.toml vref_core``.

=========  ===========
Net        Coupling
=========  ===========
bf         9.99 fF
ba         4.27 fF
bb         29.08 fF
s1, s1b    0
s2, s2b    0
r          0.062 fF
rb         0.056 fF
out        0.004 fF
tr         1.39 fF
VSS        52.2 fF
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

With the core and the OTA extracted, the line bench gave 5.96, 4.51 and 3.60 mV/V at tt, slow and fast in the CI run of commit e216603, against 0.42 to 0.82 mV/V on the schematics of the same design. The row (at most 10 mV/V) is still met. A supply step reaches VREF through charge that depends on VDDA, for example the phase drivers' edges coupling onto N or onto a bottom plate while it floats, but the extracted coupling from the phase lines to N is below 0.1 fF. The cause has not been found yet.

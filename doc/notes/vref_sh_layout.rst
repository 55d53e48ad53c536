Hold stage layout
=================

The sample-and-hold stage ``vref_sh`` is drawn by ``layout/vref_sh.py`` from the kit's ``nmos``,
``pmos``, ``cmim``, ``ptap1`` and ``ntap1`` PCells, one device at a time, with straight wires that
the script places for this block alone. You build it with ``make build/gds/vref_sh.gds`` and sign it
off with ``signoff run signoff/vref_sh.toml -j 2``. The block is 50.00 um by 37.40 um (1870 um²),
with its lower left corner at the origin. The eight transistors stand in the lower left corner and
the hold capacitor fills the rest. The picture comes from ``make doc/vref_sh_layout.png``.

.. image:: ../vref_sh_layout.png

Floorplan
---------

The VSS rail runs along the bottom edge and the VDDA rail across the block at 12.8 um, both on
Metal1 and Metal2 and both from the left edge to the right edge. The NMOS devices stand on the
VSS rail with their diffusions starting at 3.0 um, and the PMOS devices stand in one NWell under
the VDDA rail, tied by one ``ntap1`` under the rail. From the left the row holds:

- the first inverter MIHN and MIHP (ph3 to hb),
- the second inverter MIHN2 and MIHP2 (hb to h),
- a VSS shield riser,
- the stacked switch, with MH1N under MH1P on the OTA side and MH2N under MH2P on the hold side.

Each inverter output leaves its strips for a Metal1 column 1.2 um right of the device, because
the gate contact between the NMOS and the PMOS leaves no room for Metal1 between the strips.

The switch's NMOS devices are aligned at the bottom of the row and its PMOS devices at the top, so
that the channel between them is free of gates. Its strips cross the channel on Metal1 in four
columns: ``in``, two of ``mid`` joined by a bar, and VREF. ``in`` comes from the left edge on
Metal3 and drops into the channel at 6.0 um. VREF leaves the channel to the right on Metal2 at the
same height.

Shielding of VREF and mid
-------------------------

The switch's gates are contacted on the outer side of each row. h runs on Metal2 under the NMOS
row and hb on Metal2 over the PMOS row, and a VSS line on Metal1 runs between each row of gate
contacts and the diffusions. With the shield riser between the inverters and the switch, every
phase line stays outside a VSS frame round the channel that carries ``in``, ``mid`` and VREF. ph3
never leaves the first inverter. The extraction gives the couplings below, in femtofarads.

=======  ========  ========  ========  ========
Net      h         hb        ph3       in
=======  ========  ========  ========  ========
VREF     0.014     0.018     0         0.043
mid      0.032     0.049     0         0.843
=======  ========  ========  ========  ========

VREF couples 0.81 fF to ``mid``, where the two Metal1 columns of MH2 run side by side across the
channel. This adds to the switch's own drain-source capacitance. The droop is the
same within 0.3 uV with ``in`` stepping up or down after the hold, so the coupling through ``mid``
is not what sets it.

Hold capacitor
--------------

CH is one 36 um by 36 um ``cmim``. Its bottom plate (Metal5) is on VSS through nine via stacks to
the VSS rail, and it lies between the top plate and every wire under it, the VDDA rail included.
The top plate is VREF. A TopMetal1 tab on each side of the plate carries it outside the bottom
plate, where a via stack takes it down to Metal2 on the left (from the switch) and to the Metal3
port stub on the right.

Only the capacitor, the two tabs and their Metal5 pads use metal above Metal4. The tabs span
x = 8.1 to 11.8 um and 45.8 to 49.5 um, at y = 5.1 to 6.9 um. The transistors use Metal1 to
Metal3, so Metal5 is free over x = 0 to 8.1 um, and nothing is drawn on any layer over
x = 0 to 10.2 um above y = 14.3 um.

Ports
-----

Every port is labelled on metal in the top cell. Places are in the block's own micrometres.

=======  =================  ==============  ======================================
Port     Layer              Edge            Shape
=======  =================  ==============  ======================================
VSS      Metal1 and Metal2  left and right  rail, x = 0 to 50.0, y = 0 to 1.2
VDDA     Metal1 and Metal2  left and right  rail, x = 0 to 50.0, y = 12.8 to 14.0
ph3      Metal2             left            stub, x = 0 to 1.36, y = 2.25 to 2.75
in       Metal3             left            stub, x = 0 to 5.65, y = 5.7 to 6.3
VREF     Metal3             right           stub, x = 48.3 to 50.0, y = 5.7 to 6.3
=======  =================  ==============  ======================================

Wire loads
----------

The block's text no longer holds its two estimated wire loads, because LVS refuses the kit's
``cparasitic``. CW2 (3 fF on ``mid``) is replaced by the extraction, which gives ``mid`` 2.1 fF of
wiring in all. CW1 (20 fF on VREF) stood for the route from the block to the macro's VREF pin,
which lies outside this block and belongs to the top level.

Droop testbench
---------------

``benches/sh_droop.sp`` drives two copies of the stage as the sequencer does, ph3 high for the
1.5 us hold of each 4 us cycle with 5 ns edges through 1 kOhm. ``in`` is at 620 mV from 100 ns
before each hold to 100 ns after it, and 0.3 V above it in one copy and 0.3 V below it in the
other for the rest of the cycle. Each VREF carries the next stage of ``benches/next_stage.spice``
with its comparator clock held low. The run starts in a hold and lasts 8 us.

``droop_mv`` is the larger of the two copies' VREF changes from 50 ns after the second hold ends
(5.555 us) to just before the next one begins (7.995 us), and ``droop_down_mv`` and
``droop_up_mv`` are the two copies' own. ``step_mv`` is the hold step, the change of VREF from
5 ns before ph3 falls to 50 ns after, and has no row.

Results
-------

The extracted figures come from ``signoff run signoff/vref_sh.toml -j 1`` and the schematic ones
from ``signoff sim signoff/vref_sh.toml sh_droop --corner tt,slow,fast --samples 0 -j 1
--schematic``. DRC reports no violation, LVS matches 9 devices and 5 ports, and the extraction
holds 29.6 fF of wiring capacitance.

=======================  ============  ============  ============
Figure                   tt            slow          fast
=======================  ============  ============  ============
Droop, extracted         0.0002 mV     0 mV          0.0071 mV
Droop, schematic         0.0002 mV     0 mV          0.0051 mV
Hold step, extracted     0.067 mV      0.048 mV      0.082 mV
Hold step, schematic     0.119 mV      0.060 mV      0.150 mV
=======================  ============  ============  ============

The row ``sh_droop`` allows 0.2 mV, the ripple budget's droop over one cycle at 85 C. VREF rises
in both copies at the fast corner, so the leakage from the PMOS diffusions in the NWell sets the
droop. At tt and slow the droop lies below 1 uV, where the simulated VREF moves in steps of 0.1 uV,
so those figures only bound it.

The hold step is smaller on the extraction because the kit's MOSFET models add an estimate of
layout capacitance when ``pre_layout=1``, their default in the schematic, and the extraction sets
``pre_layout=0``. On a copy of the extracted tt run with every wiring capacitor deleted, the step
was 0.076 mV, and with ``pre_layout=1`` set on the same copy it was 0.119 mV, as on the schematic.

With the core, the OTA and the hold stage extracted, ``signoff sim signoff/vref.toml startup
--corner tt --samples 0 -j 1`` gave the figures below. The figures of the core and the OTA
extracted alone come from the CI run of commit 30195f7.

==========================  ======================  ===========================
Figure at tt                core and OTA extracted  core, OTA and hold extracted
==========================  ======================  ===========================
VREF                        619.8 mV                619.80 mV
Start-up                    8.73 us                 8.72 us
Ripple, peak to peak        1.02 mV                 0.99 mV
Cycle mean after READY      0.087 mV                0.086 mV
==========================  ======================  ===========================

The ripple fell by 0.03 mV. The hold step is 0.05 mV smaller on the extraction in the droop
testbench, which is the likely cause, but this was not traced further. The same command also ran the rows' two
crossings at tt process, which gave 1.05 mV of ripple at 1.32 V and 85 C and 8.95 us of start-up
at 1.08 V and 0 C.

Well taps
---------

The first layout had four 1 um ``ntap1`` cells 2.3 um apart under the VDDA rail. Each draws its own
nBuLay 0.24 um beyond its diffusion, and the gaps of 0.82 to 0.92 um broke NBL.b (1.5 um) and
gave two NBL.a width errors. One 8 um ``ntap1`` now ties the NWell.

Floating start of the droop testbench
-------------------------------------

The first deck started with ph3 low, so VREF and ``mid`` had no DC path, and signoff noted that the
operating point converged only by ngspice's transient fallback. The droop then read 0.0027 mV at
tt and 0.0014 mV at slow, from nodes still settling in the second cycle, against 0.0002 mV and
0 mV once the run started in a hold. The fast corner was 0.0071 mV in both.

Droop figure read as lacking its prefix
---------------------------------------

On the schematic, a droop of 0.0051 mV against a bound of 0.2 mV was refused as a figure that
seemed not to be printed in millivolts. The figure is right, so the bench lists ``droop_mv`` in
``as_printed``.

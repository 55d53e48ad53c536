Macro layout
============

The macro ``vref`` is assembled by ``layout/vref.py`` from the GDS of the five drawn blocks and the sequencer's routed GDS from the stock flow. The script places each block, draws the connections between them as straight wires, and labels the six pins in the top cell. You build it, its abstract and the netlist that LVS compares it with by ``make macro``, and sign it off with ``signoff run signoff/vref_macro.toml``. The macro is 248.0 um by 316.0 um (78,370 um²).

.. image:: ../vref_layout.png

Floorplan
---------

The core is at the top. The blocks below it are placed around three routing channels: one under the core, one under the OTA, and one above the power gating. A fourth, vertical channel runs between the OTA and the hold stage on the left and the sequencer on the right.

================  ==========================================================================
Block             Place and orientation
================  ==========================================================================
vref_core         top, as drawn
vref_ota          under the core's left half, mirrored, so that its inputs and output stand
                  under the core's taps of N, VBE1 and out
vref_bias         under the OTA at the left edge, mirrored top to bottom, so that its outputs
                  face the channel under the OTA
vref_sh           right of the bias cell, mirrored, so that its input and ph3 face the
                  vertical channel and VREF faces the bias cell
vref_seq          under the core's right half, pins placed by ``flow/pnr/io.tcl``
vref_pgate        along the bottom edge, mirrored, with its clock output under the sequencer
                  and its reset and ready ports on the channel above it
================  ==========================================================================

Routing
-------

Every wire between blocks runs vertically on Metal4 and horizontally on Metal5, so two wires of different nets can cross without a via, and no wire of the macro runs over a capacitor. The rules that the routes follow:

- N (``inn``) runs from the foot of the core's TopMetal1 strap straight down, along one Metal5 jog in the channel under the core, and down into the OTA. Its only crossing is with ``out``, because ``out`` stands left of N at the core and right of it at the OTA.
- VBE1 (``inp``) and ``out`` drop straight from the core's tracks into the OTA. ``out`` goes on over the OTA and down the vertical channel to the hold stage.
- ph1, ph2 and boost leave the core left of the sequencer's top pins and step right in order, so that the three never cross. boost also runs down the vertical channel into the OTA from below.
- ph3 crosses the vertical channel straight into the hold stage, below the end of ``out``.
- VREF runs down between the bias cell and the hold stage and leaves at the left edge along the channel above the power gating. It crosses only the two supply trunks.
- vbp, vbn and vbc leave the bias cell into the channel under the OTA. vbp goes on down the vertical channel, under the sequencer and up a lane of the sequencer that its own routing leaves free on Metal4, into the core.
- VSS and VDDA have trunks up the left edge and reach every block at the end of its rails. VDDD and VSS reach the sequencer's rings on TopMetal1 from the channel above the power gating. VSS also runs along the bottom edge to the power gating's VSS strap.

The sequencer's pins are placed at fixed points by the flow (``IO_CONSTRAINTS``): ph1, ph2 and boost on the top edge, ph3 on the left, and ready_raw, rst_n and clk_g on the bottom edge right of the vbp lane.

Pins
----

=======  ==========  ================================
Pin      Layer       Edge
=======  ==========  ================================
VDD      Metal4      bottom, the power gating's strap
VSS      Metal5      bottom, along the whole edge
EN       Metal3      bottom
CLK      Metal3      bottom
READY    Metal3      bottom
VREF     Metal5      left
=======  ==========  ================================

``layout/vref_lef.tcl`` writes the abstract ``build/lef/vref.lef`` with Magic, makes the six labels ports with their direction and use, and writes every other shape as an obstruction.

Verification
------------

``signoff run signoff/vref_macro.toml`` checks DRC with the kit's deck, LVS of the flat layout against ``build/cells/vref.spice`` (the top netlist without its wire loads, the five blocks and the routed sequencer, 593 devices), the LEF, and the row ``macro_vref`` on the flat extraction at tt. Its bench ``benches/macro_start.sp`` runs the macro from EN for 20 us with the sequencer as transistors, the next stage and READY's load as in the other decks, and averages VREF over the last cycle.

============================  ==================
Figure at tt                  Flat extraction
============================  ==================
VREF, 16 us to 20 us          620.22 mV
READY, from EN at 1 us        19.51 us
VREF ripple, 16 us to 20 us   1.23 mV
============================  ==================

These come from the CI run of commit 0bcec6d (289.1 s of CPU). The first CI run of the macro (commit 8dac880), before the decks tied their nodes to ground through 1 TOhm for the operating point (bench notes), gave 620.04 mV and 1.19 mV. READY rises 18.5 us after EN, as in the benches on the RTL sequencer. The deck solves under KLU, because the flat extraction is a large matrix: with the default solver a run had taken 19 CPU minutes without finishing, against about 4 under KLU.

Wire loads
----------

``python3 -m vrefmeas.wires build/extracted/vref.spice --spice 0.5`` takes each net of the top level in the macro's flat extraction (``signoff extract signoff/vref_macro.toml vref``) and subtracts what the blocks' own extractions already hold (``signoff extract`` on each block's configuration), so what remains is the wire between blocks. The sequencer's own routing stays in the loads, because the benches simulate the sequencer without wires. The couplings to the blocks' inner nets are small (under 1.6 fF on every net but VDDD) and are lumped with VSS. ``netlist/vref_top.spice`` holds the loads to VSS and the couplings of 0.5 fF or more, with the commit that they came from. The largest signal loads are vbp 19.2 fF, boost 10.8 fF, ready_raw 7.5 fF, clk_g 7.1 fF, VREF 7.1 fF, ph1 7.0 fF, out 6.8 fF and N 6.1 fF. The couplings of N are 0.90 fF to VBE1, 0.11 fF to vbp and 0.10 fF to out, and VREF couples only to VDDA (1.09 fF).

Design failures
---------------

- N tapped on the wrong track. The first route took N from the lowest long Metal2 track of the core's channel, which is the VSS shield track beside N. LVS found the OTA's inverting input on VSS and the core's N open. N's own track is 3.7 um long and lower, so the route now starts at the foot of its TopMetal1 strap's via stack.
- Notches at the core's taps. A 0.4 um Metal2 pad on a 0.3 um track left notches under 0.21 um. The taps now put the via on the track with no Metal2 pad.
- Via on a via. The OTA already lifts vbp and VSS to Metal3 at their labels, and a second Via2 beside its own made a cut that was not square. Those two ports are now taken on Metal3.
- vbp beside ready_raw. In the first floorplan vbp ran under the sequencer 1.5 um from ready_raw for 59 um, and the extraction gave 2.86 fF between them, enough to kick vbp by some 20 mV when READY rises. vbp now runs 22 um above the ready, reset and clock tracks, and the coupling is below 0.05 fF.

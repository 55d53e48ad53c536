Power gate layout
=================

The power gate ``vref_pgate`` is drawn by ``layout/vref_pgate.py`` from the kit's ``nmosHV``,
``pmosHV``, ``rppd``, ``cmim`` and ``ptap1`` and ``ntap1`` PCells. The script reads the devices and
their sizes from ``flow/schematics/vref_pgate.txt``, places them in the order that it lists, and
draws the gate contacts, the Metal1 risers, the Metal2 tracks, the Metal3 lines and the capacitor
plates itself. You build the GDS with ``make build/gds/vref_pgate.gds`` and sign it off with
``signoff run signoff/vref_pgate.toml -j 2``. The block measures 233.94 um by 64.00 um
(14972 um2).

Floorplan
---------

The logic is one pair of rows along the bottom of the block, 230 um long. From the bottom up:

==================  ===========================================================================
Band                Contents
==================  ===========================================================================
VSS rail            Metal1 and Metal2, 1.6 um, on the bottom edge, with a ptap1 every 3 um
NMOS row            Every NMOS of the logic and the n-well island of MK1
Channel             Ten Metal2 tracks at a pitch of 0.55 um
PMOS row            Every PMOS of the logic, mirrored so that its gates face the channel
VDD rail            Metal1 and Metal2, 1.5 um, with a drawn well tap strip along it
Headers             MH2 and MH1 above the left end of the VDD rail, the resistor RR1 on its side
                    above the right part
Capacitors          CH3, CH1 and CH2 (58 um), CB1 and the stack of CR1 and CR2 (30 um) over the
                    whole block, bottom plates on VSS
==================  ===========================================================================

The groups of the logic stand from left to right as the header driver with the discharge devices
MH3 and MH4, the enable latch, its clear, the clock gate, the synchroniser clear with the
synchroniser's clock gate (MS71 to MS74), the two synchroniser flops with the reset driver, the ready isolation, and the power-on reset with the
brown-out detector. Each device is one PCell on its own diffusion, 0.5 um from its neighbours.
The NMOS devices bring their drains, sources and gates up to their tracks on Metal1, and the PMOS
devices bring theirs down on Metal3, so a riser of either row can stand at any place along the
channel. Source strips on a rail run straight to it. A track is shared by nets whose spans do not
meet. VDD and VSS also have a track each in the reset group, for the gates and drains that the
schematic ties to a rail on the far side of the channel, joined to their rails by a tie.

MK1 has its n-well on por_c, so it stands in the NMOS row in an n-well island of its own with an
ntap1 strapped to its source. The island keeps at least 0.88 um from the neighbouring NMOS
diffusions, where NW.d1 asks for 0.62 um.

The headers face the VDD rail they switch. Their even strips run down to the rail, their odd
strips run up to a Metal2 bus of VDDA or VDDD, and their fingers meet on one poly bar above the
diffusion, which is contacted at its left end where the hdr_g line arrives from the channel. The
VDDD bus ends in a 4 um strap on Metal3 and Metal4 to the top edge, straight above MH2. The VDDA
bus runs on Metal2 to a strap at x = 70 um. CH3 joins the VDDD strap and CH1 the VDDA strap
through a TopMetal1 tab above its top edge, a TopVia1 onto a Metal5 island clear of its bottom
plate, and a Via4. CH2 joins CH1 on a TopMetal1 strap, and CR1 joins CR2 in the same way. The timer
capacitor stands at the right end, 156 um from the headers, and its tab meets the por_c line,
which also takes in the upper end of RR1. CB1 stands in the 10.5 um gap between CH2 and CR1,
above the vdd_ok line.

Every diffusion of the rows and the headers lies under a ThickGateOx region of its row, and the
taps stay outside them. Metal5 and TopMetal1 are used only for the capacitor plates, their tabs
and their bottom-plate vias, so the macro's wires find Metal5 free only right of the capacitors.

Ports
-----

Every port is labelled, with a pin shape, in the top cell. The coordinates are those of the
label, in um from the lower left corner.

=========  ======  ======  =============  ==========================================
Port       Layer   Edge    Label          Shape
=========  ======  ======  =============  ==========================================
VDD        Metal4  bottom  (2.50, 0.30)   strap 4 um wide on Metal3 and Metal4, x 0.5 to 4.5
VSS        Metal4  bottom  (9.50, 0.30)   strap 4 um wide on Metal3 and Metal4, x 7.5 to 11.5,
                                          on the VSS rail, which runs the whole bottom edge
EN         Metal3  bottom  (53.74, 0.30)  stub 0.5 um wide
CLK        Metal3  bottom  (58.07, 0.30)  stub 0.5 um wide
READY      Metal3  bottom  (134.07, 0.30) stub 0.5 um wide
VDDD       Metal4  top     (12.26, 63.50) strap 4 um wide on Metal3 and Metal4
clk_g      Metal3  top     (63.33, 63.70) stub 0.5 um wide
VDDA       Metal4  top     (70.00, 63.50) strap 4 um wide on Metal3 and Metal4
rst_n      Metal3  top     (124.48, 63.70) stub 0.5 um wide
ready_raw  Metal3  top     (128.81, 63.70) stub 0.5 um wide
pon        Metal2  none    (9.88, 7.60)   label on its channel track
=========  ======  ======  =============  ==========================================

The signal stubs run from their tracks to the edge. The bottom ones cross the VSS rail on
Metal3, and the top ones pass under the capacitors. Stubs on one edge stand at least 3.8 um apart.

Wire loads
----------

The block's text held five ``cparasitic`` loads (Cw1 to Cw5), which the LVS check refuses, so
they were removed and the extraction now gives the block's own wiring. Cw1 (hdr_g, 30 fF) and Cw4
(clk_n, 5 fF) stood for routes inside the block. Cw2 (clk_g, 20 fF, the clock to the sequencer),
Cw3 (pon, 10 fF) and Cw5 (rst_n, 10 fF) stood for routes out of it, and those belong in the top
level, where ``netlist/vref_top.spice`` already has clk_g and rst_n.

Results
-------

``signoff run signoff/vref_pgate.toml -j 2`` ends with SIGNOFF PASS. The kit's DRC deck finds no
violation, LVS matches, and the extraction holds 945.6 fF of wiring capacitance. The bench is
``benches/pgate_enable.sp``, as in the block notes (section Results). The schematic figures come
from ``signoff sim signoff/vref_pgate.toml pgate_enable --corner tt,slow,fast --samples 0 -j 2
--schematic``, without the wire loads.

==============================================  ==========  ==========  ==========
Figure                                          tt          slow        fast
==============================================  ==========  ==========  ==========
CLK edge to VDDA within 5 %, extracted (row)    0.144 us    0.266 us    0.097 us
CLK edge to VDDA within 5 %, schematic          0.164 us    0.299 us    0.111 us
pon rises, extracted                            1.5220 us   1.5411 us   1.5156 us
pon rises, schematic                            1.5092 us   1.5140 us   1.5074 us
EN after a CLK edge to pon, extracted           0.999 us    1.018 us    0.993 us
EN after a CLK edge to pon, schematic           0.987 us    0.991 us    0.985 us
rst_n rises, extracted                          3.0157 us   3.0281 us   3.0114 us
rst_n rises, schematic                          3.0079 us   3.0118 us   3.0063 us
clk_g rise delay, extracted                     3.49 ns     5.75 ns     2.49 ns
clk_g rise delay, schematic                     2.22 ns     3.38 ns     1.53 ns
EN falls to pon falls, extracted                10.14 ns    19.71 ns    6.80 ns
EN falls to pon falls, schematic                3.33 ns     5.49 ns     2.25 ns
EN falls to rst_n falls, extracted              18.84 ns    37.64 ns    12.46 ns
EN falls to rst_n falls, schematic              5.71 ns     9.93 ns     3.94 ns
EN falls to READY falls, extracted              13.24 ns    26.39 ns    8.72 ns
EN falls to READY falls, schematic              4.22 ns     7.21 ns     2.84 ns
VDDA drop during the burst, extracted           5.29 mV     6.61 mV     5.00 mV
VDDA drop during the burst, schematic           5.29 mV     6.61 mV     5.00 mV
Peak supply current at enable, extracted        0.467 mA    0.278 mA    0.610 mA
Peak supply current at enable, schematic        0.368 mA    0.220 mA    0.478 mA
==============================================  ==========  ==========  ==========

The enable row keeps more than 0.7 us of margin. The turn-off delays are three to four times
those of the schematic, because every node of the latch clear and its drivers now carries 10 fF
to 50 fF of wiring (pon 52 fF, on_qb 25 fF, clrn_e 19 fF) where the schematic had only gates.
No row bounds them, and rst_n still falls within 38 ns of EN at the slow corner.

The deck's supply-ramp run read its thresholds from the ramping node VDD and started from an
operating point at the full supply, so on the extraction rst_n seemed to cross VDD/2 at 0.5 ns
(``ramp_rst_n_us``) at every corner. The deck now ramps EN with VDD from 0 V and takes the
thresholds at half the full supply (bench notes, section Thresholds on a ramping supply), and the
ramp figures on the extraction are in the block notes (section Power-on reset).

The table above comes from the block before its synchroniser's clock was gated (block notes,
section Supply current of the clocked synchroniser). With the gate, the extraction holds 966.7 fF
of wiring, clk_g 9.7 fF of it against 39.9 fF, and the row enable_rails gives 0.145 us, 0.268 us
and 0.097 us at tt, slow and fast (``signoff sim signoff/vref_pgate.toml pgate_enable --corner
tt,slow,fast --samples 0`` at commit d9aeb80).

In the whole macro, with the core, the OTA and this block extracted,
``signoff sim signoff/vref.toml startup --corner tt --samples 0 -j 1`` gives VREF 619.80 mV, a
start-up of 8.728 us, a ripple of 1.013 mV, READY at 18.506 us and 0.087 mV of settling after
READY. The schematic of this block gave 619.8 mV, 8.73 us and 1.02 mV in the last CI run. The
other corners of the macro were not run.

Brown-out detector on the first layout
--------------------------------------

In the first layout the detector and the timer stood at the right end in the order of the text,
with CB1 beyond the timer capacitor. The tracks of vdd_ok and por_c ran side by side for 70 um, and
bod ran from MB3 to MR8B over 80 um. The extraction gave 13.4 fF from vdd_ok to por_c and 33 fF on
bod (15 fF to VSS), and in a copy of the slow run with the VDD ramp alone, bod never rose to VDD,
the reset never asserted, and pon rose at 7 us while VDD was still ramping. The same copy with
the capacitors on bod deleted reset correctly, as did the one with every extracted capacitor
deleted. Fix: the detector's devices now stand together (MR9B, MB7, MB3, MB6, MK3 and MB2 below
MR8B, MB5, MB4 and MB1), bod and vdd_ok span 8 um and 16 um, CB1 stands above them between CH2
and the timer capacitor, and no two of vdd_ok, bod, bod_k, bod_s and por_c take neighbouring
tracks where their spans meet, nor vdd_ok beside the VDD track. bod now has 13.8 fF and vdd_ok
11.2 fF, and the slow ramp copy asserts the reset at VDD near 0.8 V and releases the detector at
9.4 us.

Time step at EN
---------------

On the extracted block the slow run stopped at 14.34 us with "timestep too small" at node EN,
while the headers turned off after EN fell, and on the schematic without wire loads the tt run
stopped the same way at 37 us in the supply ramp. Deleting one of the two coupling capacitors from
EN to clr_e or clk_n in a copy of the slow run also let it through, so the failure was the
solver's rather than the circuit's. Fix: the deck sets ``.option chgtol=1e-16``, as the dropout
and supply decks do, and every run of both the extraction and the schematic has converged since.

Wells and taps
--------------

The first layout had one DRC error (NBL.b): the deck derives nBuLay inside every n-well wider than
about 3 um, and the nBuLay square of a kit ntap1 at the left end of the VDD rail came 0.96 um from
it. The VDD rail's tap is now a drawn strip of Activ and contacts with no nBuLay of its own. The
other first errors were small pads of stacked vias under the minimum Metal2 to Metal4 area, the
Metal2 pads of vias on the 0.28 um tracks sticking out by 5 nm (tracks are now 0.3 um), and the
TopMetal1 gap between CR1 and CR2 (1.62 um, under 1.64 um), which a strap over their whole width
now fills.

The first LVS run found VDD shorted to VSS: a bottom-plate via stack of CH3 landed in the VDD
strap on the left edge. The stacks keep clear of the strap and of the bottom stubs.

Magic extracts the body of RR1 as a floating net of its own with 239 fF to VSS and 3.9 fF to VDD
(``net_114_36_19_58`` in ``build/extracted/vref_pgate.spice``), which signoff ties to ground
through 1e15 Ohm. It carries no current and moves no figure that was looked at.

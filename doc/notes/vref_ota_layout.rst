OTA layout
==========

The class-AB OTA ``vref_ota`` is drawn by ``layout/vref_ota.py`` from the kit's ``nmos``,
``pmos``, ``ptap1`` and ``ntap1`` PCells. Every segment of a row is one PCell on its own
diffusion, and the script adds the gate contacts, the straight Metal1 strips, the Metal2
tracks and the Metal3 lines that join the rows. You build the GDS with
``make build/gds/vref_ota.gds`` and sign it off with ``signoff run signoff/vref_ota.toml``.
The picture for the datasheet comes from
``klayout -zz -r layout/png.py -rd gds=build/gds/vref_ota.gds -rd png=doc/vref_ota_layout.png``.

Floorplan
---------

The rows are listed from the bottom up.

==========================  ==================================================================
Row                         Devices
==========================  ==================================================================
Tail, three rows            MT1 to MT6 and MB1 to MB6 as pairs of 1 um by 10 um units that
                            share a drain, one MT pair and one MB pair in each row. The MT
                            pair sits at the right of the bottom row and at the left of the
                            middle and top rows.
Input and sink              M1 M2 M2 M1 on one diffusion, MS1, MD3 beside MO3, and MC3.
PMOS mirror                 MC1, then each side of the nonlinear mirror as MO MO MD MO, the
                            other side its mirror image, and at the right end the boost
                            compensation units MK1 to MK3 on one diffusion.
Long PMOS                   MNB and MIBN, then MIBP, the share switches MSA and MSB, MPB, and
                            the eight 2 um by 10 um share units on two diffusions of four
                            fingers (MX1 MXA MXA MX2 and MX4 MXB MXB MX3).
==========================  ==================================================================

Each side holds two fixed shares and two boost shares. The fixed shares stand at the ends of
both diffusions (MX1 and MX3 at the outer ends, MX2 and MX4 where the diffusions meet), so both
sides have their fixed shares centred in the middle of the row. The boost shares of each side
sit together inside one diffusion, because they carry current only while boost is high. The units
of a diffusion alternate drain and VDDA strips, so a shared drain strip always serves two units
of one net. The long PMOS row is 126 um long and sets the width of the block.

Every matched group ends in a dummy finger of its own width and length whose gate, source and
drain are on the rail, so LVS drops it. The tail rows carry their dummies on the shared
diffusion. MPB, which has the size of a share unit, stands as the left neighbour of the shares
in place of a dummy.

The middle tail row is mirrored, so it shares the vbn track with the row below and the
substrate tap with the row above. Each of the other rows has a ``ptap1`` or ``ntap1`` strip under
it, and each PMOS group sits in one NWell with one pSD over all of its fingers.

Source and drain strips run down on Metal1 to the Metal2 tracks of their nets, and gates are
contacted above the diffusion and lifted to their own tracks. Diodes and dummies are tied to
their strips on Metal1. Metal3 lines in the gap between the sink mirror and the PMOS mirror
join boost, tail, tb, vnc, a, b, vbn, vbp and VDDA across the rows, and one line along the left edge
joins the VSS rails. The inverter output boost_b has a strip track (MIBN and MIBP) and a gate
track (MSA and MSB) in the long PMOS row, and a short Metal3 riser between MIBP and MSA joins
the two.

Ports
-----

Every port is a label on Metal2 (10/25) in the top cell.

=======  ====================================
Port     Label on
=======  ====================================
VDDA     rail of the long PMOS row
VSS      rail of the bottom tail row
vbn      vbn track of the bottom tail row
vbp      gate track of the long PMOS row
vbc      gate track of MC1
boost    gate track of MS1
inp      gate track of M1
inn      gate track of M2
out      out track of the input row
=======  ====================================

Results
-------

The figures at the three corners come from ``signoff run signoff/vref_ota.toml -j 2`` (extracted)
and ``signoff sim signoff/vref_ota.toml ota_open --corner tt,slow,fast --samples 0 -j 1
--schematic``, on the OTA with a tail of six units, fixed shares of two units a side and the boost
compensation units MK1 to MK3 (commit 4318cd8). The core notes give the reason, in the section on
hold settling at the slow corner.

=====================================  ==========  ==========  ==========
Figure                                 tt          slow        fast
=====================================  ==========  ==========  ==========
Open-loop gain, extracted              68.58 dB    69.03 dB    67.28 dB
Open-loop gain, schematic              68.58 dB    69.03 dB    67.28 dB
Gain with boost high, extracted        61.68 dB    62.05 dB    61.08 dB
Gain with boost high, schematic        61.68 dB    62.05 dB    61.08 dB
Input common mode                      0.629 V     0.672 V     0.541 V
OTA supply current                     3.32 uA     2.60 uA     4.67 uA
OTA supply current, boost high         6.29 uA     4.91 uA     8.86 uA
=====================================  ==========  ==========  ==========

The crossings of the supply and temperature range come from
``signoff sim signoff/vref_ota.toml ota_open -j 1 --corner fast --at vdd=1.08 --at temp=0`` and
``--corner slow --at vdd=1.32 --at temp=85``, extracted, on the same commit. The schematic was
not run at the crossings.

=====================================  ==================  ==================
Figure                                 ff, 1.08 V, 0 C     ss, 1.32 V, 85 C
=====================================  ==================  ==================
Open-loop gain                         68.94 dB            66.60 dB
Gain with boost high                   60.91 dB            61.41 dB
OTA supply current                     3.52 uA             3.48 uA
OTA supply current, boost high         6.68 uA             6.57 uA
=====================================  ==================  ==================

The block measures 126.32 um by 33.55 um (4238 um2). The kit's DRC deck finds no violation,
LVS matches 40 devices and 9 ports, and the extraction adds 217.6 fF of wiring capacitance.

Open-loop testbench
-------------------

``benches/ota_open.sp`` biases the OTA from the bias cell's schematic and holds it as a
follower at DC, with the AC loop broken by a source in series with the inverting input. The
input common mode comes from a PMOS unit source into an npn13G2 diode, as the core's replica
branch sets it. The load is one cap_cmim of 51.6 um by 51.6 um (4 pF). The gain is read
at 10 mHz, far below the output pole, first with boost low and then with boost at the supply
(gain_db and gain_boost_db).

The deck prints the operating point it used (inp_v, out_v, tail_v, idd_ua and offset_mv, and
with boost high boost_v and the same names ending in _boost). If the follower is more than
20 mV away from its input, no valid DC point was found, and the gain is read outside the sweep
so that its measure fails. Both operating points are guarded in this way. A copy of the deck
with 0.2 V in series with the inverting input printed "no DC point" for both points and gave
neither gain figure at tt.


Metal2 area of one-via tracks
-----------------------------

The first layout had three Metal2 violations (M2.d, 0.144 um2), on the gate tracks of MS1, MC1
and the inn pair. A track with one via was 0.4 um long and 0.11 um2 in area. Every track is
now at least 0.6 um long.

Read frequency lost between analyses
------------------------------------

The first open-loop deck kept the read frequency in a vector set after ``op``. ngspice looks
vectors up in the current plot, so after ``ac`` the measure found no ``read_hz`` and every
corner failed with "no such variable". The frequency is now a control variable (``set``),
which does not belong to a plot.

Supply level lost before the boosted point
------------------------------------------

The first deck with boost high took the supply for ``alter vboost`` from ``v(VDDA)`` after the
first ``ac``. That vector was neither saved nor in the AC plot, so the alter failed ("Cannot
alter parameters"), the second point ran with boost low, and gain_boost_db repeated gain_db
(65.71 dB at tt). Sign-off voided the run on the error. The deck now reads the supply from the
source itself (``@vvdda[dc]``), which does not depend on the current plot.

vref_pgate power gating
=======================

The block is the always-on part of the macro. It runs from VDD and switches the analog rail
VDDA and the logic rail VDDD through two thick-oxide PMOS headers. An enable latch holds the
macro on, a clock gate passes CLK to the sequencer only while EN is high, a two-flop
synchroniser releases the sequencer's reset, and an isolation gate makes READY from the
sequencer's ready_raw. A power-on reset, a timer with a brown-out detector beside it, clears
the latch and the synchroniser while VDD comes up and again after the supply drops out. Every always-on device is an sg13_hv device, because their leakage at the fast corner and
85 C is more than two orders of magnitude below that of lv devices of the same width.

The schematic is generated from ``flow/schematics/vref_pgate.txt`` by ``flow/sch_place.py``.

Ports
-----

=========  =====  ========================================================================
Port       Dir    Function
=========  =====  ========================================================================
VDD        inout  Always-on supply, 1.08 V to 1.32 V
VSS        inout  Ground
EN         in     Macro enable, high is on
CLK        in     1 MHz bench clock, may keep running while EN is low
VDDA       out    Switched analog rail, 10 pF of cap_cmim inside the block
VDDD       out    Switched logic rail for the sequencer, 5 pF of cap_cmim inside the block
pon        out    Enable latch output, high while the headers are on
clk_g      out    CLK AND EN, the sequencer clock, low while EN is low
rst_n      out    Sequencer reset, released on the second clk_g rising edge after pon
ready_raw  in     Ready flag from the sequencer on VDDD, floats when VDDD is off
READY      out    ready_raw AND pon, on VDD
=========  =====  ========================================================================

Normal operation
----------------

While EN is low, the enable latch is held clear and pon is low. The header gate (hdr_g) sits
at VDD, so both headers are off and two weak NMOS devices (MH3, MH4) hold VDDA and VDDD at
VSS. The clock input gate is a NAND of CLK and EN with EN in its NMOS stack, so its output
clk_n stays at VDD and nothing behind it toggles while CLK keeps running.

When EN rises, clk_n follows CLK inverted. The enable latch is a six-NAND edge-triggered flop
with its D input tied high and an active-low clear (clrn_e = EN AND NOT por). It sets on the
rising edge of clk_n, which is the first falling CLK edge after EN rises. pon is driven from
the latch's inverted output by its own inverter, so it rises within a few nanoseconds of that
edge. hdr_g is driven by a separate inverter whose pull-down is weak (w=0.3u, l=5u), so the
rails reach 1 % of VDD 120 ns to 350 ns after pon and the inrush into the decoupling stays
below 0.5 mA.

The synchroniser has two flops of the same kind, clocked by clk_g and cleared while pon is low
or the power-on reset is active. rst_n therefore rises on the second rising clk_g edge after
pon, 1.5 us after pon with a 50 % duty clock.

When EN falls, the latch clear acts at once and pon, rst_n and READY fall within 13 ns. The
strong pull-up of the header driver turns the headers off, and VDDA and VDDD discharge through
their loads and the weak NMOS devices.

READY is a NAND of ready_raw and pon followed by an inverter, both on VDD. The pon NMOS is next
to VSS and its PMOS is in parallel with that of ready_raw. With pon low there is no path to VSS
whatever level a floating ready_raw takes, so the gate draws no crowbar current.

Power-on reset
--------------

The timer node por_c is charged from VDD by a long hv PMOS (w=0.3u, l=10u, gate at VSS) into
1.35 pF of cap_cmim. The PMOS conducts only once VDD exceeds its threshold, so por_c lags a
10 us ramp by several hundred millivolts. A Schmitt trigger turns por_c into por, which is high
from VDD near 0.5 V until por_c has charged. por_n is the NOR of por and the brown-out flag
bod, and it gates both clears. Once por_c has reached VDD, no device in the reset carries more
than leakage.

The brown-out detector is a latch on vdd_ok, the supply-good node, and bod, its inverse. While
bod is high, vdd_ok is pulled up by MB1 (gate at VSS) and pulled down by MB2 (gate at VDD). The
hv NMOS has the lower threshold, so MB2 wins at a low supply and MB1 above the release level,
which their length ratio sets. Once vdd_ok rises, bod falls, MB3 opens the path through MB2 and
MB4 holds vdd_ok high, so the detector draws no static current. While bod is high it also
empties por_c through MB7, and the timer starts again from zero when the detector releases. A
returning supply therefore gets a full reset at its final level.

A latch alone would keep its state across a short dropout, as the enable latch does. When VDD
collapses, por_c stays charged for several microseconds. MK1, with its gate at VDD and its
n-well on por_c, then conducts and raises bod_k, which empties vdd_ok through MK3, so the
detector returns active and holds the reset while the supply comes back. While VDD is up, the
gate of MK1 is at its source and it carries leakage only. Until the hv logic works again on the
returning supply, the enable latch and READY may follow it up, below the range in which READY
is defined.

The reset is designed for a supply that ramps from 0 V in about 10 us, and the dropout bench
(see the bench notes) checks a return after 5 us at 0 V.

Key sizes
---------

========================  =========================================  ==========================
Device                    Size                                       Reason
========================  =========================================  ==========================
VDDA header MH1           sg13_hv_pmos w=100u l=0.45u ng=20          253 Ohm at ss/1.08 V/0 C
VDDD header MH2           sg13_hv_pmos w=40u l=0.45u ng=8            logic rail, few uA
Rail discharge MH3, MH4   sg13_hv_nmos w=0.3u l=2u                   weak, sinks header leakage
Header pull-down MD2      sg13_hv_nmos w=0.3u l=5u                   soft start
Reset timer MR1           sg13_hv_pmos w=0.3u l=10u                  release after the ramp
Reset timer CR1           cap_cmim 30x30 um                          1.35 pF
Detector pull-up MB1      sg13_hv_pmos w=0.3u l=10u                  release level with MB2
Detector pull-down MB2    sg13_hv_nmos w=0.3u l=40u                  release level with MB1
Detector output MB5       sg13_hv_pmos w=2u l=0.45u                  bod follows a ramp
Detector hold CB1         cap_cmim 2x2 um                            vdd_ok low on a ramp
Timer discharge MB7       sg13_hv_nmos w=2u l=0.45u                  restarts the timer
Detector clear MK1        sg13_hv_pmos w=0.3u l=0.45u                n-well on por_c
VDDA decoupling CH1, CH2  two cap_cmim 58x58 um                      10 pF
VDDD decoupling CH3       one cap_cmim 58x58 um                      5 pF
Logic gates               sg13_hv nmos w=0.5u, pmos w=0.7u, l=0.45u  leakage
========================  =========================================  ==========================

Results
-------

These figures come from block testbenches run by hand outside signoff, which are not yet in the
project's benches. Each feeds EN and CLK through 1 kOhm with 5 ns edges and uses the project's
corners (tt/1.20 V/27 C, ss/1.08 V/0 C with wcs passives, ff/1.32 V/85 C with bcs passives).

The enable bench raises EN at 1.3 us, while CLK is high, and lowers it at 14.3 us. VDDA carries
an rppd load of 8 uA at 1.08 V, a second rppd switched in by an NMOS from 4 us to 7 us (about
30 uA in all at ss), and a kit inverter that switches 0.2 pF at every clk_g edge. VDDD carries
two sg13g2_dfrbpq_1 flops and an inverter clocked by clk_g and reset by rst_n, which make
ready_raw, and an rhigh load of 2 uA.

==============================================  =========  =========  =========
Enable bench                                    tt         ss         ff
==============================================  =========  =========  =========
pon rises (CLK falls at 1.5025 us)              1.5103 us  1.5165 us  1.5080 us
VDDA within 1 % of VDD                          1.696 us   1.862 us   1.631 us
VDDD within 1 % of VDD                          1.706 us   1.878 us   1.639 us
rst_n rises (second clk_g edge at 3.0 us)       3.0089 us  3.0139 us  3.0069 us
VDDA drop at the 8 uA load                      1.6 mV     2.0 mV     1.5 mV
VDDA drop during the burst, averaged            5.6 mV     7.1 mV     5.3 mV
VDDA load current during the burst              34.0 uA    27.9 uA    41.1 uA
VDDA drop at 30 uA, from the header resistance  4.9 mV     7.6 mV     3.9 mV
VDDA peak drop at the switching load, 8 uA      19 mV      18 mV      21 mV
VDDA peak drop at the switching load, burst     23 mV      23 mV      25 mV
VDDD drop, averaged                             0.7 mV     0.7 mV     0.9 mV
VDDD peak drop at the clock edges               7.2 mV     5.8 mV     10.3 mV
Peak VDD current at turn-on                     0.35 mA    0.21 mA    0.46 mA
pon falls after EN (50 % points)                3.9 ns     6.5 ns     2.6 ns
rst_n falls after EN                            6.9 ns     12.2 ns    4.7 ns
READY falls after EN                            5.7 ns     10.1 ns    3.9 ns
VDDA below 0.1 V after EN falls                 1.77 us    2.39 us    1.41 us
VDDD below 0.1 V after EN falls                 1.61 us    2.64 us    1.13 us
==============================================  =========  =========  =========

clk_g follows CLK by 3.3 ns (rise) and 3.9 ns (fall) at tt, 5.7 ns and 6.3 ns at ss, and
2.2 ns and 2.9 ns at ff, and its high time is 500.6 ns at every corner.

The power-down bench holds EN low with CLK running and averages the current from VDD over ten
whole clock periods from 5 us. VDDA and VDDD each carry 10 pF of cap_cmim, VDDA an rppd of
135 kOhm and VDDD the stdcell load of the enable bench, so that the rails stay near VSS and the
headers see the whole supply.

=================================  ==============  ==============
Power-down current from VDD        ff/1.32 V/85 C  tt/1.20 V/27 C
=================================  ==============  ==============
Headers and rail discharge         1.34 nA         6 pA
Power-on reset                     0.03 nA         below 1 pA
Enable latch and its clear         0.11 nA         1 pA
Clock input gate and clk_g driver  0.16 nA         51 pA
Header and pon drivers             0.02 nA         below 1 pA
Synchroniser                       0.17 nA         1 pA
READY isolation                    0.03 nA         below 1 pA
Total                              1.85 nA         59 pA
=================================  ==============  ==============

The ramp bench ramps VDD from 0 V to its final value in 10 us with EN already high (1.2 V
through 1 kOhm) and CLK running. pon, rst_n and READY stay below 0.12 V until the reset ends
in every case.

==================  =========  =========  ===========  ==========
Ramp bench          por falls  pon rises  rst_n rises  pon before
==================  =========  =========  ===========  ==========
tt, to 1.20 V       15.67 us   16.51 us   18.01 us     0.10 V
ss, to 1.20 V       19.11 us   19.51 us   21.01 us     0.12 V
ff, to 1.20 V       13.54 us   14.51 us   16.01 us     0.06 V
ff 0 C, to 1.20 V   13.25 us   13.51 us   15.01 us     0.10 V
ff 85 C, to 1.32 V  12.25 us   12.51 us   14.01 us     0.06 V
ss 85 C, to 1.08 V  22.95 us   23.51 us   25.01 us     0.09 V
ss 0 C, to 1.08 V   25.46 us   25.52 us   27.01 us     0.12 V
==================  =========  =========  ===========  ==========

The supply-step bench (EN high, VDD stepped between 1.08 V and 1.32 V in 100 ns and 10 ns) kept
por below 1.5 mV and pon and rst_n at VDD at ss and ff.

The READY bench drives ready_raw through 10 kOhm. READY was at VDD only with pon and ready_raw
both high, and within 0.1 uV of VSS in the other three cases at every corner. With pon low and
ready_raw swept from VSS to VDD, the isolation gate drew at most 29 pA at ff/1.32 V/85 C and
0.12 pA at tt.

A 20 us transient of the block alone, with resistive rail loads and EN on from 1.3 us to
14.3 us, took 9.1 s of CPU at tt (14.3 s in a rerun on a busier machine), 11.6 s at ss and
8.7 s at ff. The enable bench with its three
kit cells took 48 s to 68 s, most of it in the kit flops.

Design failures
---------------

Long-channel lv devices leak more
  The first plan allowed long-channel lv devices in the always-on logic. An operating point at
  ff/1.32 V/85 C gave 12 nA for an sg13_lv_nmos of w=1u and l=1u with its gate at VSS, against
  1.9 nA at l=0.13u and 11.5 pA for an sg13_hv_nmos of w=1u and l=0.45u. In this model a longer
  lv device leaks more, not less, so every always-on device is now hv.

Reset timer far too slow
  The first timer used a PMOS of l=20u into 2.4 pF (40x40 um). On the 10 us ramp it released
  por at 27.7 us at ff and 45.5 us at ss, and two such devices in series did not release within
  60 us at ss. The device was shortened to l=10u and the capacitor reduced to 30x30 um, which
  gives 13.5 us to 19.1 us at the three corners.

pon late behind the soft start
  pon was first taken from an inverter on hdr_g. Because the weak pull-down slews hdr_g, pon
  rose at 1.630 us at tt, 128 ns after the CLK edge. pon now has its own inverter on the
  latch's inverted output and rises at 1.510 us.

Logic rail spikes with 2 pF
  With 2 pF on VDDD, the three-cell stand-in sequencer pulled VDDD down by 22 mV at every clock
  edge at ff, more than 1 % of VDD. The decoupling was raised to 5 pF, which gives 10.3 mV. The
  real sequencer has about ten times as many cells, so its spikes must be checked once its
  netlist runs on VDDD.

Reset does not re-arm after a short interruption
  In the power-cycle bench at tt, VDD fell from 1.2 V to 0 V in 1 us, stayed off and then
  ramped again in 10 us with EN high. After 10 us off, por_c still held 0.47 V, the reset did
  not fire and pon came up during the ramp, and the same happened after 30 us off (0.40 V).
  After 50 us off, por_c was at 0.38 V and the reset fired, but pon reached 1.01 V during the
  ramp before it (0.89 V after 100 us off). This is not fixed. A discharge device for por_c
  needs a supply that is gone at that moment, so it would stop near a threshold voltage as the
  junction does now.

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
rails reach 1 % of VDD 120 ns to 370 ns after pon and the inrush into the decoupling stays
below 0.5 mA. EN therefore waits up to one clock period for the latch: with EN rising just
after a falling CLK edge, pon follows 0.985 us to 0.993 us later at the three corners
(``en_latency_us``, Results).

The synchroniser has two flops of the same kind, cleared while pon is low or the power-on
reset is active. Their clock clk_sync is a NOR of clk_n and second_q (MS71 to MS74), so it
follows clk_g until the second flop is set and then stays low. rst_n therefore rises on the
second rising clk_g edge after pon, 1.5 us after pon with a 50 % duty clock, and the flops stop
switching once it has risen. The falling edge that clk_sync makes when second_q rises during a
high clk_g is ignored by the rising-edge flops.

When EN falls, the latch clear acts at once. On the extracted block pon, rst_n and READY fall
10.15 ns, 18.80 ns and 13.28 ns after EN at tt and 19.72 ns, 37.60 ns and 26.45 ns at the slow
corner (pgate_enable bench in the CI run of commit 0a7ef45). The strong pull-up of the header
driver turns the headers off, and VDDA and VDDD discharge through their loads and the weak NMOS
devices.

READY is a NAND of ready_raw and pon followed by an inverter, both on VDD. The pon NMOS is next
to VSS and its PMOS is in parallel with that of ready_raw. With pon low there is no path to VSS
whatever level a floating ready_raw takes, so the gate draws no crowbar current.

Power-on reset
--------------

The timer node por_c is charged from VDD through RR1, 1.8 MOhm of rppd, into 2.7 pF of
cap_cmim (CR1 and CR2), a time constant of 5 us. The charging current and the thresholds of the
Schmitt trigger both scale with VDD, so the timer's time does not depend on the supply, and
rppd and cap_cmim each spread by about 10 % over the corners. A Schmitt trigger turns por_c into
por, which is high from VDD near 0.5 V until por_c has charged. por_n is the NOR of por and the
brown-out flag bod, and it gates both clears. While the reset is at rest, MR10, a weak NMOS
gated by por_n, holds the trigger's inner node por_p at VSS. Once por_c has reached VDD, no
device in the reset carries more than leakage.

The timer starts when the brown-out detector releases, at 0.70 V to 0.91 V, which on a 10 us
ramp is 5.4 us to 8.4 us after the supply starts. The reset ends 5.8 us to 11.1 us later, and
its release falls 1.6 us to 9.5 us after the end of a 10 us ramp at every corner and crossing
run (the upper end on the extraction at the slow corner, table below).
The lower end makes the reset outlast the ramp, so that the latch and the synchroniser leave
their clear at the final supply. The range is wider than the timer's own spread, because the
detector's release level follows the hv thresholds.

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
(Benches, Supply dropout bench) checks a return after 5 us at 0 V.

Key sizes
---------

========================  =========================================  ==========================
Device                    Size                                       Reason
========================  =========================================  ==========================
VDDA header MH1           sg13_hv_pmos w=100u l=0.45u ng=20          253 Ohm at ss/1.08 V/0 C
VDDD header MH2           sg13_hv_pmos w=40u l=0.45u ng=8            logic rail, few uA
Rail discharge MH3, MH4   sg13_hv_nmos w=0.3u l=2u                   weak, sinks header leakage
Header pull-down MD2      sg13_hv_nmos w=0.3u l=5u                   soft start
Reset timer RR1           rppd w=0.5u l=88u b=39                     1.8 MOhm, tight over corners
Reset timer CR1, CR2      two cap_cmim 30x30 um                      2.7 pF, 5 us with RR1
Trigger hold MR10         sg13_hv_nmos w=0.3u l=10u                  weak, defines por_p at rest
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

``benches/pgate_enable.sp`` simulates the block alone and prints the figures below with
``signoff sim signoff/vref.toml pgate_enable --corner CORNER --samples 0``. EN and CLK are fed
through 1 kOhm with 5 ns edges and 200 fF of pin and route capacitance. EN rises at 1.3 us,
while CLK is high, and falls at 14.3 us. VDDA carries an rppd load of 8 uA at 1.08 V, a second
rppd switched in by an NMOS from 4 us to 7 us (the burst), and a kit inverter that switches
0.2 pF at every clk_g edge. VDDD carries a kit flop clocked by clk_g and reset by rst_n, which
sets ready_raw, and an rhigh load of 2 uA. The row ``enable_rails`` holds the time from the
latching CLK edge (the falling CLK edge that sets the latch, at 1.5025 us) to VDDA within 5 % of
VDD to one clock period. A second run of the deck enables with EN rising 20 ns after a falling
CLK edge, so that EN waits almost a whole clock for the latch. The figures are from commit
c6c0d4f, before the block was drawn.

==============================================  =========  =========  =========
Enable run, schematic                           tt         ss         ff
==============================================  =========  =========  =========
pon rises (CLK falls at 1.5025 us)              1.5099 us  1.5154 us  1.5078 us
VDDA within 1 % of VDD                          1.696 us   1.861 us   1.631 us
VDDD within 1 % of VDD                          1.706 us   1.878 us   1.639 us
CLK edge to VDDA within 5 % (row enable_rails)  0.185 us   0.346 us   0.122 us
EN after a CLK edge to pon (en_latency_us)      0.987 us   0.993 us   0.985 us
EN after a CLK edge to VDDA within 5 %          1.165 us   1.326 us   1.102 us
rst_n rises (second clk_g edge at 3.0 us)       3.0089 us  3.0139 us  3.0069 us
READY rises (next clk_g edge)                   4.0064 us  4.0089 us  4.0052 us
VDDA drop at the 8 uA load                      1.5 mV     1.9 mV     1.4 mV
VDDA drop during the burst, averaged            5.3 mV     6.6 mV     5.0 mV
Supply current during the burst                 34.6 uA    27.8 uA    42.7 uA
VDDA peak drop at the switching load, 8 uA      15.1 mV    14.3 mV    16.8 mV
VDDA peak drop at the switching load, burst     18.8 mV    19.0 mV    20.4 mV
VDDD drop, averaged                             0.8 mV     0.9 mV     1.1 mV
VDDD peak drop at the clock edges               3.9 mV     3.1 mV     5.9 mV
Peak VDD current at turn-on                     0.35 mA    0.21 mA    0.46 mA
clk_g after CLK, rise / fall                    2.7/3.5    4.4/5.7    1.9/2.6
                                                ns         ns         ns
pon falls after EN (50 % points)                3.5 ns     5.8 ns     2.4 ns
rst_n falls after EN                            6.2 ns     10.9 ns    4.2 ns
READY falls after EN                            4.5 ns     7.7 ns     3.0 ns
VDDA below 0.1 V after EN falls                 1.78 us    2.41 us    1.43 us
VDDD below 0.1 V after EN falls                 1.54 us    2.51 us    1.08 us
==============================================  =========  =========  =========

The same deck then ramps VDD from 0 V to its final value in 10 us with EN high and CLK running.
pon stays below 0.12 V until the reset ends in every case on the schematic, and below 0.35 V on
the extraction, under the thick-oxide devices' thresholds. The first three rows of the schematic table are from the
command above at commit c6c0d4f, and the other rows from the same command with ``--at``
(for example ``--corner slow --at vdd=1.32 --at temp=0,85``). "Timer" is ``timer_us``, from the
detector's release to the end of the reset, and "After ramp" is the end of the reset less 10 us.

On the extracted block the same ramp gives the rows below (``signoff sim signoff/vref_pgate.toml
pgate_enable --corner tt,slow,fast --samples 0`` at commit d9aeb80, whose deck ramps EN with VDD
and takes the thresholds at half the full supply). The reset lasts 1.9 us longer at the slow
corner than on the schematic, mostly in the timer, whose rppd body and node carry some 290 fF
of extracted capacitance beside its 2.7 pF.

==================  ==========  =========  =======  ==========  =========  ===========  ==========
Ramp, extracted     bod falls   por falls  Timer    After ramp  pon rises  rst_n rises  pon before
==================  ==========  =========  =======  ==========  =========  ===========  ==========
tt, to 1.20 V       at 0.854 V  14.67 us   7.55 us  4.67 us     15.52 us   17.03 us     0.27 V
ss 0 C, to 1.08 V   at 0.912 V  19.50 us   11.06 us 9.50 us     20.54 us   22.05 us     0.35 V
ff 85 C, to 1.32 V  at 0.765 V  12.04 us   6.25 us  2.04 us     12.52 us   14.02 us     0.19 V
==================  ==========  =========  =======  ==========  =========  ===========  ==========

The schematic rows below are from the earlier deck, in which EN was high from the start, the
operating point was taken at the full supply, so that the ramp began with a step down to 0 V,
and the thresholds were read from the ramping node VDD (bench notes).

==================  ==========  =========  =======  ==========  =========  ===========  ==========
Ramp run            bod falls   por falls  Timer    After ramp  pon rises  rst_n rises  pon before
==================  ==========  =========  =======  ==========  =========  ===========  ==========
tt, to 1.20 V       at 0.817 V  13.80 us   6.99 us  3.80 us     14.51 us   16.01 us     0.10 V
ss 0 C, to 1.08 V   at 0.898 V  17.48 us   9.17 us  7.48 us     17.52 us   19.01 us     0.12 V
ff 85 C, to 1.32 V  at 0.710 V  11.61 us   6.23 us  1.61 us     12.51 us   14.01 us     0.06 V
tt, to 1.08 V       at 0.812 V  14.58 us   7.07 us  4.58 us     15.51 us   17.01 us     0.10 V
tt, to 1.32 V       at 0.823 V  13.24 us   7.00 us  3.24 us     13.51 us   15.01 us     0.11 V
ss 0 C, to 1.32 V   at 0.908 V  15.39 us   8.51 us  5.39 us     15.51 us   17.01 us     0.12 V
ss 85 C, to 1.32 V  at 0.867 V  14.74 us   8.17 us  4.74 us     15.51 us   17.01 us     0.09 V
ss 85 C, to 1.08 V  at 0.854 V  16.15 us   8.25 us  6.15 us     16.52 us   18.01 us     0.09 V
ff 0 C, to 1.32 V   at 0.768 V  11.85 us   6.03 us  1.85 us     12.51 us   14.01 us     0.10 V
ff 0 C, to 1.08 V   at 0.758 V  12.87 us   5.85 us  2.87 us     13.51 us   15.01 us     0.10 V
ff 85 C, to 1.08 V  at 0.698 V  12.35 us   5.89 us  2.35 us     12.51 us   14.01 us     0.06 V
==================  ==========  =========  =======  ==========  =========  ===========  ==========

The column "bod falls" gives the supply at which the brown-out detector releases
(``bod_release_v``). The detector holds por_c empty until then, so on a fresh ramp the timer
starts from there.

The whole-macro rows that depend on this block, from the CI run of commit 2cff30d with the PMOS
timer (first three columns), and with the rppd timer at commit f81014e (last three), from
``signoff sim signoff/vref_supply.toml powerup --corner tt,slow,fast --samples 0 -j 2``,
``signoff sim signoff/vref_supply.toml dropout --corner CORNER --samples 0`` and
``signoff sim signoff/vref.toml shutdown --corner fast --samples 0``:

=================================  ======  ======  ======  ======  ======  ======
Row                                tt      ss      ff      tt      ss      ff
=================================  ======  ======  ======  ======  ======  ======
dropout_ready (dropout, us)        9.97    5.92    12.80   9.97    5.89    12.80
powerup_ready (powerup, us)        9.74    2.01    12.69   9.74    5.19    12.69
powerdown_current (shutdown, nA)   --      --      1.88    --      --      3.65
=================================  ======  ======  ======  ======  ======  ======

With the rppd timer READY rises at 31.5 us, 35.5 us and 29.5 us in the powerup runs at tt, slow
and fast (read from each run's ``powerup.txt``). The powerup record ends at 46 us. The enabled
supply current at tt is 7.38 uA with this timer (``signoff sim signoff/vref.toml supply --corner
tt --samples 0`` at commit 5acacc1).

The benches of the first two rows are now in ``signoff/vref_supply.toml``.

With the shutdown bench's former 14 us record, the power-down current at ff was 12.50 nA before
the detector was added and 13.65 nA after it. The difference is the timer capacitor, which the detector holds empty for the first microsecond of the shutdown
bench's supply ramp, so it is still charging through the bench's averaging window. por_c is
2.2 mV below VDD at 13.9 us, and without MB7 the bench gives 12.56 nA.

Power-down current
------------------

The shutdown deck ramps VDD in 2 us with EN low and CLK running, and averages the supply
current over the last 4 us of its record. With a 14 us record the fast corner gave 13.65 nA,
and a run at tt (``signoff sim signoff/vref.toml shutdown --corner tt --samples 0``)
gave 84.96 nA, far above the fast corner, although leakage grows with temperature. The current
averaged over each microsecond of that tt run fell from 1.7 uA at 8 to 9 us to 42 nA at 13 to 14 us, so the window held the end of the power-on reset, not the
current of the macro at rest. The deck now runs 30 us. ``signoff sim signoff/vref.toml shutdown
--corner tt,slow,fast --samples 0 -j 3`` then gives, with the supply current averaged over
2 us steps of each run:

======  ==================  =======================  ================  =================
Corner  Before the largest  Largest step             From 28 to 30 us  ``ioff_na``, from
        step                                                           26 to 30 us
======  ==================  =======================  ================  =================
tt      152 nA to 312 nA    1.3 uA, 8 us to 10 us    0.018 nA          0.024 nA
slow    71 nA to 86 nA      398 nA, 18 us to 20 us   7.8 nA            11.6 nA
fast    258 nA              2.7 uA, 4 us to 6 us     1.88 nA           1.88 nA
======  ==================  =======================  ================  =================

The deck saves only the supply current and READY, so the largest step is taken to be the
power-on reset releasing (its Schmitt trigger switching as por_c charges), which these runs do
not show directly. At the fast corner the current is flat from 18 us on, so its 1.88 nA is the
macro at rest, and the row ``powerdown_current`` (fast corner only) judges that. At the slow
corner the largest step comes only at 18 us to 20 us and the current is still falling at 30 us,
so 11.6 nA bounds the current at rest there from above. For the first 10 us to 20 us after VDD
comes up with EN low, the macro draws 70 nA to 310 nA, and up to a few microamperes for 2 us.

With the rppd timer (commit f81014e), ``signoff sim signoff/vref.toml shutdown --corner fast
--samples 0`` gives an ``ioff_na`` of 3.65 nA. Averaged over 2 us steps, the supply current
peaks at 3.77 uA from 4 us to 6 us and then falls by about a third every 2 us, from 37.6 nA at
14 us to 16 us to 3.25 nA at 28 us to 30 us. On a copy of the enable deck's fast run changed to
hold EN low, ramp VDD in 2 us and run 60 us, vref_pgate alone drew 3.63 nA from 26 us to 30 us,
with por_c 1.8 mV below VDD, and 1.86 nA to 1.87 nA from 46 us on, with por_c within 0.1 mV of
VDD. The difference is the timer capacitor still charging through RR1, so the reset settles to
leakage, and about 1.8 nA of the row's figure is the end of the timer's charge. The shutdown bench was not rerun at tt or slow with this timer.

The enable deck takes 55 s to 62 s of CPU a run.

Start-up at the process skews
-----------------------------

The specification's corners do not include the process skews, but the transmission gates and
the comparator meet them on silicon. To run the start-up bench there, you copy
``signoff/vref.toml`` to a scratch file under ``build/`` and add two corners, ``sf`` and ``fs``
(process ``sf`` or ``fs``, 1.2 V, 27 C, typical passives and bipolars). Then
``signoff sim COPY startup --corner sf,fs --samples 0 -j 2`` runs the two skews, and the rows
``ripple_slow_hot`` and ``startup_fast_cold`` add their supply and temperature crossings. At
commit f81014e every run converged:

================  =========  ========  ========  =========  ========  ==========
Skew              VREF       Ripple    Start-up  READY      Error     At 129a494
================  =========  ========  ========  =========  ========  ==========
sf, 1.20 V, 27 C  619.00 mV  0.894 mV  8.751 us  18.504 us  -0.041 %  failed
fs, 1.20 V, 27 C  618.29 mV  0.959 mV  8.749 us  18.503 us  -0.051 %  same
sf, 1.32 V, 85 C  618.42 mV  1.009 mV  8.592 us  18.503 us  0.015 %   stopped
fs, 1.32 V, 85 C  617.97 mV  1.058 mV  8.594 us  18.503 us  0.013 %   same
sf, 1.08 V, 0 C   619.65 mV  0.845 mV  9.000 us  18.505 us  -0.082 %  same
fs, 1.08 V, 0 C   619.00 mV  0.887 mV  9.121 us  18.505 us  -0.096 %  failed
================  =========  ========  ========  =========  ========  ==========

The last column gives the same command at commit 129a494, where "failed" is a run that found no
operating point (see Design failures) and "same" a run whose figures differ by at most
0.002 mV, 0.1 ns and 0.0003 %. The run of sf at 1.32 V and 85 C was stopped there before it
finished.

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

Reset timer spread with the supply
  The PMOS timer (w=0.3u, l=10u, gate at VSS, into 1.35 pF) carried a current that grows with
  the square of its overdrive. On the ramp of the enable deck at commit 129a494 (the command of
  the ramp table), por fell at 26.04 us at the slow corner and 12.43 us at the fast one, 16.0 us
  and 2.4 us after the end of the ramp, against the 3 us to 9 us then stated. Counted from the
  detector's release, the timer ran 17.7 us at slow and 7.0 us at fast, and 12.1 us at tt with
  1.08 V against 7.6 us with 1.32 V, so the supply was the larger part of the spread. The timer
  now charges through rppd (RR1) into 2.7 pF. Its current and the trigger's thresholds both
  scale with VDD, and rppd and cap_cmim spread by about 10 % each, so the timer runs 5.8 us to
  9.2 us at the corners and crossings of the ramp table. The release range is restated as 1.5 us
  to 8 us after the ramp (Power-on reset).

No operating point at the sf skew
  The whole-macro startup deck at sf, 1.2 V and 27 C failed gmin stepping, source stepping and
  the transient operating point, and so did fs at 1.08 V and 0 C, each ending with "trouble
  with" an npn13G2 of the core. The operating point has EN low, so every node of the analog
  blocks sits at VSS. The node at fault was por_p, the inner node of the reset's Schmitt
  trigger. With por_c at VDD and por low, MR2 and MR3 are off and MR4 pulls por_p down only
  to a threshold, so its level is set only by the subthreshold leakage of MR2 against MR4, a
  conductance of femtosiemens. The node was found on a copy of the failing sf run with the
  analysis changed to an operating point: 1 TOhm from every node to VSS made it converge, and
  halving the set of nodes so shunted, six times, left por_p alone. The npn13G2
  named in the message was only the last device of the failed iteration. MR10, an hv NMOS of
  w=0.3u and l=10u gated by por_n, now holds por_p at VSS while the reset is at rest. It is off
  while por or bod is high, and its width over length is a thirty-seventh of MR4's. On copies
  of the enable deck's ramp run at tt and slow with and without MR10, por fell within 1 ns of
  the same time. The counterpart node por_m floats in the same way while por is high, which no operating
  point at a supply above the detector's release reaches, and it has no such device.

Mismatch samples of the biasstart bench with MR10
  With MR10 placed among the trigger's devices (commit f81014e),
  ``signoff sim signoff/vref.toml biasstart --corner slow,fast --samples 10 -j 2`` found no
  operating point in slow sample 9 ("trouble with" the bench's npn13G2) and lost its time step
  at EN at 4.5 us in fast sample 10, where commit 129a494 ran all twenty. Every device after
  MR10 took another mismatch draw, so these were other samples than before. On a copy of the
  slow sample with the analysis changed to an operating point, 1 TOhm on either half of its
  nodes made it converge, so no single node was at fault, and so did moving MR10 to the end of
  the subcircuit. MR10 is now the last device of the description, which leaves every other
  draw as it was without it, and the same command runs all twenty samples (commit 5acacc1). The
  corner runs of these notes have no mismatch and were made before the move. The enable deck at
  tt after it differs from them by at most 15 ns (``por_fall_us`` 13.78 us, ``timer_us``
  6.97 us) and 0.05 mV, through the solver's time steps. The bench's convergence in a given
  sample still depends on the draw.

Reset does not re-arm after a short interruption
  por_c is discharged only through the drain junction of the charging PMOS when VDD is
  removed, and after a short dropout it kept enough charge that the reset did not fire on the
  next ramp. The enable latch, the synchroniser and the sequencer then came back in
  the state their charge left them in. In the dropout bench with the old block at tt, READY was
  high as soon as the supply was back and VREF settled 7.0 us later (ready_margin_us -7.00, the
  same deck and command as the row, on the previous description of the block). A discharge
  device for por_c would need the supply that is gone at that moment. The fix is the brown-out
  detector beside the timer, which holds the reset on a returning supply and empties the timer,
  and MK1 to MK3, which use the charge still on por_c to return the detector active. The row
  dropout_ready is met at tt, ss and ff (table above).

Detector latch returning in its old state
  A first detector without MK1 to MK3 kept its own state across the dropout like the other
  latches. vdd_ok kept a few hundred millivolts on CB1, bod followed the returning supply only
  slowly at ss, and the enable latch stayed set. Emptying vdd_ok from the charge on por_c fixed
  it at every corner.

Dropout clear of the latch and of READY
  Two more PMOS devices like MK1 once charged on_qb and ready_b from por_c, so that the enable
  latch and READY would return in their reset state even below the range of the logic. With
  them, the biasstart bench found no operating point at ss and 85 C and lost its time step in
  one sample of ten at ss and at ff (``signoff sim signoff/vref.toml biasstart --corner slow
  --at temp=85`` and ``--samples 10``), although none of the nodes moved. With MK1's n-well on
  por_c and the two devices removed, every run of that bench converges, and the detector alone
  clears the latch before the supply is back in its range.

Supply current of the clocked synchroniser
  With the block drawn, the enabled supply current of the whole macro at tt rose from 7.90 uA
  to 8.02 uA, over its 8 uA limit (``signoff sim signoff/vref.toml supply --corner tt
  --samples 0``). On a copy of that run with the block's extracted wiring capacitors deleted it
  was 7.85 uA, so the block's own wiring cost 0.17 uA. The synchroniser flops, clocked by clk_g
  as the sequencer is, swung one set or reset node of about 20 fF each at every clock edge long
  after rst_n had risen, and clk_g itself carried 40 fF inside the block. The fix is the gated
  clock clk_sync (section Normal operation): clk_g now carries 9.7 fF in the block, and the
  flops hold still once the reset is released. A first NOR with clk_n at the top of its PMOS
  stack left the operating point of the whole macro unsolved (gmin and source stepping failed in
  the supply bench, on the schematics too), and the block alone solved only by source stepping.
  With second_q at the top and clk_n next to the output, gmin stepping solves it as before.

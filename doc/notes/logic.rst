Sequencer bench and reset test
==============================

The sequencer ``vref_seq`` is verified at RTL by two testbenches. The bench
``benches/vref_seq_tb.sv`` runs in Verilator 5 with ``--binary --timing``. Its
sequencer drives the real-number model ``vref_model`` (``model/vref_model.sv``),
so the check of VREF at ``ready_raw`` is made against the model's output. The
reset test ``benches/vref_seq_reset_tb.sv`` runs the RTL alone in Icarus
Verilog 13 with ``-g2012``. Both print each failure as it is found and a count
at the end.

Running
-------

``flow/logic_bench.sh`` builds and runs the two benches and prints the sum of
their counts as ``failures``. Sign-off runs it as the command bench ``logic``,
judged by the row ``logic_bench`` (at most 0) at tt alone::

    signoff sim signoff/vref.toml logic --corner tt

Run by hand, the script works in ``build/logic/``, and under sign-off in the
run's own folder. It exits non-zero when a tool is missing, when a compile or a
simulation fails, when a bench prints no count, and when
``model/vref_model.sv`` is missing. Without the model the VREF check cannot
run, so the bench fails rather than passing on the other checks. The reset
test runs first and needs no model.

Stimulus
--------

The clock runs at 1 MHz from the start. ``on`` (the enable latch's ``pon``)
rises at a falling clock edge, and ``rst_n`` rises 1 ns after the second rising
edge that follows, as from the two-flop synchroniser. The rising edge just
before ``rst_n`` rises is t0 of the sequence, and slot k is the k-th half
period after t0, taken modulo 8 within a cycle of 4 us.

A restart drops ``rst_n`` and ``on`` together 150 ns into a slot, holds them
low for 3 us with the clock running, and powers up again as above. For each of
the eight slots the bench runs one restart after ``ready_raw`` (in cycle 29,
after the VREF check) and one during the count (in cycle ``slot mod 4``), so
cycles 0 to 3 are each cut twice. That makes 17 sequences and 16 restarts, and
9 of the sequences reach ``ready_raw``.

Checks
------

``READY_CYCLES`` is 4, the sequencer's default, which the bench instantiates
without an override, so a changed default is caught as a wrong count.

.. list-table:: Checks of the Verilator bench
   :header-rows: 1

   * - Check
     - When
     - Rule
   * - Slot table
     - middle of every half period
     - ``ph1`` in slots 0 and 1, ``ph2`` in slots 2 to 7, ``ph3`` in slots 4
       to 6, ``boost`` in cycles 0 to ``READY_CYCLES - 2``, ``ready_raw`` from
       cycle ``READY_CYCLES`` on, and in reset ``ph1`` high with every other
       output low
   * - Phase order
     - 1 ps after every change of a phase
     - ``ph1`` and ``ph2`` never high together, ``ph3`` only while ``ph2`` is
       high
   * - Short pulses
     - every output change
     - no output changes twice within 125 ns, and none changes while
       ``rst_n`` is low
   * - Reset
     - 1 ps after ``rst_n`` falls
     - every output at its reset level
   * - boost rise
     - 1 ps after ``rst_n`` rises
     - ``boost`` high, and risen at the same time as ``rst_n``
   * - boost fall
     - when ``boost`` falls with ``rst_n`` high
     - t0 + 4 us x (``READY_CYCLES`` - 1)
   * - ready_raw rise
     - when ``ready_raw`` rises
     - t0 + 4 us x ``READY_CYCLES``, exactly one cycle after ``boost`` fell,
       never in reset, and no fall until ``rst_n`` falls
   * - VREF at ready_raw
     - 1 ps after ``ready_raw`` rises
     - within 0.5 % of the settled VREF

The settled VREF is the model's output 1 ps after the rising edge at the start
of cycle 29, and VREF at ``ready_raw`` is taken at the same point of cycle 4,
so both lie at the same place in the ripple. VREF counts as settled only if it
moved by less than 0.05 % over the last five cycles and is above zero. A
sequence that reaches the end of its tail with no ``ready_raw`` is a failure,
because its VREF check could not be made.

The reset test starts with ``rst_n`` unknown and the clock stopped, asserts
reset, and fails on any x or z at an output from then on. It checks 1 ps after
every clock edge and after every output change, through one cycle of reset
with the clock running, a release and six cycles, then a reset in mid-cycle
and six more cycles (167 checks). It also fails if ``ready_raw`` is not high
six cycles after the first release.

Results
-------

The model ran at its default parameters, which are its typical design
values. ``signoff sim signoff/vref.toml logic --corner tt --samples 0 -j 1``
printed ``failures=0`` and the row ``logic_bench`` as met. The script's output:

.. list-table::
   :header-rows: 1

   * - Bench
     - Run
     - Failures
   * - Reset test, Icarus
     - 167 checks
     - 0
   * - Bench, Verilator
     - 17 sequences, 16 restarts, 9 VREF checks
     - 0

In every sequence that reached ``ready_raw`` the model's VREF was 614.406 mV
at ``ready_raw`` and 614.406 mV settled, an error below 0.001 %. One run of
the script takes about 9 s of CPU (user and system time), most of it the C++
compile of the Verilator bench.

Note that the model holds its hold capacitor while ``on`` is low. After a
restart VREF therefore starts near its settled value, and only the first
sequence checks settling from 0 V. A copy of the model with both hold time
constants at 3 us (run in a scratch folder) failed that first check with
531.4 mV at ``ready_raw`` against 614.4 mV settled, and passed the restarts.

Planted fault
-------------

``tests/faults/seq_binary_count.patch`` compares the Gray counter with
``READY_CYCLES - 1`` in binary, without the conversion to Gray code. It passes
Verilator's lint with ``-Wall``. At the count of four the decode matches in cycle 2
and then holds, so ``boost`` falls at t0 + 8 us and ``ready_raw`` rises at
t0 + 12 us. The bench reads the RTL itself, so the fault needs no build. On a
copy of the project with the patch applied, ``bash flow/logic_bench.sh``
printed ``failures = 202`` (all from the Verilator bench, the first
``boost fell 8.0000 us after t0, expected 12.0000 us``), and ``signoff sim
signoff/vref.toml logic --corner tt --samples 0 -j 1`` in that copy marked the
row missed with 202.

Other slips were run the same way in a scratch folder, through the Verilator
bench alone:

.. list-table::
   :header-rows: 1

   * - Slip in ``rtl/vref_seq.sv``
     - Failures
     - First failure
   * - ``ph1 = ~ring_lead``
     - 1100
     - ``ph1`` and ``ph2`` high together
   * - ``ph3 = ring_lead & ring_fall``
     - 556
     - ``ph3`` high in slot 3
   * - ``boost = ~boost_done``, without ``rst_n``
     - 216
     - ``boost`` high in reset
   * - ``cycle_wrap = ring_lead & ~ring_lag``
     - 116
     - ``boost`` falls 10 us after t0
   * - ``ring_fall`` without its asynchronous reset
     - 0
     - none

The last slip cannot be seen at the outputs. ``ph3`` is ``ring_lag`` AND
``ring_fall``, and ``ring_lag`` is cleared by reset, so ``ph3`` stays low until
``ring_fall`` has been loaded from the cleared ring. Icarus shows no unknown
for the same reason.

Problems met
------------

Restart in the same step as a sample
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first bench dropped ``rst_n`` in the middle of the slot, in the same time
step as the slot sample. The sample then ran before the sequencer saw the
reset, and the bench reported 14 failures of outputs off their reset levels.
That run used a stand-in model, written before the real-number model
existed. The drop now
comes 150 ns into the slot.

Zero delay in Verilator
~~~~~~~~~~~~~~~~~~~~~~~

Verilator stopped the build with ZERODLY on the computed delay of the task
that waits for an absolute time, because it could not prove the delay
non-zero. The task only waits when the delay is positive, so the bench is built
with ``--no-sched-zero-delay``.

$isunknown in Icarus
~~~~~~~~~~~~~~~~~~~~

Icarus 13 returns 1 from ``$isunknown`` on a concatenation of known bits, and
the first reset test failed all 167 checks with every output at 0 or 1. The
test now reduces the outputs with XOR and compares the result with x.

Kit cell models in Icarus
~~~~~~~~~~~~~~~~~~~~~~~~~

The reset test was tried on the gate-level netlist ``build/seq/vref_seq_gl.v``
with the kit's sg13g2_stdcell Verilog models. Icarus 13 stopped on them with
"sorry: ifnone with an edge-sensitive path is not supported", so the reset test
runs on the RTL only.

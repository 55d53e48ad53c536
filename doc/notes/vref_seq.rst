Phase and ready sequencer
=========================

The sequencer ``vref_seq`` derives the switch phases of the core and the hold
stage from the gated clock ``clk_g`` and raises ``ready_raw`` a fixed number of
cycles after ``rst_n``. It is written in SystemVerilog (``rtl/vref_seq.sv``) and
built in sg13g2_stdcell on the logic rail VDDD.

Design
------

A cycle is four clocks, or eight half-period slots of 0.5 us at 1 MHz. Slot 0
begins at a rising edge of ``clk_g``.

======  ===  ===  ===  ===  ===  ===  ===  ===
Slot     0    1    2    3    4    5    6    7
======  ===  ===  ===  ===  ===  ===  ===  ===
ph1      x    x
ph2                x    x    x    x    x    x
ph3                          x    x    x
======  ===  ===  ===  ===  ===  ===  ===  ===

Two flops on the rising edge form a four-clock Johnson ring, and a third flop
copies the ring on the falling edge. ``ph1`` and ``ph2`` decode the two ring
flops, of which exactly one changes at any rising edge, and ``ph3`` is a gate
of a rising-edge and a falling-edge flop, which never change at the same edge,
so the phases cannot glitch. ``ph2`` starts a whole clock before ``ph3``, so the
OTA output settles from the phase change for 1 us before the hold switch
closes. Every flop clears to zero, which is the
state of slot 0, so the outputs also move monotonically to their reset levels
when ``rst_n`` falls in mid-cycle.

A Gray-coded counter advances at the end of each cycle and stops at
``READY_CYCLES - 1``. Its terminal-count decode ends ``boost``, and one cycle
later the ``ready_raw`` flop is set. ``boost`` is that decode gated with
``rst_n``, so it rises with the release of reset rather than at the next clock
edge. This is glitch-free because ``rst_n`` comes from the upstream
synchroniser flop and never changes at the same time as the counter.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - ``clk_g``
     - input
     - gated 1 MHz clock, both edges are used
   * - ``rst_n``
     - input
     - active-low asynchronous reset, released just after a rising edge of
       ``clk_g``
   * - ``ph1``
     - output
     - reset phase
   * - ``ph2``
     - output
     - amplify phase
   * - ``ph3``
     - output
     - hold switch
   * - ``boost``
     - output
     - OTA boost during start-up
   * - ``ready_raw``
     - output
     - high after the start-up count, until the next reset

During reset ``ph1`` is high and every other output is low.

.. list-table:: Registers
   :header-rows: 1

   * - Register
     - Clock edge
     - Function
   * - ``ring_lead``, ``ring_lag``
     - rising
     - Johnson ring, one cycle per turn
   * - ``ring_fall``
     - falling
     - half-clock copy of ``ring_lead``
   * - ``cycle_gray``
     - rising
     - cycles since reset in Gray code, saturating
   * - ``ready_raw``
     - rising
     - set once, cleared only by reset

The parameter ``READY_CYCLES`` (default 4, at least 2) sets the count. Take
t0 as the rising edge just before ``rst_n`` rises. Then ``ready_raw`` rises at
t0 + 4 us x ``READY_CYCLES`` (16 us by default) and ``boost`` falls 4 us
earlier. The first reset phase after release lasts 1 us like every other.

Building
--------

Run ``make seq`` from the project root. It calls ``flow/build_seq.sh``, which
needs ``PDK_ROOT`` and ``FLOW_HOME`` and writes ``build/seq/`` from scratch.

.. list-table:: Build outputs
   :header-rows: 1

   * - File
     - Content
   * - ``vref_seq_cosim.so``
     - Verilator library of ``rtl/vref_seq_cosim.sv`` for d_cosim, built by
       ``ngspice vlnggen``
   * - ``vref_seq_gl.v``
     - Yosys netlist in sg13g2_stdcell, mapped with the typical Liberty
   * - ``vref_seq_stat.txt``
     - cell count and area
   * - ``vref_seq.cdl``
     - OpenROAD CDL of the netlist with VDDD and VSS on every cell
   * - ``vref_seq_gl.spice``
     - gate-level subcircuit for ngspice

At the default count the netlist contains 18 cells with an area of 405 um2:
six sg13g2_dfrbpq_1, four sg13g2_inv_1, three sg13g2_nor2b_1, two
sg13g2_a21o_1, and one each of sg13g2_and2_1, sg13g2_or2_1 and sg13g2_mux2_1.

Using the sequencer in a deck
-----------------------------

Both views have the same subcircuit line::

    .subckt vref_seq clk_g rst_n ph1 ph2 ph3 boost ready_raw VDDD VSS

The d_cosim view is ``netlist/vref_seq_cosim.spice``. Inputs are sensed by
adc_bridge at half of ``vdd`` against VSS, and the five outputs pass through
dac_bridge into sg13g2_buf_1 cells on VDDD and VSS, so their edges and drive
are those of kit cells. The deck must set ``.param vdd`` and must hold VSS at
ground, because dac_bridge levels are referred to node 0. The library path is
written as ``$ROOT/build/seq/vref_seq_cosim.so``. Sign-off substitutes the
project root for ``$ROOT``, and for a run by hand you must substitute it
yourself in a copy.

.. list-table:: Bridge timing in the d_cosim view
   :header-rows: 1

   * - Element
     - Setting
   * - adc_bridge
     - 20 ps rise and fall delay
   * - d_cosim
     - 100 ps output delay
   * - dac_bridge
     - 50 ps rise and fall time

Note that the d_cosim outputs are low at the operating point and take their
reset levels 0.2 ns into the transient, when Verilator first evaluates.

The gate-level view is ``build/seq/vref_seq_gl.spice``. It instantiates the
kit cells by name, so your deck must include the kit's
``sg13g2_stdcell.spice`` and the MOS corner libraries. Simulate it with
``.option method=gear reltol=1e-4 chgtol=1e-16``.

Verification
------------

The whole-macro benches run the sequencer in three views: the startup, tempco,
line and powerup benches through d_cosim, the dropout bench on the gate-level
netlist, and the supply and shutdown benches on the routed netlist
``build/flow/vref_seq_routed.spice`` of ``make flow`` (notes of the sequencer
place and route), where its current counts in the supply and power-down rows.
In both netlists ``ph1`` is the inverse of ``ph2``, so its edges
follow those of ``ph2`` by one gate delay, and the drivers in the core must
cover it with their break-before-make delays.

The first decode put ``ph1`` in slots 0 to 2 and started ``ph2`` half a clock
before ``ph3``, which left too little time for the amplify phase at the slow
corner and 85 C (notes of the core, OTA and hold stage, section Ripple at the
slow corner, 1.32 V and 85 C).

Problems met
------------

vlnggen library name
~~~~~~~~~~~~~~~~~~~~

vlnggen names its library after the first source ending in ``.v``. With only
``.sv`` sources it wrote a file called ``.so`` and the build found no
library. The build script now renames that file to ``vref_seq_cosim.so``.

Undriven outputs after cell mapping
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``check -assert`` in Yosys reported every output as undriven after
``dfflibmap``, because the kit cells were unknown and their pin directions
with them. Reading the Liberty first with ``read_liberty -lib`` fixed it.

Time step too small at ss
~~~~~~~~~~~~~~~~~~~~~~~~~

The gate-level run at ss, 1.08 V and 0 C with ``tran 20n 25u`` stopped at
5.49 us with "timestep too small" at node ``clk_g``, at a falling clock edge.
The same deck with ``tran 2n 25u`` ran through in 171 s of CPU time. Keep the
time step at 2 ns for the gate-level view, although 20 ns passed at tt and ff.

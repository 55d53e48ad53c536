Sequencer place and route
=========================

The sequencer ``vref_seq`` (``rtl/vref_seq.sv``) is placed and routed in
sg13g2_stdcell by the stock OpenROAD-flow-scripts flow in ``$FLOW_HOME`` on its
ihp-sg13g2 platform, from synthesis to the final report. The routed database is
timed with OpenSTA at the slow and the fast Liberty corner, and the routed
netlist is what the supply and shutdown benches simulate at transistor level.

Running the flow
----------------

Run ``make flow`` from the project root (it is part of ``make all``). It calls
``flow/pnr_seq.sh``, which needs ``PDK_ROOT`` and ``FLOW_HOME``, empties
``build/flow/`` and runs the flow's own Makefile there with
``DESIGN_CONFIG=flow/pnr/config.mk`` and ``WORK_HOME=build/flow``. Nothing is
written into ``$FLOW_HOME`` and nothing of it is copied into the project. The
flow uses two threads unless you set ``NUM_CORES``. Two runs of ``make flow``
took 46 s and 72 s of wall time (44 s and 66 s of user CPU time) on this
machine, which other jobs shared.

.. list-table:: Outputs in ``build/flow/``
   :header-rows: 1

   * - File
     - Content
   * - ``flow.log``
     - log of every stage
   * - ``results/ihp-sg13g2/vref_seq/base/6_final.odb``
     - routed database, with ``6_final.spef`` and ``6_final.gds`` beside it
   * - ``results/ihp-sg13g2/vref_seq/base/6_final.cdl``
     - the flow's CDL of the routed design, written against the kit's CDL
   * - ``vref_seq_routed.spice``
     - routed subcircuit for ngspice

Floorplan and settings
----------------------

The die is 95 um x 95 um with the platform's 17.5 um core margin, so the core
is 60 um x 60 um (15 rows of CoreSite, 3375 um2). The stock power grid is kept.
Its TopMetal1 straps need about 54 um of core width (see Problems met), which
sets the size, and the cells fill 14 % of the core.

.. list-table:: Flow settings in ``flow/pnr/config.mk``
   :header-rows: 1

   * - Variable
     - Value
     - Reason
   * - ``SYNTH_HDL_FRONTEND``
     - slang
     - the RTL is SystemVerilog
   * - ``CORNERS``
     - slow fast
     - the flow repairs only the corners it loads
   * - ``SLOW_LIB_FILES``
     - kit's ``sg13g2_stdcell_slow_1p08V_125C.lib``
     - setup corner
   * - ``FAST_LIB_FILES``
     - kit's ``sg13g2_stdcell_fast_1p32V_m40C.lib``
     - hold corner
   * - ``LIB_FILES``
     - kit's ``sg13g2_stdcell_typ_1p20V_25C.lib``
     - synthesis, as in ``make seq``
   * - ``HOLD_SLACK_MARGIN``
     - 0.05 ns
     - hold repair ends with some margin
   * - ``DIE_AREA``, ``CORE_AREA``
     - 0 0 95 95, 17.5 17.5 77.5 77.5
     - see above
   * - ``PLACE_DENSITY``
     - 0.4
     - small design in a large core
   * - ``CTS_CLUSTER_SIZE``, ``CTS_BUF_DISTANCE``
     - 8, 100 um
     - the Liberty's fanout limit of 8 also binds the clock tree
   * - ``FILL_CELLS``
     - sg13g2_fill_1 sg13g2_fill_2
     - no decap cells
   * - ``CDL_FILE``
     - kit's ``sg13g2_stdcell.cdl``
     - port order of the kit's cells

The platform's Liberty files under ``$FLOW_HOME`` are an older release than the
kit's, with other capacitances and footprint names, so every corner takes the
kit's files.

Constraints
-----------

``flow/pnr/vref_seq.sdc`` is read by the flow and again by the flow bench.

.. list-table:: Constraints
   :header-rows: 1

   * - Item
     - Setting
   * - ``clk_g``
     - 1000 ns period, 0.2 ns setup and 0.05 ns hold uncertainty
   * - inputs
     - driven by sg13g2_buf_4
   * - outputs
     - 20 fF load, output delay 100 ns (max) and 0 ns (min) against ``clk_g``
   * - ``rst_n`` to the flops' reset pins
     - at most 100 ns, no removal check
   * - ``rst_n`` to ``boost``
     - at most 200 ns, which includes the 100 ns output delay
   * - derate
     - 0.95 early and 1.05 late on every cell and net

``rst_n`` is asynchronous, so it has no input delay. It is bounded by
``set_max_delay -ignore_clock_latency`` instead and false for hold. The
upstream synchroniser releases it just after a rising edge of ``clk_g``, so
the recovery margin in the macro is close to a whole clock.

Timing and routing
------------------

The flow bench (``flow`` in ``signoff/vref.toml``, ``python3 -m
vrefmeas.flow``) loads ``6_final.odb`` and ``6_final.spef`` in one OpenSTA
session for each corner, with that corner's Liberty alone, reads the SDC,
propagates the clock and sets the 5 % derate again. It prints the worst setup
and hold slack of each corner and the worst of both, which the rows judge. The
violation count is the router's last one, from ``5_2_route.json``, and must
agree with the violations listed in ``5_route_drc.rpt``. The bench exits with
an error when a report is missing, a slack is not a number or no path is
constrained. Because OpenSTA times both corners itself, the bench has
``no_corners`` and its rows run at tt.

The figures below come from ``signoff sim signoff/vref.toml flow --corner tt``.

.. list-table:: Routed sequencer
   :header-rows: 1

   * - Figure
     - Slow
     - Fast
     - Row
   * - Setup slack (``setup_slack_ns``)
     - 99.246 ns
     - 99.680 ns
     - at least 0
   * - Hold slack (``hold_slack_ns``)
     - 0.305 ns
     - 0.098 ns
     - at least 0
   * - Routing violations (``route_violations``)
     - 0
     -
     - at most 0

The worst setup path is the bound from ``rst_n`` to ``boost`` (0.75 ns of
delay at slow against 100 ns). The worst clocked setup path is the half-clock
path from ``ring_fall`` to ``ph3``, with 398.9 ns of slack at slow. The worst
hold path is ``ring_lead`` to ``ring_lag``. The flow's own final report gave
99.246 ns and 0.095 ns from both corners in one session. The router had 6
violations after its first iteration and none after the second. No antenna
violation was found.

Routed netlist
--------------

The routed design contains 28 cells (``routed_cells``), against 18 after
synthesis, and 805 fill cells, which have no devices and are left out of the
netlist. The flow added a clock tree of three sg13g2_buf_2 with one
sg13g2_buf_1 as a balancing load, and an sg13g2_buf_1 on ``rst_n`` and on each
output.

.. list-table:: Cells of the routed netlist
   :header-rows: 1

   * - Cell
     - Count
   * - sg13g2_dfrbpq_1
     - 6
   * - sg13g2_buf_1
     - 7
   * - sg13g2_buf_2
     - 3
   * - sg13g2_inv_1
     - 4
   * - sg13g2_a21o_1, sg13g2_nor2b_1
     - 2 each
   * - sg13g2_and2_1, sg13g2_or2_2, sg13g2_nor2b_2, sg13g2_mux2_1
     - 1 each

``flow/cdl_spice.py`` turns the flow's CDL into ``build/flow/vref_seq_routed.spice``
with the subcircuit line::

    .subckt vref_seq clk_g rst_n ph1 ph2 ph3 boost ready_raw VDD VSS

Every instance keeps the kit's port order with the cell's VDD and VSS, and the
two rails are added to the subcircuit line so that the macro can put the
sequencer on VDDD. Bus bits, escapes and the ``$`` in the flow's names are
written as underscores.

The supply and shutdown benches include this netlist. The dropout bench keeps
the synthesised gate-level netlist of ``make seq``.

Each bench was run once on the routed netlist at its row's corner, by
``signoff sim signoff/vref.toml supply --corner tt --samples 0 -j 1`` and
``signoff sim signoff/vref.toml shutdown --corner fast --samples 0 -j 1``, with
the core and the OTA from their extracted layouts. The figures of the
synthesised netlist are those of the CI run in the project's Results section.

.. list-table:: Supply current with each netlist
   :header-rows: 1

   * - Figure
     - Corner
     - Synthesised
     - Routed
     - Row
   * - Enabled supply current (``supply.idd_ua``)
     - tt
     - 7.31 uA
     - 7.37 uA
     - at most 8 uA
   * - Power-down current (``shutdown.ioff_na``)
     - fast
     - 13.7 nA
     - 13.7 nA (13.655)
     - at most 100 nA

The clock tree and the port buffers add 0.06 uA to the enabled current. The
supply run took 362 s of wall time in ngspice and the shutdown run 84 s. These
power-down figures come from the 14 us record of the shutdown deck; the deck now
runs 30 us (power-gating notes, section Power-down current).

Problems met
------------

Power grid too wide for the core
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With a 40 um core the flow stopped in ``pdn.tcl`` with PDN-0185, insufficient
width (39.36 um) for the TopMetal1 straps of total width 40 um at an offset of
13.6 um. A 50 um core stopped the same way at 49.44 um. The 60 um core passes.

Hold buffers and a negative reset path
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first SDC set one clock uncertainty of 0.2 ns, which applied to hold too,
and the flow ran with ``HOLD_SLACK_MARGIN`` at 0.1 ns. Hold repair then
inserted seven sg13g2_dlygate4sd3_1, and the routed netlist had 37 cells. The
same SDC bounded ``rst_n`` with one ``set_max_delay 100`` to every endpoint,
and the output delay of ``boost`` took all of it, so the final report gave
-0.44 ns of setup slack on ``rst_n`` to ``boost``. The hold uncertainty is now
0.05 ns with a margin of 0.05 ns, which needs no delay cells, and the bound to
``boost`` is given on its own.

Flow on every core
~~~~~~~~~~~~~~~~~~

The first run used 3 min 55 s of CPU in 1 min 35 s, because the flow takes all
cores by default. The script now passes ``NUM_CORES=2``.

Escaped bus names in the routed CDL
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The routed CDL names the count bits ``cycle_gray\[0\]``, with escaped brackets,
and its instances carry the flow's ``$``. The first conversion replaced the
bracketed index before removing the escapes and left ``cycle_gray[0]`` in the
netlist. The escapes are now removed first and every other character that is
not a letter, digit or underscore becomes one.

Traps not applied
-----------------

The platform's routing tracks were kept, because routing takes 4 s. The SDC
does not count port budgets from the mean clock arrival at the registers, so
the flow's own repair after the clock tree is kept.

Design review
=============

The plan was reviewed before design work by reviewers who had only the specification, its limits and the plan. Each finding below gives the case that fails, its severity, the fix that went into the design, and the test or run that covers it. Rows whose run is not yet passing are listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 14 30 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - One Q1 diode: the kit draws each npn13G2 instance's area with a 10 % sigma (2.6 mV of VBE), and VBE1 reaches VREF with a gain of (C_A + C_B) / C_F, so VREF's sigma is near 9.4 mV.
     - Blocks the sigma row
     - Q1 is eight and Q8 sixty-four separate npn13G2 instances in ``vref_core``. Design target 4 mV.
     - Row ``sigma`` (startup bench, 30 fixed-seed samples at tt)
   * - DR2
     - First-cut counts C_A 4, C_B 20, C_F 7 give either 623 mV with a 63 ppm/C box or zero slope at 611.6 mV. One unit of C_F moves VREF by 12 %.
     - Blocks vref_typical or tempco
     - C_F 15, C_A 6, C_B 45 units of 5 um x 5 um, set from the slope of the simulated tempco sweep at tt, so that VBE1 and dVBE reach VREF with coefficients of 0.6 and 3.0.
     - Rows ``vref_typical`` and ``tempco`` at every corner
   * - DR3
     - With 3.5 uA of idle current the hold node's time constant is 0.5 to 0.7 us at the slow corner, so VREF settles only in the fourth hold window, after READY.
     - Blocks startup at the slow corner
     - ``boost`` from the sequencer triples the OTA tail from rst_n until one cycle before READY, and the hold windows are 1.5 us long in a 4-clock cycle.
     - Row ``startup`` at every corner, with ``ready_error_pct`` printed
   * - DR4
     - Half-period gaps leave the OTA open-loop, so it swings to a rail, and the off reset and hold switches leak 0.75 to 2.2 nA at the fast corner and 85 C, moving VREF by 3 to 8 mV.
     - Blocks tempco and ripple at the fast corner
     - ph1 and ph2 change at the same clock edge. The core's drivers make break-before-make and the early opening of the reset switch from gate delays. The reset switch is a T-switch whose middle node is held at inp while open, and the hold switch is two stacked transmission gates.
     - Rows ``tempco`` and ``ripple`` at the fast corner, and the fast-hot crossing run
   * - DR5
     - NAND(pon, ready_raw) is high while the macro is off, so READY is inverted.
     - Blocks the READY flag
     - READY is ready_raw AND pon: a NAND with pon in its series stack, then an inverter on VDD.
     - startup bench (``ready_us``, ``ready_error_pct``) and shutdown bench (``ready_level``)
   * - DR6
     - With EN already high while VDD ramps, the latch and synchroniser power up at random, so the ready counter may start at its end or both phases may be high.
     - Blocks start-up when EN is high at power-up
     - A power-on reset on VDD with no static current clears the enable latch and the synchroniser.
     - Row ``powerup_ready`` (powerup bench, VDD ramped in 10 us with EN high)
   * - DR7
     - A start-up branch switched off by a node voltage either fails to start the cell at ss, 1.08 V and 0 C or still conducts at ff, 1.32 V and 85 C.
     - Blocks line or bias start at a corner
     - The start-up branch is switched off by a mirrored copy of the cell current.
     - Row ``bias_start`` (biasstart bench, with ``startup_leg_pct``) and row ``line``
   * - DR8
     - A latch clocked by CLK toggles in power-down and costs 46 to 63 nA at the fast corner.
     - Blocks the power-down row
     - The first gate that sees CLK is a NAND with EN in its series stack.
     - Row ``powerdown_current`` with CLK running
   * - DR9
     - The CPU time of the longest runs was not budgeted, and the supply bench simulates about 470 stdcell transistors.
     - Costs CI time
     - Every deck runs with gear and reltol 1e-4, and the gate-level decks add chgtol 1e-16.
     - CPU times of one startup and one supply run at tt, recorded in the README
   * - DR10
     - The diodes run below the model card's stated VBE range (0.65 V to 0.96 V), Q8 near 0.5 V at 27 C and 0.45 V at 85 C.
     - Costs margin (model validity)
     - None in the circuit. The datasheet states that the hot-end figures rest on the model's extrapolation.
     - None, it is a caveat in the datasheet
   * - DR11
     - The sampling kick at the start of ph1 can cut off the input pair, and in ph2 the feedback factor rises with frequency because C_B sits on Q8's emitter resistance.
     - Costs margin (settling, loop-gain bench)
     - inp comes from its own replica diode with a decoupling capacitor, so the kick never reaches it. The loopgain bench keeps the real diodes, switches and capacitors of each phase.
     - Rows ``phase_margin_reset``, ``phase_margin_amplify``, ``phase_margin_hold`` and ``startup``

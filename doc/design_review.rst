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

Review of the first working macro
---------------------------------

The macro, as it first met every row on its schematics at tt, slow and fast, was reviewed again by running its own netlists in further conditions: crossings of the ranges, the loop with boost high, a supply dropout and the layout's strays. A case from a second review of the plan is entered as SR1.

.. list-table::
   :header-rows: 1
   :widths: 6 30 14 30 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - LR1
     - Ripple 2.28 mV at ss, 1.32 V and 85 C. The hold switch closed half a clock after the amplify phase began, while the OTA output was still 9.6 mV below VREF.
     - Blocks the ripple row at a crossing
     - The amplify phase starts a clock before the hold (reset in slots 0 and 1, amplify in 2 to 7, hold in 4 to 6), so the output settles for 1 us first.
     - Row ``ripple_slow_hot`` (startup bench, slow, 1.32 V, 85 C)
   * - LR2
     - With boost high VREF settled 0.3 % to 0.6 % off its final value, so at ff, 1.08 V and 0 C start-up took 16.5 us. The nonlinear mirrors passed the boost current to the output branches, and the OTA's gain fell from 66.5 dB to 40.5 dB.
     - Costs start-up margin, blocks the stretch row
     - Boost also switches three vbp units into each fixed mirror share, so the output branches stay near their idle current and the gain stays above 60 dB.
     - Rows ``startup_fast_cold`` (startup bench) and ``ota_gain_boost`` (OTA configuration, extracted)
   * - LR3
     - The loopgain bench ran only the idle OTA and did not check its operating point, which ngspice may silently take from a transient.
     - Misleads the phase-margin figures
     - The bench also runs every phase with boost high and prints its operating point, which the measurement rejects when it is out of bounds.
     - Rows ``phase_margin_reset_boost``, ``phase_margin_amplify_boost`` and ``phase_margin_hold_boost``. The amplify row missed at the fast corner (53.2 deg) until the OTA's mirror devices were shortened from 2 um to 1 um; it is now 60.3 deg there (bench notes, section Boosted amplify margin at the fast corner)
   * - LR4
     - After a short dropout the power-on reset did not fire, so the latch, the synchroniser and ready_raw could return in their set state and raise READY with VREF wrong. The dropout bench gave READY 7.0 us before VREF settled at tt.
     - A mode may misbehave (false READY)
     - A brown-out detector with hysteresis and no static current sits beside the timer. It empties the timer, so a returning supply gets a full reset, and the charge left on the timer capacitor returns it active after a collapse (power-gating notes, section Power-on reset).
     - Row ``dropout_ready`` of ``signoff/vref_supply.toml`` (dropout bench: the macro runs with READY high, VDD drops to 0 V for 5 us, and the latches and the gate-level sequencer keep their set state as charge); 5.92 us of margin at slow
   * - LR5
     - ready_error_pct was printed but held by no row.
     - A figure can mislead
     - A row of the project's own holds it within 0.5 %.
     - Row ``ready_error`` at every corner
   * - LR6
     - VREF at tt was 624.5 mV, 1.5 mV inside its limit before layout.
     - Costs margin after extraction
     - C_F 16, C_A 6.5 and C_B 48 units (a half unit of C_A) centre VREF at zero slope. N is shielded and the complementary phase lines run in pairs in the layout.
     - Rows ``vref_typical`` and ``tempco``, on the extracted core and OTA
   * - LR7
     - CI took 36 minutes and 230 CPU minutes on 8 cores, which a 2-core machine could not finish inside its limit.
     - Blocks CI on a smaller machine
     - The sequencer's place and route, the measurement tests and the drawn blocks' configurations run beside the rest; KLU in the four decks whose operating points converge with it; the model bench runs its whole macro beside its block runs, and a fit-only bench serves the model's row at typical, at which the planted fault is aimed; the C_B fault is caught by the core's short bench; the supply ramp and dropout benches have a configuration of their own (``signoff/vref_supply.toml``), which starts at once beside the macro's. Looser tolerances, shorter records and KLU elsewhere were tried and rejected (README, section Simulation time). Met: the whole of ``.ci/run`` on a clean clone of commit 02c96d4 took 24 min 52.8 s and 172.7 CPU minutes on 8 cores, of commit 1ef0c3f 25 min 41.0 s and 177.6 CPU minutes, and of commit fce534a 24 min 42.8 s and 173.2 CPU minutes (README, section Simulation time).
     - The recorded time of the whole of ``.ci/run`` in the README
   * - LR8
     - The block notes quoted figures from decks that were not in the project.
     - Figures that no run repeats
     - The OTA open-loop, core, power-gating enable and bias DC decks are benches with rows of their own. Figures that no committed deck repeats were dropped.
     - Rows ``ota_gain`` and ``core_out`` (own configurations), ``enable_rails`` and ``bias_unit``
   * - LR9
     - At the slow corner VREF enters the band only in the third hold phase (13.3 us), because the bias and diodes are still settling in the first cycle.
     - Costs start-up margin
     - None yet. The binding row has 6.7 us of margin, and only the stretch row (10 us) is missed, at slow.
     - Rows ``startup`` and ``startup_stretch`` at slow
   * - SR1
     - The binding rows are specified on extracted transistors, but the whole-macro benches simulated the schematics. 5 fF of wiring from N to a bottom plate can move VREF by several millivolts.
     - Blocks every binding row
     - ``vref_core`` and ``vref_ota`` are drawn, and every whole-macro bench simulates their extracted netlists with parasitic capacitance.
     - Every row of ``signoff/vref.toml`` and ``signoff/vref_supply.toml``, with ``[[cell]]`` layout keys for both blocks

Review of the extracted macro
-----------------------------

The macro as signed off with the core and the OTA extracted (commit 129a494) was reviewed by running ``.ci/run`` on a clean clone on another machine of the same kind, by reading the blocks, benches and waveforms, and by runs of the project's netlists outside CI. Each finding is kept below with what changed.

.. list-table::
   :header-rows: 1
   :widths: 6 30 14 30 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - ER1
     - On another machine of this kind ``.ci/run`` ended in SIGNOFF FAIL after 49 min 39 s and 357 CPU minutes: the tempco run at slow, five temperatures one after another in one ngspice, passed its 30-minute time-out.
     - Blocks CI on a slower machine
     - The tempco bench is a command that starts its five temperatures as one-thread ngspice runs at once. The decks on the RTL sequencer, and then those on the transistor-level sequencer, solve to a relative tolerance of 2e-4, which moved no figure by more than a tenth of its margin (README, section Simulation time). Every ngspice run records its CPU and wall time, ``make run-times`` tabulates them, and each bench's time-out is at least three times its longest run in the CI log. KLU, dropping ``chgtol`` and ``trtol`` and ``itl4`` were tried and dropped (README).
     - The recorded time of the whole of ``.ci/run`` and its table of CPU time by bench and corner in the README
   * - ER2
     - At the slow corner VREF converged over about nine cycles: the first cycle mean after READY was 1.7 mV from the final value, because each hold kept a fifth of its error and the first idle cycle started from a wrong target (the vbp and vbn kick when boost falls).
     - VREF still moving after READY
     - The idle OTA has six tail units and fixed shares of two units a side, so its transconductance rises by half at the same output current; three vbp units on boost cancel the kick; the OTA-side hold switch is four times wider (core notes, section Hold settling at the slow corner). Each hold at slow now keeps 0.12 of its error, so VREF still converges over cycles, and READY stays four cycles after reset: with three, the first cycle after READY was 1.17 mV off at slow. Every final value refuses a record whose last two cycle means differ by more than 0.05 mV, and the tempco and line records run to 31 us.
     - Row ``settled_after_ready`` (every cycle mean after READY within 0.5 mV of the final value) at every corner, and the final-value check in every bench
   * - ER3
     - The powerup record ended 1.5 us after READY at slow with its final window before READY, and the power-on reset released 16 us after the ramp at slow against 3 to 9 us in its notes.
     - A row measured against a value VREF has not reached
     - The powerup record runs to 48 us, three cycles past READY at slow, and the measurement refuses a final window that starts before READY. The reset timer is an rppd resistor into 2.7 pF, and its range is restated as 1.5 us to 8 us after the end of a 10 us ramp, because the timer starts only when the brown-out detector releases (power-gating notes).
     - Row ``powerup_ready`` at every corner; ``timer_us`` of the pgate_enable bench
   * - ER4
     - The pgate_enable bench raised EN 0.2 us before the latching CLK edge, so ``enable_rails`` held only 0.2 us of waiting.
     - A row measured in its best case
     - ``enable_rails`` is measured from the latching CLK edge, and the bench prints the EN-to-latch latency for EN just after a falling edge (``en_latency_us``, up to one clock), which the datasheet gives.
     - Row ``enable_rails`` at every corner
   * - ER5
     - The core bench read ``out`` at the end of the amplify phase, 0.5 us after the hold had opened.
     - A row sampled when VREF is not taken
     - The core bench reads ``out`` at the end of the third hold phase.
     - Row ``core_out`` of ``signoff/vref_core.toml``
   * - ER6
     - Line regulation was 0.42 mV/V on the schematics and 5.97 mV/V with the core extracted, from the reset switch's gate lines coupling unequally onto ``out`` and ``tr``.
     - Costs a factor of ten in line regulation
     - Two VSS shield risers and a guard riser inside each T-switch device make ``out`` and ``tr`` see ``r`` and ``rb`` nearly equally (core layout notes, section Line regulation on the extraction).
     - Row ``line_extracted`` (at most 1.5 mV/V) at every corner
   * - ER7
     - At the sf skew the start-up deck found no operating point; the error named an npn13G2 of the core.
     - The start-up deck does not run at a process skew
     - The floating node was ``por_p`` inside the reset's Schmitt trigger, which only subthreshold leakage set while the reset was at rest. A weak hv NMOS (MR10) holds it at VSS then (power-gating notes).
     - Start-up runs at sf and fs outside CI, recorded in the README

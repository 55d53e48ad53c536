* Start-up of the reference from EN

.include macro.spice
.include drive.spice
.include ../netlist/vref_seq_cosim.spice

* Solve to a relative tolerance of 2e-4
* The whole-macro figures moved by no more than a tenth of their margins from those at 1e-4
* (README, section Simulation time), for a sixth less CPU. The trapezoidal rule, which the
* decks on the transistor-level sequencer use, stopped with "timestep too small" in some runs here.
.option reltol=2e-4

* Tie every node to ground through 1 TOhm
* With the macro off, most analog nodes are held by leakage alone, and once the power gating was
* drawn the operating point failed in the line deck at tt and, under KLU, in the supply and
* dropout decks. A shunt draws at most 1.3 pA, and none is set in the power-down deck.
.option rshunt=1e12

* Record three whole cycles past READY
.tran 10n {ten + 30 * tclk}

.save v(VREF) v(EN) v(READY)
.control
run
wrdata startup.txt v(VREF) v(EN) v(READY)
* Record the run time for the time table
shell sh $ROOT/benches/run_time.sh
.endc

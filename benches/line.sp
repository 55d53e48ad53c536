* VREF at both ends of the supply range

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

.save v(VREF) v(VDD)
.control
alter vvdd dc=1.08
alter ven pulse = [ 0 1.08 1u 5n 5n 1 2 ]
alter vclk pulse = [ 0 1.08 0.5u 5n 5n 0.495u 1u ]
tran 10n 31u
wrdata line_low.txt v(VREF) v(VDD)
destroy all
* reset first, because d_cosim keeps the sequencer's state from the last run
reset
alter vvdd dc=1.32
alter ven pulse = [ 0 1.32 1u 5n 5n 1 2 ]
alter vclk pulse = [ 0 1.32 0.5u 5n 5n 0.495u 1u ]
tran 10n 31u
wrdata line_high.txt v(VREF) v(VDD)
* Record the run time for the time table
shell sh $ROOT/benches/run_time.sh
.endc

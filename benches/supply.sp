* Enabled supply current with the routed sequencer

.include macro.spice
.include drive.spice
.include ../build/flow/vref_seq_routed.spice
.option chgtol=1e-16

* Solve with KLU
* It takes a fifth to a third less CPU than the default solver here, with the same figures.
.option klu

* Tie every node to ground through 1 TOhm
* With the macro off, most analog nodes are held by leakage alone, and once the power gating was
* drawn the operating point failed in the line deck at tt and, under KLU, in the supply and
* dropout decks. A shunt draws at most 1.3 pA, and none is set in the power-down deck.
.option rshunt=1e12

* Solve by the trapezoidal rule to a relative tolerance of 2e-4
.option reltol=2e-4 method=trap

.save i(vvdd) v(READY)
.control
tran 10n 28u
let idd = -i(vvdd)
wrdata supply.txt idd v(READY)
* Record the run time for the time table
shell sh $ROOT/benches/run_time.sh
.endc

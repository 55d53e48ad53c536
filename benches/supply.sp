* Enabled supply current with the routed sequencer

.include macro.spice
.include drive.spice
.include ../build/flow/vref_seq_routed.spice
.option chgtol=1e-16

* Solve with KLU
* It takes a fifth to a third less CPU than the default solver here, with the same
* figures. The startup, tempco, line and loopgain decks keep the default solver,
* because under KLU their operating points failed in some runs.
.option klu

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

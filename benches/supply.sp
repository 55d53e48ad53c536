* Enabled supply current with the routed sequencer

.include macro.spice
.include drive.spice
.include ../build/flow/vref_seq_routed.spice
.option chgtol=1e-16

* Solve with the default solver
* KLU took a fifth to a third less CPU here, but with the power gating drawn its operating
* point, taken with the macro off, failed at tt while the default solver's converged.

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

* Start-up of the reference from EN

.include macro.spice
.include drive.spice
.include ../netlist/vref_seq_cosim.spice

* Solve by the trapezoidal rule to a relative tolerance of 2e-4
* The whole-macro figures moved by no more than a tenth of their margins from those of gear at
* 1e-4 (README, section Simulation time), for about two thirds of the CPU.
.option reltol=2e-4 method=trap

* Record three whole cycles past READY
.tran 10n {ten + 30 * tclk}

.save v(VREF) v(EN) v(READY)
.control
run
wrdata startup.txt v(VREF) v(EN) v(READY)
* Record the run time for the time table
shell sh $ROOT/benches/run_time.sh
.endc

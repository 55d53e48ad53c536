* Start-up of the reference from EN

.include macro.spice
.include drive.spice
.include ../netlist/vref_seq_cosim.spice

.save v(VREF) v(EN) v(READY)
.control
tran 10n 31u
wrdata startup.txt v(VREF) v(EN) v(READY)
* Record the run time for the time table
shell sh $ROOT/benches/run_time.sh
.endc

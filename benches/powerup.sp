* Supply ramp with EN already high

.include macro.spice
.include ../netlist/vref_seq_cosim.spice

* Solve with KLU
* It takes a fifth to a third less CPU than the default solver here, with the same
* figures. The startup, tempco, line and loopgain decks keep the default solver,
* because under KLU their operating points failed in some runs.
.option klu

* Solve by the trapezoidal rule to a relative tolerance of 2e-4
.option reltol=2e-4 method=trap

vvdd VDD 0 PWL(0 0 10u {vdd})
ren VDD EN 1k
vclk clk_src 0 PULSE(0 {vdd} 0.5u 5n 5n 0.495u 1u)
rclk clk_src CLK 1k

* Record three whole cycles past READY, which rises last at the slow corner (35.5 us)
.save v(VREF) v(READY)
.control
tran 10n 48u
wrdata powerup.txt v(VREF) v(READY)
* Record the run time for the time table
shell sh $ROOT/benches/run_time.sh
.endc

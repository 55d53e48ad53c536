* Power-down current with CLK running and EN low

.include macro.spice
.include ../build/flow/vref_seq_routed.spice
.option chgtol=1e-16

* Solve with KLU
* It takes a fifth to a third less CPU than the default solver here, with the same
* figures. The startup, tempco, line and loopgain decks keep the default solver,
* because under KLU their operating points failed in some runs.
.option klu

* Solve by the trapezoidal rule to a relative tolerance of 2e-4
.option reltol=2e-4 method=trap

* supply ramps from zero so every gated node starts discharged
* The record runs to 30 us, so that the power-on reset has finished charging its timer at every
* corner before the last 4 us, over which the current is averaged: at tt a 14 us record still
* held its switching and charging current, 85 nA averaged over 10 us to 14 us.
vvdd VDD 0 PWL(0 0 2u {vdd})
ven en_src 0 0
ren en_src EN 1k
vclk clk_src 0 PULSE(0 {vdd} 0.5u 5n 5n 0.495u 1u)
rclk clk_src CLK 1k

.save i(vvdd) v(READY)
.control
tran 10n 30u
let idd = -i(vvdd)
wrdata shutdown.txt idd v(READY)
* Record the run time for the time table
shell sh $ROOT/benches/run_time.sh
.endc

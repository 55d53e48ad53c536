* Power-down current with CLK running and EN low

.include macro.spice
.include ../build/flow/vref_seq_routed.spice
.option chgtol=1e-16

* Solve with KLU
* It takes a fifth to a third less CPU than the default solver here, with the same
* figures. The startup, tempco, line and loopgain decks keep the default solver,
* because under KLU their operating points failed in some runs.
.option klu

* supply ramps from zero so every gated node starts discharged
vvdd VDD 0 PWL(0 0 2u {vdd})
ven en_src 0 0
ren en_src EN 1k
vclk clk_src 0 PULSE(0 {vdd} 0.5u 5n 5n 0.495u 1u)
rclk clk_src CLK 1k

.save i(vvdd) v(READY)
.control
tran 10n 14u
let idd = -i(vvdd)
wrdata shutdown.txt idd v(READY)
.endc

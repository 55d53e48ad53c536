* Start-up of the drawn macro from its flat extraction

* The macro as drawn, sequencer included, with its next-stage and READY loads
.include ../build/cells/vref.spice
.include next_stage.spice
.include drive.spice
.option chgtol=1e-16

xdut VDD 0 EN CLK VREF READY vref
vcmp VCMP 0 1.2
vcclk cclk 0 PULSE(0 1.2 {tclk/2} 5n 5n {tclk/2-5n} {tclk})
xload VREF ref cclk VCMP 0 next_stage
xref VCMP 0 ref next_stage_supply
xready READY VDD 0 ready_load

* Solve with KLU, by the trapezoidal rule to a relative tolerance of 2e-4
* The flat extraction is a large matrix: with the default solver a run had taken 19 CPU
* minutes without finishing, against 4 under KLU, and its operating point converges under KLU.
.option klu reltol=2e-4 method=trap

* Tie every node to ground through 1 TOhm
* With the macro off, most analog nodes are held by leakage alone, and once the power gating was
* drawn the operating point failed in the line deck at tt and, under KLU, in the supply and
* dropout decks. A shunt draws at most 1.3 pA, and none is set in the power-down deck.
.option rshunt=1e12

.save v(VREF) v(READY) v(VDD)
.control
tran 10n 20u
let half = mean(v(VDD)) / 2

* Write the raw measures to meas.log, so that only the figures below are printed
meas tran ready_at when v(READY)=$&half rise=1 >> meas.log
meas tran vref_mean avg v(VREF) from=16u to=20u >> meas.log
meas tran vref_low min v(VREF) from=16u to=20u >> meas.log
meas tran vref_high max v(VREF) from=16u to=20u >> meas.log

* Figures over the last whole cycle
let ready_us = ready_at * 1e6
let vref_mv = vref_mean * 1e3
let ripple_mv = (vref_high - vref_low) * 1e3
print ready_us vref_mv ripple_mv
wrdata macro_start.txt v(VREF) v(READY)

* Record the run time for the time table
shell sh $ROOT/benches/run_time.sh
.endc

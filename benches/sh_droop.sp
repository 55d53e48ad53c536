* Hold droop of the sample-and-hold stage

.include ../build/cells/vref_sh.spice
.include next_stage.spice

vvdda VDDA 0 {vdd}

* ph3 as the sequencer gives it, high for the 1.5 us hold of each 4 us cycle
* The run starts in a hold, so that VREF and the middle of the stack have a DC point.
vph3 ph3_src 0 PULSE({vdd} 0 1.5u 5n 5n 2.49u 4u)
rph3up ph3_src ph3_up 1k
rph3down ph3_src ph3_down 1k

* OTA output, 620 mV through the hold and 0.3 V above or below for the rest of the cycle
* It moves 100 ns before ph3 rises and 100 ns after ph3 falls, so the step after the
* hold falls inside the droop window, as the reset phase's step does in the macro.
vinup in_up 0 PULSE(0.62 0.92 1.6u 5n 5n 2.295u 4u)
vindown in_down 0 PULSE(0.62 0.32 1.6u 5n 5n 2.295u 4u)

* One stage for each direction
xup VDDA 0 ph3_up in_up vref_up vref_sh
xdown VDDA 0 ph3_down in_down vref_down vref_sh

* Next stage on each, comparator clock held low
vcmp VCMP 0 {vdd}
xloadup vref_up ref_up 0 VCMP 0 next_stage
xrefup VCMP 0 ref_up next_stage_supply
xloaddown vref_down ref_down 0 VCMP 0 next_stage
xrefdown VCMP 0 ref_down next_stage_supply

.control
set num_threads=1
save v(vref_up) v(vref_down) v(ph3_up)
tran 10n 8u

* Second cycle: the hold ends at 5.5 us and the next one starts at 8 us
meas tran up_before find v(vref_up) at=5.495u
meas tran up_start find v(vref_up) at=5.555u
meas tran up_end find v(vref_up) at=7.995u
meas tran down_start find v(vref_down) at=5.555u
meas tran down_end find v(vref_down) at=7.995u
let droop_up_mv = 1000 * abs(up_end - up_start)
let droop_down_mv = 1000 * abs(down_end - down_start)
let droop_mv = droop_up_mv
if droop_down_mv > droop_up_mv
  let droop_mv = droop_down_mv
end
let step_mv = 1000 * (up_start - up_before)
let vref_mv = 1000 * up_start
echo "droop_mv = $&droop_mv"
echo "droop_up_mv = $&droop_up_mv"
echo "droop_down_mv = $&droop_down_mv"
echo "step_mv = $&step_mv"
echo "vref_mv = $&vref_mv"
* Record the run time for the time table
shell sh $ROOT/benches/run_time.sh
.endc

.end

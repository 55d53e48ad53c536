* Core closed by the OTA, ideal bias currents

.include ../build/cells/vref_core.spice
.include ../build/cells/vref_ota.spice

vvdda VDDA 0 {vdd}

* Bias from current sources into diode-connected kit devices
* vbp and vbn are one unit each at 250 nA. vbc copies the bias cell's
* triode-and-cascode replica at about a third of that.
ibp vbp 0 250n
xbp vbp vbp VDDA VDDA sg13_lv_pmos w=2u l=10u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
ibn VDDA vbn 250n
xbn vbn vbn 0 0 sg13_lv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
ibc vbc 0 80n
xbc2 pc vbc VDDA VDDA sg13_lv_pmos w=0.5u l=30u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xbc1 vbc vbc pc VDDA sg13_lv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* Phases, 4 us cycle, through 1 kOhm with 5 ns edges
* As the sequencer gives them: reset for 1 us, amplify for 3 us. ph1 falls 10 ns
* before ph2 rises and rises 10 ns after ph2 falls, so the bench never drives
* both high. The run starts in reset.
vph1 ph1_src 0 PULSE({vdd} 0 0.985u 5n 5n 3u 4u)
rph1 ph1_src ph1 1k
vph2 ph2_src 0 PULSE(0 {vdd} 1u 5n 5n 2.975u 4u)
rph2 ph2_src ph2 1k
vboost boost_src 0 0
rboost boost_src boost 1k

xcore VDDA 0 vbp boost ph1 ph2 inp inn out vref_core
xota VDDA 0 vbn vbp vbc boost inp inn out vref_ota

.control
set num_threads=1
save v(out) v(inp) v(xcore.d1) v(xcore.d8)
tran 10n 12u

* End of the third hold phase and of the third reset
* The deck has no hold stage, so out is read when the sequencer's ph3 would
* fall, 1.5 us after it rises a clock into amplify and 0.5 us before ph2 falls.
meas tran out_v find v(out) at=11.5u
meas tran reset_v find v(out) at=8.95u
meas tran inp_v find v(inp) at=11.5u
meas tran vbe1_v find v(xcore.d1) at=11.5u
meas tran vbe8_v find v(xcore.d8) at=11.5u
meas tran out_first_v find v(out) at=7.5u
let out_mv = 1000 * out_v
let reset_mv = 1000 * reset_v
let inp_mv = 1000 * inp_v
let vbe1_mv = 1000 * vbe1_v
let dvbe_mv = 1000 * (vbe1_v - vbe8_v)
let cycle_step_mv = 1000 * (out_v - out_first_v)
echo "out_mv = $&out_mv"
echo "reset_mv = $&reset_mv"
echo "inp_mv = $&inp_mv"
echo "vbe1_mv = $&vbe1_mv"
echo "dvbe_mv = $&dvbe_mv"
echo "cycle_step_mv = $&cycle_step_mv"
* Record the run time for the time table
shell sh $ROOT/benches/run_time.sh
.endc

.end

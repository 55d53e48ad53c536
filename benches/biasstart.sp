* Bias cell start-up from EN

.include ../build/cells/vref_pgate.spice
.include ../build/cells/vref_bias.spice
.include drive.spice

* Power gating as in the macro, with the sequencer's rail loaded by a capacitor
xpgate VDD 0 EN CLK VDDA VDDD pon clk_g rst_n ready_raw READY vref_pgate
xvddd VDDD 0 cap_cmim w=20u l=20u
rready ready_raw 0 1meg

xbias VDDA 0 vbp vbn vbc vref_bias

* Measured unit source under a cascode, into a diode like the core's
Vunit VDDA su 0
XU1 au vbp su VDDA sg13_lv_pmos w=2u l=10u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XU1c du vbc au VDDA sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XQU du du 0 0 npn13G2 Nx=1 selft=0

* Seven more cascoded units, 22 plain units
XU7 a7 vbp VDDA VDDA sg13_lv_pmos w=2u l=10u ng=1 m=7 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XU7c d7 vbc a7 VDDA sg13_lv_pmos w=2u l=2u ng=1 m=7 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XQ7 d7 d7 0 0 npn13G2 Nx=7 selft=0
XU22 0 vbp VDDA VDDA sg13_lv_pmos w=2u l=10u ng=1 m=22 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Six NMOS unit sinks
XN6 VDDA vbn 0 0 sg13_lv_nmos w=1u l=10u ng=1 m=6 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Replicas of M5 and of the start-up legs M28, M29 and M39, each on sources of its own
* An extracted cell keeps its net names but not its device names, so the legs are read on copies
* that are set to the cell's final node voltages after the transient.
vr5 r5 0 0
XR5 r5 r5 0 0 sg13_lv_nmos w=1u l=5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
vst st 0 0
vr28 r28 0 0
XR28 r28 st 0 0 sg13_hv_nmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
vr29 r29 0 0
XR29 r29 st 0 0 sg13_hv_nmos w=0.3u l=4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
vg g 0 0
vr39 r39 0 0
XR39 r39 g 0 0 sg13_hv_nmos w=2.5u l=1u ng=5 as=0.55p ad=0.55p ps=5.2u pd=5.2u

.control
set num_threads=1
save i(vunit) v(xbias.vbni) v(xbias.vbpi) v(xbias.st) v(xbias.g) v(vbc) v(vbp) @n.xr5.nsg13_lv_nmos[ids] @n.xr28.nsg13_hv_nmos[ids] @n.xr29.nsg13_hv_nmos[ids] @n.xr39.nsg13_hv_nmos[ids]
tran 10n 10u

* Set the replicas to the final node voltages
let final = v(xbias.vbni)[length(time) - 1]
set final = $&final
alter vr5 dc = $final
let final = v(xbias.vbpi)[length(time) - 1]
set final = $&final
alter vr28 dc = $final
let final = v(vbc)[length(time) - 1]
set final = $&final
alter vr29 dc = $final
let final = v(vbp)[length(time) - 1]
set final = $&final
alter vr39 dc = $final
let final = v(xbias.st)[length(time) - 1]
set final = $&final
alter vst dc = $final
let final = v(xbias.g)[length(time) - 1]
set final = $&final
alter vg dc = $final

* Final unit current over the last microsecond, on a 5 ns grid
let iunit = i(vunit)
linearize iunit
let last = length(time) - 1
let ifinal = mean(iunit[last - 200, last])

* Walk back from the end to the last sample outside 1 %
let k = last
while k > 0
  if abs(iunit[k] / ifinal - 1) > 0.01
    break
  end
  let k = k - 1
end

let bias_start_us = (time[k] - 1.0025e-6) * 1e6
echo "bias_start_us = $&bias_start_us"

* Leg current against the branch, on the replicas alone
op
let startup_leg_pct = 100 * (@n.xr28.nsg13_hv_nmos[ids] + @n.xr29.nsg13_hv_nmos[ids] + @n.xr39.nsg13_hv_nmos[ids]) / @n.xr5.nsg13_lv_nmos[ids]
echo "startup_leg_pct = $&startup_leg_pct"
* Record the run time for the time table
shell sh $ROOT/benches/run_time.sh
.endc

.end

* Bias cell unit currents at DC

.include ../build/cells/vref_bias.spice

* Cell on its own supply branch, so that vcell reads the cell's current alone
vvdda VDDA 0 {vdd}
vcell VDDA VDDAC 0
xbias VDDAC 0 vbp vbn vbc vref_bias

* Measured units
* DC sources hold the drains of the measured devices and read their currents.
XU1 au vbp VDDA VDDA sg13_lv_pmos w=2u l=10u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XU1c du vbc au VDDA sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
vdu du 0 0.6
XP1 dp vbp VDDA VDDA sg13_lv_pmos w=2u l=10u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
vdp dp 0 0.4
XN1 dn vbn 0 0 sg13_lv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
vdn dn 0 0.6

* The rest of the load of benches/biasstart.sp
XU7 a7 vbp VDDA VDDA sg13_lv_pmos w=2u l=10u ng=1 m=7 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XU7c d7 vbc a7 VDDA sg13_lv_pmos w=2u l=2u ng=1 m=7 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XQ7 d7 d7 0 0 npn13G2 Nx=7 selft=0
XU21 0 vbp VDDA VDDA sg13_lv_pmos w=2u l=10u ng=1 m=21 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XN5 VDDA vbn 0 0 sg13_lv_nmos w=1u l=10u ng=1 m=5 as=0.34p ad=0.34p ps=2.68u pd=2.68u

.control
set num_threads=1

* Unit currents at the corner's supply
op
let unit_na = i(vdu) * 1e9
let plain_na = i(vdp) * 1e9
let nmos_na = -i(vdn) * 1e9
let cell_ua = i(vcell) * 1e6
let supply = v(VDDA)
let drain_high = supply - 0.3
let drain_cascode = supply - 0.45

* Keep the levels as variables, because each op starts a new plot
set supply = $&supply
set drain_high = $&drain_high
set drain_cascode = $&drain_cascode
print unit_na plain_na nmos_na cell_ua

* Drain of the cascoded unit at VDDA - 0.3 V, 0.4 V and VDDA - 0.45 V
alter vdu dc = $drain_high
op
let unit_high_na = i(vdu) * 1e9
print unit_high_na
alter vdu dc = 0.4
op
let unit_low_na = i(vdu) * 1e9
print unit_low_na
alter vdu dc = $drain_cascode
op
let unit_vsd_v = v(VDDA) - v(au)
let cascode_vsd_v = v(au) - v(du)
print unit_vsd_v cascode_vsd_v

* NMOS unit with its drain at 0.15 V and at VDDA
alter vdn dc = 0.15
op
let nmos_low_na = -i(vdn) * 1e9
print nmos_low_na
alter vdn dc = $supply
op
let nmos_high_na = -i(vdn) * 1e9
print nmos_high_na

* Line from 1.08 V to 1.32 V, drains at 0.6 V and 0.4 V
alter vdu dc = 0.6
alter vdn dc = 0.6
alter vvdda dc = 1.08
op
let unit_108 = i(vdu)
let plain_108 = i(vdp)
set unit_108 = $&unit_108
set plain_108 = $&plain_108
alter vvdda dc = 1.32
op
let unit_line_pct_per_v = (i(vdu) / $unit_108 - 1) / 0.24 * 100
let plain_line_pct_per_v = (i(vdp) / $plain_108 - 1) / 0.24 * 100
print unit_line_pct_per_v plain_line_pct_per_v

* Temperature law from 0 C to 85 C at the corner's supply
* The unit current is fitted as T to the power m by least squares in log-log.
alter vvdda dc = $supply
dc temp 0 85 21.25
let iunit = i(vdu)
compose kelvin values 273.15 294.4 315.65 336.9 358.15
let x = ln(kelvin / 300.15)
let y = ln(iunit)
let tc_exponent = mean((x - mean(x)) * (y - mean(y))) / mean((x - mean(x)) * (x - mean(x)))
let residual = y - mean(y) - tc_exponent * (x - mean(x))
let tc_fit_error_pct = vecmax(abs(residual)) * 100
let unit_0c_na = iunit[0] * 1e9
let unit_21c_na = iunit[1] * 1e9
let unit_43c_na = iunit[2] * 1e9
let unit_64c_na = iunit[3] * 1e9
let unit_85c_na = iunit[4] * 1e9
let ratio_85c_0c = iunit[4] / iunit[0]
print tc_exponent tc_fit_error_pct ratio_85c_0c unit_0c_na unit_21c_na unit_43c_na unit_64c_na unit_85c_na
* Record the run time for the time table
shell sh $ROOT/benches/run_time.sh
.endc

.end

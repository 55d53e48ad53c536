* Output noise estimate of VREF in the hold phase

* This is an estimate. ngspice has no periodic noise analysis, so .noise sees one static
* phase (hold, boost low) with the real bias cell, core, OTA, hold stage and next stage.
* python3 -m vrefmeas noise integrates the VREF density from 10 Hz to 1 GHz and adds the
* sampled kT/C of the hold and the core capacitors. Left out: the noise the sampling folds
* and the offset sampling removes or doubles, the reset and amplify phases as their own
* configurations, the supply, EN and CLK, and the wiring capacitance in the kT/C terms.
* Do not set .option klu in this deck, because KLU breaks .noise.

.include ../build/cells/vref_bias.spice
.include ../build/cells/vref_core.spice
.include ../build/cells/vref_ota.spice
.include ../build/cells/vref_sh.spice
.include next_stage.spice

vvdda VDDA 0 {vdd} ac 1

* Hold phase, boost low
vboost boost 0 0
vph1 ph1 0 0
vph2 ph2 0 {vdd}
vph3 ph3 0 {vdd}

xbias VDDA 0 vbp vbn vbc vref_bias
xcore VDDA 0 vbp boost ph1 ph2 inp N out vref_core
* The OTA's own supply branch reads its current
vota VDDA vdda_ota 0
xota vdda_ota 0 vbn vbp vbc boost inp N out vref_ota
xsh VDDA 0 ph3 out VREF vref_sh

* One NMOS unit on vbn reads the bias unit current
vunit VDDA dunit 0
xunit dunit vbn 0 0 sg13_lv_nmos w=1u l=10u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* DC path of the summing node, as in the loopgain deck
* Keep it noiseless: its 4 uV/rtHz would swamp VREF below 100 Hz, and the macro has no such resistor.
rdc out N 1e9 noisy=0

* Next stage, comparator in reset
vcmp VCMP 0 {vdd}
xload VREF ref 0 VCMP 0 next_stage
xref VCMP 0 ref next_stage_supply

* Poly resistor check, the bias cell's rppd alone
xrcheck rcheck 0 0 rppd w=0.5u l=58.5u m=1 b=10
icheck 0 rcheck dc 0 ac 0

* Capacitor units of the core and the hold stage, for the kT/C terms
xcunit cunit 0 cap_cmim w=5u l=5u m=1
xchalf chalf 0 cap_cmim w=5u l=2.5u m=1
xchold chold 0 cap_cmim w=36u l=36u m=1
icunit 0 cunit dc 0 ac 0
ichalf 0 chalf dc 0 ac 0
ichold 0 chold dc 0 ac 0
rcunit cunit 0 1e12 noisy=0
rchalf chalf 0 1e12 noisy=0
rchold chold 0 1e12 noisy=0

.control
set num_threads=1

* Record the operating point
op
let out_v = v(out)
let n_v = v(N)
let vref_v = v(VREF)
let ota_ua = i(vota) * 1e6
let unit_na = i(vunit) * 1e9
print out_v n_v vref_v ota_ua unit_na > op_hold.txt

* Noise density at VREF
noise v(VREF) vvdda dec 20 10 1e9
setplot previous
wrdata noise_vref.txt onoise_spectrum

* Noise of the lone poly resistor
noise v(rcheck) icheck dec 10 1e3 1e6
setplot previous
wrdata noise_rppd.txt onoise_spectrum inoise_spectrum

* Capacitances from 1 A at 1 MHz and 10 MHz
alter vvdda acmag=0
alter icunit acmag=1
alter ichalf acmag=1
alter ichold acmag=1
ac dec 1 1e6 1e7
wrdata caps.txt v(cunit) v(chalf) v(chold)
* Record the run time for the time table
shell sh $ROOT/benches/run_time.sh
.endc

.end

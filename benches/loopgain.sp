* OTA loop gain in each phase, with the core's diodes, switches and capacitors

.include ../build/cells/vref_bias.spice
.include ../build/cells/vref_core.spice
.include ../build/cells/vref_ota.spice
.include ../build/cells/vref_sh.spice
.include next_stage.spice

vvdda VDDA 0 {vdd}
* static phases, chosen by alterparam
.param reset_phase=1 amplify_phase=0 hold_phase=0
vph1 ph1 0 {vdd*reset_phase}
vph2 ph2 0 {vdd*amplify_phase}
vph3 ph3 0 {vdd*hold_phase}
vboost boost 0 0

xbias VDDA 0 vbp vbn vbc vref_bias
xcore VDDA 0 vbp boost ph1 ph2 inp N out vref_core
xsh VDDA 0 ph3 out VREF vref_sh

* loop opened at the inverting input and closed at DC
* N and the held VREF float at DC, so tera-ohm resistors give the operating point a path to them
xota VDDA 0 vbn vbp vbc boost inp ginn out vref_ota
lout out ginn 1e9
rsum N ginn 1e12
rhold VREF out 1e12
cinject inject ginn 1
vinject inject 0 dc 0 ac 1

* next stage, static
vcmp VCMP 0 1.2
xload VREF ref 0 VCMP 0 next_stage
xref VCMP 0 ref next_stage_supply

.control
ac dec 20 100 1e9
let loop = -v(N)/v(ginn)
wrdata loop_reset.txt loop
destroy all
alterparam reset_phase=0
alterparam amplify_phase=1
reset
ac dec 20 100 1e9
let loop = -v(N)/v(ginn)
wrdata loop_amplify.txt loop
destroy all
alterparam hold_phase=1
reset
ac dec 20 100 1e9
let loop = -v(N)/v(ginn)
wrdata loop_hold.txt loop
.endc

* Enabled supply current with the routed sequencer

.include macro.spice
.include drive.spice
.include ../build/flow/vref_seq_routed.spice
.option chgtol=1e-16

.save i(vvdd) v(READY)
.control
tran 10n 28u
let idd = -i(vvdd)
wrdata supply.txt idd v(READY)
.endc

* Enabled supply current with the gate-level sequencer

.include macro.spice
.include drive.spice
.include ../build/seq/vref_seq_gl.spice
.option chgtol=1e-16

.save i(vvdd) v(READY)
.control
tran 10n 28u
let idd = -i(vvdd)
wrdata supply.txt idd v(READY)
.endc

* VREF at five temperatures from 0 to 85 C

.include macro.spice
.include drive.spice
.include ../netlist/vref_seq_cosim.spice

.save v(VREF)
.control
foreach temperature 0 21.25 42.5 63.75 85
  * reset before each run, because d_cosim keeps the sequencer's state from the last one
  reset
  option temp=$temperature
  tran 10n 28u
  wrdata tempco_{$temperature}.txt v(VREF)
  destroy all
end
.endc

* Duty-cycled 620 mV reference, top level

.subckt vref VDD VSS EN CLK VREF READY

* power gating, enable latch and clock gate
xpgate VDD VSS EN CLK VDDA VDDD pon clk_g rst_n ready_raw READY vref_pgate

* bias
xbias VDDA VSS vbp vbn vbc vref_bias

* switched-capacitor core and its amplifier
xcore VDDA VSS vbp boost ph1 ph2 inp inn out vref_core
xota VDDA VSS vbn vbp vbc boost inp inn out vref_ota

* output sample and hold
xsh VDDA VSS ph3 out VREF vref_sh

* phase and ready sequencer on the logic rail
xseq clk_g rst_n ph1 ph2 ph3 boost ready_raw VDDD VSS vref_seq

* estimated wire loads between blocks
xw1 vbp VSS cparasitic C=30f
xw2 vbn VSS cparasitic C=20f
xw3 vbc VSS cparasitic C=20f
xw4 inp VSS cparasitic C=15f
xw5 out VSS cparasitic C=20f
xw6 ph1 VSS cparasitic C=10f
xw7 ph2 VSS cparasitic C=10f
xw8 ph3 VSS cparasitic C=10f
xw9 boost VSS cparasitic C=10f
xw10 clk_g VSS cparasitic C=10f
xw11 rst_n VSS cparasitic C=5f
xw12 ready_raw VSS cparasitic C=5f
xw13 VDDA VSS cparasitic C=50f
xw14 VDDD VSS cparasitic C=30f
.ends vref

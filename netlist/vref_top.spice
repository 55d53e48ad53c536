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

* wire loads between blocks, from the drawn macro's extraction
* Each is the net's capacitance in build/extracted/vref.spice, to VSS and to inner nets of the
* blocks, less what the blocks' own extractions hold, from python3 -m vrefmeas.wires --spice 0.5
* at commit c4636f8 (signoff extract of signoff/vref_macro.toml and of each block's own
* configuration). LVS compares the drawn macro with this netlist less these lines.
xw1 boost VSS cparasitic C=10.82f
xw2 CLK VSS cparasitic C=0.46f
xw3 clk_g VSS cparasitic C=7.12f
xw4 EN VSS cparasitic C=0.46f
xw5 inn VSS cparasitic C=6.14f
xw6 inp VSS cparasitic C=2.44f
xw7 out VSS cparasitic C=6.78f
xw8 ph1 VSS cparasitic C=6.96f
xw9 ph2 VSS cparasitic C=3.63f
xw10 ph3 VSS cparasitic C=3.61f
xw11 READY VSS cparasitic C=0.57f
xw12 ready_raw VSS cparasitic C=7.59f
xw13 rst_n VSS cparasitic C=5.47f
xw14 vbc VSS cparasitic C=1.48f
xw15 vbn VSS cparasitic C=1.23f
xw16 vbp VSS cparasitic C=19.20f
xw17 VDDA VSS cparasitic C=65.87f
xw18 VDDD VSS cparasitic C=256.59f
xw19 VREF VSS cparasitic C=7.11f

* couplings of 0.5 fF or more between the nets of the top level
xw20 boost out cparasitic C=0.78f
xw21 boost ph1 cparasitic C=0.70f
xw22 boost VDDA cparasitic C=0.57f
xw23 boost VDDD cparasitic C=0.54f
xw24 clk_g rst_n cparasitic C=1.73f
xw25 clk_g VDDD cparasitic C=3.26f
xw26 inn inp cparasitic C=0.90f
xw27 out vbp cparasitic C=0.92f
xw28 ready_raw rst_n cparasitic C=5.56f
xw29 ready_raw VDDD cparasitic C=0.72f
xw30 rst_n VDDA cparasitic C=0.63f
xw31 rst_n VDDD cparasitic C=1.20f
xw32 vbc vbn cparasitic C=1.85f
xw33 vbc vbp cparasitic C=2.95f
xw34 vbn vbp cparasitic C=0.89f
xw35 vbn VDDA cparasitic C=2.24f
xw36 vbp VDDA cparasitic C=1.23f
xw37 vbp VDDD cparasitic C=1.75f
xw38 VDDA VDDD cparasitic C=2.21f
xw39 VDDA VREF cparasitic C=1.09f
.ends vref

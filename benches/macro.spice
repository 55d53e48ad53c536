* Macro under test with its next-stage load

.include ../netlist/vref_top.spice
.include ../build/cells/vref_pgate.spice
.include ../build/cells/vref_bias.spice
.include ../build/cells/vref_core.spice
.include ../build/cells/vref_ota.spice
.include ../build/cells/vref_sh.spice
.include next_stage.spice

xdut VDD 0 EN CLK VREF READY vref

* Bench clock period
.param tclk=1u

* next stage on its own supply, strobed on the bench clock edges to spare time steps
vcmp VCMP 0 1.2
vcclk cclk 0 PULSE(0 1.2 {tclk/2} 5n 5n {tclk/2-5n} {tclk})
xload VREF ref cclk VCMP 0 next_stage
xref VCMP 0 ref next_stage_supply

* READY into a logic input of the always-on domain
xready READY VDD 0 ready_load

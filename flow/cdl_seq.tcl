# Sequencer CDL from the gate-level netlist

set platform $::env(FLOW_HOME)/platforms/ihp-sg13g2
set kit      $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
set out      $::env(SEQ_OUT)

# Load technology and cells
read_lef $platform/lef/sg13g2_tech.lef
read_lef $platform/lef/sg13g2_stdcell.lef
read_liberty $::env(SEQ_LIBERTY)

# Link the netlist
read_verilog $out/vref_seq_gl.v
link_design vref_seq

# Tie every cell to the logic rail
add_global_connection -net VDDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect

write_cdl -masters $kit/cdl/sg13g2_stdcell.cdl $out/vref_seq.cdl

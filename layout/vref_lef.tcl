# Macro abstract

# Read the drawn macro as it is
gds readonly true
gds read $::env(GDS)
load vref
select top cell

# Make the top cell's pin labels ports
port makeall
foreach {pin use class} {VDD power inout VSS ground inout EN signal input CLK signal input VREF signal output READY signal output} {
    port $pin use $use
    port $pin class $class
}

# Write every other shape as an obstruction
lef write $::env(LEF) -hide
quit -noprompt

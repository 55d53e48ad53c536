* Two blocks joined by one wire, for the wire-load tests

.subckt vref VDD VSS A
xa VDD VSS n vref_a
xb VDD VSS n A vref_b
xw1 n VSS cparasitic C=1f
.ends vref

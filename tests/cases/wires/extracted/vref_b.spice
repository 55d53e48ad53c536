* vref_b, written here for the wire-load tests
.subckt vref_b VDD VSS in o
Cw0 in VSS 1e-15
.ends vref_b

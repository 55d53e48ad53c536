* vref_a, written here for the wire-load tests
.subckt vref_a VDD VSS OUT
Cw0 OUT VSS 2e-15
Cw1 OUT inner 0.2e-15
.ends vref_a

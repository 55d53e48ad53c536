* vref, written here for the wire-load tests: the blocks' capacitance and the wire's
.subckt vref VDD VSS A
C0 n VSS 5e-15
C1 n a 0.6e-15
C2 xa_inner N 0.5e-15
.ends vref

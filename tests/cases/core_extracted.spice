* Cut-down extracted vref_core for the model fit tests
.subckt vref_core VDDA VSS vbp boost ph1 ph2 inp inn out
X0 inn bf cap_cmim l=5u w=5u
X1 inn bf cap_cmim l=5u w=5u
X2 inn ba cap_cmim l=5u w=5u
X3 inn ba cap_cmim l=2.5u
+ w=5u
X4 inn bb cap_cmim l=5u w=5u
X5 VSS VSS cap_cmim l=5u w=5u
X6 VDDA vbp d1 VDDA sg13_lv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=10u
X7 d1 vbp VDDA VDDA sg13_lv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=10u
X8 VDDA vbp d8 VDDA sg13_lv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=10u
X9 VDDA vbp inp VDDA sg13_lv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=10u
X10 VDDA vbp rb1 VDDA sg13_lv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=10u
X11 d1 d1 VSS VSS npn13G2 nx=1 selft=0
X12 d1 d1 VSS VSS npn13G2 nx=1 selft=0
X13 d8 d8 VSS VSS npn13G2 nx=1 selft=0
X14 inp inp VSS VSS npn13G2 nx=1 selft=0
Cw1 VSS inn 50f
Cw2 bb inn 2.5e-15
Cw3 inn bf 1e-15
Cw4 inn out 4a
Cw5 VDDA d1 1f
.ends vref_core

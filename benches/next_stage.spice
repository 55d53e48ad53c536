* Next-stage load: VREF's 2 pF and a dynamic comparator

.subckt next_stage in ref clk VCC VSS

* load capacitor on VREF
xcl in VSS cap_cmim w=36u l=36u

* StrongARM comparator on its own supply
xtail tail clk VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xin1 x1 in tail VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xin2 x2 ref tail VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xln1 outm outp x1 VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xln2 outp outm x2 VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlp1 outm outp VCC VCC sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlp2 outp outm VCC VCC sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrs1 outm clk VCC VCC sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrs2 outp clk VCC VCC sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrs3 x1 clk VCC VCC sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrs4 x2 clk VCC VCC sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* output inverters as the comparator's own load
xip1 qp outp VCC VCC sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xin3 qp outp VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xip2 qm outm VCC VCC sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xin4 qm outm VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
.ends next_stage

* Comparator supply, clock and threshold
.subckt next_stage_supply VCC VSS ref
* threshold divider near VREF on the comparator's own supply
xr1 VCC ref VSS rppd w=0.5u l=20u m=1 b=0
xr2 ref VSS VSS rppd w=0.5u l=20u m=1 b=0
xcr ref VSS cap_cmim w=10u l=10u
.ends next_stage_supply

* READY's next stage: a kit logic input on VDD at the end of a short wire
.subckt ready_load in VDD VSS
xwire in VSS cparasitic C=5f
xin out in VDD VSS sg13g2_buf_1
.ends ready_load

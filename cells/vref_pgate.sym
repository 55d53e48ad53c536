v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -20 80 160 {}
T {@symname} -70 165 0 0 0.25 0.25 {}
T {@name} -70 -35 0 0 0.25 0.25 {}
L 4 80 0 100 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=VDD dir=inout}
T {VDD} 75 -5 0 1 0.2 0.2 {}
L 4 80 20 100 20 {}
B 5 97.5 17.5 102.5 22.5 {name=VSS dir=inout}
T {VSS} 75 15 0 1 0.2 0.2 {}
L 4 -80 0 -100 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=EN dir=in}
T {EN} -75 -5 0 0 0.2 0.2 {}
L 4 -80 20 -100 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=CLK dir=in}
T {CLK} -75 15 0 0 0.2 0.2 {}
L 4 80 40 100 40 {}
B 5 97.5 37.5 102.5 42.5 {name=VDDA dir=out}
T {VDDA} 75 35 0 1 0.2 0.2 {}
L 4 80 60 100 60 {}
B 5 97.5 57.5 102.5 62.5 {name=VDDD dir=out}
T {VDDD} 75 55 0 1 0.2 0.2 {}
L 4 80 80 100 80 {}
B 5 97.5 77.5 102.5 82.5 {name=pon dir=out}
T {pon} 75 75 0 1 0.2 0.2 {}
L 4 80 100 100 100 {}
B 5 97.5 97.5 102.5 102.5 {name=clk_g dir=out}
T {clk_g} 75 95 0 1 0.2 0.2 {}
L 4 80 120 100 120 {}
B 5 97.5 117.5 102.5 122.5 {name=rst_n dir=out}
T {rst_n} 75 115 0 1 0.2 0.2 {}
L 4 -80 40 -100 40 {}
B 5 -102.5 37.5 -97.5 42.5 {name=ready_raw dir=in}
T {ready_raw} -75 35 0 0 0.2 0.2 {}
L 4 80 140 100 140 {}
B 5 97.5 137.5 102.5 142.5 {name=READY dir=out}
T {READY} 75 135 0 1 0.2 0.2 {}

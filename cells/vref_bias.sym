v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -20 80 100 {}
T {@symname} -70 105 0 0 0.25 0.25 {}
T {@name} -70 -35 0 0 0.25 0.25 {}
L 4 80 0 100 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=VDDA dir=inout}
T {VDDA} 75 -5 0 1 0.2 0.2 {}
L 4 80 20 100 20 {}
B 5 97.5 17.5 102.5 22.5 {name=VSS dir=inout}
T {VSS} 75 15 0 1 0.2 0.2 {}
L 4 80 40 100 40 {}
B 5 97.5 37.5 102.5 42.5 {name=vbp dir=out}
T {vbp} 75 35 0 1 0.2 0.2 {}
L 4 80 60 100 60 {}
B 5 97.5 57.5 102.5 62.5 {name=vbn dir=out}
T {vbn} 75 55 0 1 0.2 0.2 {}
L 4 80 80 100 80 {}
B 5 97.5 77.5 102.5 82.5 {name=vbc dir=out}
T {vbc} 75 75 0 1 0.2 0.2 {}

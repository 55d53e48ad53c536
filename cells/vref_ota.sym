v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -20 80 120 {}
T {@symname} -70 125 0 0 0.25 0.25 {}
T {@name} -70 -35 0 0 0.25 0.25 {}
L 4 80 0 100 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=VDDA dir=inout}
T {VDDA} 75 -5 0 1 0.2 0.2 {}
L 4 80 20 100 20 {}
B 5 97.5 17.5 102.5 22.5 {name=VSS dir=inout}
T {VSS} 75 15 0 1 0.2 0.2 {}
L 4 -80 0 -100 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=vbn dir=in}
T {vbn} -75 -5 0 0 0.2 0.2 {}
L 4 -80 20 -100 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=vbp dir=in}
T {vbp} -75 15 0 0 0.2 0.2 {}
L 4 -80 40 -100 40 {}
B 5 -102.5 37.5 -97.5 42.5 {name=vbc dir=in}
T {vbc} -75 35 0 0 0.2 0.2 {}
L 4 -80 60 -100 60 {}
B 5 -102.5 57.5 -97.5 62.5 {name=boost dir=in}
T {boost} -75 55 0 0 0.2 0.2 {}
L 4 -80 80 -100 80 {}
B 5 -102.5 77.5 -97.5 82.5 {name=inp dir=in}
T {inp} -75 75 0 0 0.2 0.2 {}
L 4 -80 100 -100 100 {}
B 5 -102.5 97.5 -97.5 102.5 {name=inn dir=in}
T {inn} -75 95 0 0 0.2 0.2 {}
L 4 80 40 100 40 {}
B 5 97.5 37.5 102.5 42.5 {name=out dir=out}
T {out} 75 35 0 1 0.2 0.2 {}

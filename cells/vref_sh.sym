v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -20 80 60 {}
T {@symname} -70 65 0 0 0.25 0.25 {}
T {@name} -70 -35 0 0 0.25 0.25 {}
L 4 80 0 100 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=VDDA dir=inout}
T {VDDA} 75 -5 0 1 0.2 0.2 {}
L 4 80 20 100 20 {}
B 5 97.5 17.5 102.5 22.5 {name=VSS dir=inout}
T {VSS} 75 15 0 1 0.2 0.2 {}
L 4 -80 0 -100 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=ph3 dir=in}
T {ph3} -75 -5 0 0 0.2 0.2 {}
L 4 -80 20 -100 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=in dir=in}
T {in} -75 15 0 0 0.2 0.2 {}
L 4 80 40 100 40 {}
B 5 97.5 37.5 102.5 42.5 {name=VREF dir=out}
T {VREF} 75 35 0 1 0.2 0.2 {}

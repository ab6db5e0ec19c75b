v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -20 80 -20 80 180 -80 180 -80 -20 {}
T {@symname} 0 -40 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 185 0 0 0.2 0.2 {hcenter=true}
B 5 -102.5 -2.5 -97.5 2.5 {name=VDDA dir=in}
L 4 -100 0 -80 0 {}
T {VDDA} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=VSS dir=in}
L 4 -100 20 -80 20 {}
T {VSS} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=INP dir=in}
L 4 -100 60 -80 60 {}
T {INP} -75 54 0 0 0.2 0.2 {}
B 5 -102.5 77.5 -97.5 82.5 {name=INN dir=in}
L 4 -100 80 -80 80 {}
T {INN} -75 74 0 0 0.2 0.2 {}
B 5 -102.5 117.5 -97.5 122.5 {name=CLKC dir=in}
L 4 -100 120 -80 120 {}
T {CLKC} -75 114 0 0 0.2 0.2 {}
B 5 97.5 57.5 102.5 62.5 {name=INTP dir=inout}
L 4 80 60 100 60 {}
T {INTP} 75 54 0 1 0.2 0.2 {}
B 5 97.5 77.5 102.5 82.5 {name=INTN dir=inout}
L 4 80 80 100 80 {}
T {INTN} 75 74 0 1 0.2 0.2 {}
B 5 97.5 117.5 102.5 122.5 {name=RGP dir=out}
L 4 80 120 100 120 {}
T {RGP} 75 114 0 1 0.2 0.2 {}
B 5 97.5 137.5 102.5 142.5 {name=RGN dir=out}
L 4 80 140 100 140 {}
T {RGN} 75 134 0 1 0.2 0.2 {}

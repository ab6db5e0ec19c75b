v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -20 80 -20 80 160 -80 160 -80 -20 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=VDDA dir=inout}
L 4 -100 0 -80 0 {}
T {VDDA} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=VSS dir=inout}
L 4 -100 20 -80 20 {}
T {VSS} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=SAMPLE dir=in}
L 4 -100 40 -80 40 {}
T {SAMPLE} -75 34 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=VIN dir=in}
L 4 -100 60 -80 60 {}
T {VIN} -75 54 0 0 0.2 0.2 {}
B 5 -102.5 77.5 -97.5 82.5 {name=VIN_X dir=in}
L 4 -100 80 -80 80 {}
T {VIN_X} -75 74 0 0 0.2 0.2 {}
B 5 97.5 97.5 102.5 102.5 {name=VOUT dir=inout}
L 4 80 100 100 100 {}
T {VOUT} 75 94 0 1 0.2 0.2 {}
B 5 97.5 117.5 102.5 122.5 {name=BOOST dir=out}
L 4 80 120 100 120 {}
T {BOOST} 75 114 0 1 0.2 0.2 {}
T {bootswitch} -80 -45 0 0 0.3 0.3 {}
T {@name} -80 165 0 0 0.2 0.2 {}

v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -20 80 -20 80 60 -80 60 -80 -20 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=VREF dir=inout}
L 4 -100 0 -80 0 {}
T {VREF} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=VSS dir=inout}
L 4 -100 20 -80 20 {}
T {VSS} -75 14 0 0 0.2 0.2 {}
T {vref_decap} -80 -45 0 0 0.3 0.3 {}
T {@name} -80 65 0 0 0.2 0.2 {}

v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -20 80 -20 80 80 -80 80 -80 -20 {}
T {@symname} 0 -40 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 85 0 0 0.2 0.2 {hcenter=true}
B 5 -102.5 -2.5 -97.5 2.5 {name=VDDA dir=in}
L 4 -100 0 -80 0 {}
T {VDDA} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=VSS dir=in}
L 4 -100 20 -80 20 {}
T {VSS} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=RGP dir=in}
L 4 -100 40 -80 40 {}
T {RGP} -75 34 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=RGN dir=in}
L 4 -100 60 -80 60 {}
T {RGN} -75 54 0 0 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=OUTP dir=out}
L 4 80 0 100 0 {}
T {OUTP} 75 -6 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=OUTN dir=out}
L 4 80 20 100 20 {}
T {OUTN} 75 14 0 1 0.2 0.2 {}

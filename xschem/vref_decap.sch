v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p100 lab=VREF}
C {iopin.sym} -400 -360 0 0 {name=p101 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1
l=5u
w=100u
ng=10
m=18
model=sg13_lv_pmos
spiceprefix=X}
N 20 -30 20 -50 {lab=VREF}
C {lab_pin.sym} 20 -50 0 0 {name=l1 sig_type=std_logic lab=VREF}
N -20 0 -40 0 {lab=VSS}
C {lab_pin.sym} -40 0 0 0 {name=l2 sig_type=std_logic lab=VSS}
N 20 30 20 50 {lab=VREF}
C {lab_pin.sym} 20 50 0 0 {name=l3 sig_type=std_logic lab=VREF}
N 20 0 40 0 {lab=VREF}
C {lab_pin.sym} 40 0 2 0 {name=l4 sig_type=std_logic lab=VREF}
T {9,000 um2 of gate, PMOS for low gate leakage} -60 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 0 0 0 {name=M2
l=5u
w=100u
ng=10
m=18
model=sg13_lv_pmos
spiceprefix=X}
N 240 -30 240 -50 {lab=VREF}
C {lab_pin.sym} 240 -50 0 0 {name=l5 sig_type=std_logic lab=VREF}
N 200 0 180 0 {lab=VSS}
C {lab_pin.sym} 180 0 0 0 {name=l6 sig_type=std_logic lab=VSS}
N 240 30 240 50 {lab=VREF}
C {lab_pin.sym} 240 50 0 0 {name=l7 sig_type=std_logic lab=VREF}
N 240 0 260 0 {lab=VREF}
C {lab_pin.sym} 260 0 2 0 {name=l8 sig_type=std_logic lab=VREF}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 0 0 0 {name=M3
l=5u
w=100u
ng=10
m=18
model=sg13_lv_pmos
spiceprefix=X}
N 460 -30 460 -50 {lab=VREF}
C {lab_pin.sym} 460 -50 0 0 {name=l9 sig_type=std_logic lab=VREF}
N 420 0 400 0 {lab=VSS}
C {lab_pin.sym} 400 0 0 0 {name=l10 sig_type=std_logic lab=VSS}
N 460 30 460 50 {lab=VREF}
C {lab_pin.sym} 460 50 0 0 {name=l11 sig_type=std_logic lab=VREF}
N 460 0 480 0 {lab=VREF}
C {lab_pin.sym} 480 0 2 0 {name=l12 sig_type=std_logic lab=VREF}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 0 0 0 {name=M4
l=5u
w=100u
ng=10
m=18
model=sg13_lv_pmos
spiceprefix=X}
N 680 -30 680 -50 {lab=VREF}
C {lab_pin.sym} 680 -50 0 0 {name=l13 sig_type=std_logic lab=VREF}
N 640 0 620 0 {lab=VSS}
C {lab_pin.sym} 620 0 0 0 {name=l14 sig_type=std_logic lab=VSS}
N 680 30 680 50 {lab=VREF}
C {lab_pin.sym} 680 50 0 0 {name=l15 sig_type=std_logic lab=VREF}
N 680 0 700 0 {lab=VREF}
C {lab_pin.sym} 700 0 2 0 {name=l16 sig_type=std_logic lab=VREF}
T {Four 9,000 um2 PMOS in inversion, 36,000 um2 in all, so that 400 pF holds at ss and 105 C.} -400 -520 0 0 0.3 0.3 {}
T {PMOS leaks about a sixth of the gate current of an NMOS of the same area at 105 C.} -400 -490 0 0 0.3 0.3 {}
T {Fingers of 10 um x 5 um keep the channel resistance of the array below 1 ohm.} -400 -460 0 0 0.3 0.3 {}

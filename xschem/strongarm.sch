v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {StrongARM core} 0 -760 0 0 0.5 0.5 {}
T {reset of the regeneration nodes, 1u: precharges RGP/RGN within the 1.95 ns low phase at ss_cold} -80 -700 0 0 0.2 0.2 {}
T {PMOS latch, 2u ng=2: larger pairs load RGP/RGN and gave no faster regeneration at ss_cold} 520 -700 0 0 0.2 0.2 {}
T {NMOS latch, 2u ng=2: matches the PMOS pair for a symmetric trip} 520 -480 0 0 0.2 0.2 {}
T {reset of the integration nodes, 1u: restores INTP/INTN and the trim bank within the low phase} -80 -480 0 0 0.2 0.2 {}
T {input pair, 20u ng=10: its current sets the integration time at ss_cold with the top plates at 0.575 V; 8u took 1.63 ns to the buffered output there} 200 -260 0 0 0.2 0.2 {}
T {tail, 30u ng=10: scaled with the input pair, so the pair keeps its Vgs at ss_cold} 200 -60 0 0 0.2 0.2 {}
T {estimated wire loads} 900 -260 0 0 0.2 0.2 {}
C {ipin.sym} -200 -600 0 0 {name=p1 lab=VDDA}
C {ipin.sym} -200 -570 0 0 {name=p2 lab=VSS}
C {ipin.sym} -200 -540 0 0 {name=p3 lab=INP}
C {ipin.sym} -200 -510 0 0 {name=p4 lab=INN}
C {ipin.sym} -200 -480 0 0 {name=p5 lab=CLKC}
C {iopin.sym} -200 -440 0 0 {name=p6 lab=INTP}
C {iopin.sym} -200 -410 0 0 {name=p7 lab=INTN}
C {opin.sym} -200 -370 0 0 {name=p8 lab=RGP}
C {opin.sym} -200 -340 0 0 {name=p9 lab=RGN}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -620 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -620 0 0 {name=l1 lab=CLKC}
C {lab_pin.sym} 20 -650 0 0 {name=l2 lab=VDDA}
C {lab_pin.sym} 20 -620 0 0 {name=l3 lab=VDDA}
C {lab_pin.sym} 20 -590 0 0 {name=l4 lab=RGP}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -620 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -620 0 0 {name=l5 lab=CLKC}
C {lab_pin.sym} 220 -650 0 0 {name=l6 lab=VDDA}
C {lab_pin.sym} 220 -620 0 0 {name=l7 lab=VDDA}
C {lab_pin.sym} 220 -590 0 0 {name=l8 lab=RGN}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -620 0 0 {name=M5 l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -620 0 0 {name=l9 lab=RGN}
C {lab_pin.sym} 420 -650 0 0 {name=l10 lab=VDDA}
C {lab_pin.sym} 420 -620 0 0 {name=l11 lab=VDDA}
C {lab_pin.sym} 420 -590 0 0 {name=l12 lab=RGP}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -620 0 0 {name=M6 l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -620 0 0 {name=l13 lab=RGP}
C {lab_pin.sym} 620 -650 0 0 {name=l14 lab=VDDA}
C {lab_pin.sym} 620 -620 0 0 {name=l15 lab=VDDA}
C {lab_pin.sym} 620 -590 0 0 {name=l16 lab=RGN}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -400 0 0 {name=M3 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -400 0 0 {name=l17 lab=RGN}
C {lab_pin.sym} 420 -430 0 0 {name=l18 lab=RGP}
C {lab_pin.sym} 420 -400 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 420 -370 0 0 {name=l20 lab=INTP}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -400 0 0 {name=M4 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -400 0 0 {name=l21 lab=RGP}
C {lab_pin.sym} 620 -430 0 0 {name=l22 lab=RGN}
C {lab_pin.sym} 620 -400 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 620 -370 0 0 {name=l24 lab=INTN}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -400 0 0 {name=l25 lab=CLKC}
C {lab_pin.sym} 20 -430 0 0 {name=l26 lab=VDDA}
C {lab_pin.sym} 20 -400 0 0 {name=l27 lab=VDDA}
C {lab_pin.sym} 20 -370 0 0 {name=l28 lab=INTP}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -400 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -400 0 0 {name=l29 lab=CLKC}
C {lab_pin.sym} 220 -430 0 0 {name=l30 lab=VDDA}
C {lab_pin.sym} 220 -400 0 0 {name=l31 lab=VDDA}
C {lab_pin.sym} 220 -370 0 0 {name=l32 lab=INTN}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -200 0 0 {name=M1 l=0.13u w=20u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -200 0 0 {name=l33 lab=INP}
C {lab_pin.sym} 420 -230 0 0 {name=l34 lab=INTP}
C {lab_pin.sym} 420 -200 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 420 -170 0 0 {name=l36 lab=TAIL}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -200 0 0 {name=M2 l=0.13u w=20u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -200 0 0 {name=l37 lab=INN}
C {lab_pin.sym} 620 -230 0 0 {name=l38 lab=INTN}
C {lab_pin.sym} 620 -200 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 620 -170 0 0 {name=l40 lab=TAIL}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -20 0 0 {name=M0 l=0.13u w=30u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 -20 0 0 {name=l41 lab=CLKC}
C {lab_pin.sym} 520 -50 0 0 {name=l42 lab=TAIL}
C {lab_pin.sym} 520 -20 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 520 10 0 0 {name=l44 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 900 -200 0 0 {name=C1 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 900 -230 0 0 {name=l45 lab=INTP}
C {lab_pin.sym} 900 -170 0 0 {name=l46 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1000 -200 0 0 {name=C2 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 1000 -230 0 0 {name=l47 lab=INTN}
C {lab_pin.sym} 1000 -170 0 0 {name=l48 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1100 -200 0 0 {name=C3 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1100 -230 0 0 {name=l49 lab=RGP}
C {lab_pin.sym} 1100 -170 0 0 {name=l50 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1200 -200 0 0 {name=C4 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1200 -230 0 0 {name=l51 lab=RGN}
C {lab_pin.sym} 1200 -170 0 0 {name=l52 lab=VSS}

v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Output SR latch} 0 -760 0 0 0.5 0.5 {}
T {Inverters isolate RGP/RGN from the latch state, so the StrongARM sees the same load after either decision.} 0 -700 0 0 0.2 0.2 {}
T {inverters, 1.5u/0.5u: trip above mid-rail and load RGP/RGN lightly} 0 -660 0 0 0.2 0.2 {}
T {NOR latch, 2u series PMOS and 0.5u NMOS: holds the decision while CLKC is low} 420 -660 0 0 0.2 0.2 {}
T {estimated wire loads to the logic} 900 -260 0 0 0.2 0.2 {}
C {ipin.sym} -200 -600 0 0 {name=p1 lab=VDDA}
C {ipin.sym} -200 -570 0 0 {name=p2 lab=VSS}
C {ipin.sym} -200 -540 0 0 {name=p3 lab=RGP}
C {ipin.sym} -200 -510 0 0 {name=p4 lab=RGN}
C {opin.sym} -200 -470 0 0 {name=p5 lab=OUTP}
C {opin.sym} -200 -440 0 0 {name=p6 lab=OUTN}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -600 0 0 {name=MP1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -600 0 0 {name=l1 lab=RGP}
C {lab_pin.sym} 20 -630 0 0 {name=l2 lab=VDDA}
C {lab_pin.sym} 20 -600 0 0 {name=l3 lab=VDDA}
C {lab_pin.sym} 20 -570 0 0 {name=l4 lab=SETP}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -480 0 0 {name=MN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -480 0 0 {name=l5 lab=RGP}
C {lab_pin.sym} 20 -510 0 0 {name=l6 lab=SETP}
C {lab_pin.sym} 20 -480 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 -450 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -600 0 0 {name=MP2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -600 0 0 {name=l9 lab=RGN}
C {lab_pin.sym} 220 -630 0 0 {name=l10 lab=VDDA}
C {lab_pin.sym} 220 -600 0 0 {name=l11 lab=VDDA}
C {lab_pin.sym} 220 -570 0 0 {name=l12 lab=SETN}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -480 0 0 {name=MN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 -480 0 0 {name=l13 lab=RGN}
C {lab_pin.sym} 220 -510 0 0 {name=l14 lab=SETN}
C {lab_pin.sym} 220 -480 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 220 -450 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -600 0 0 {name=MP3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -600 0 0 {name=l17 lab=SETP}
C {lab_pin.sym} 420 -630 0 0 {name=l18 lab=VDDA}
C {lab_pin.sym} 420 -600 0 0 {name=l19 lab=VDDA}
C {lab_pin.sym} 420 -570 0 0 {name=l20 lab=STACKN}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -480 0 0 {name=MP4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -480 0 0 {name=l21 lab=OUTP}
C {lab_pin.sym} 420 -510 0 0 {name=l22 lab=STACKN}
C {lab_pin.sym} 420 -480 0 0 {name=l23 lab=VDDA}
C {lab_pin.sym} 420 -450 0 0 {name=l24 lab=OUTN}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -360 0 0 {name=MN3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -360 0 0 {name=l25 lab=SETP}
C {lab_pin.sym} 420 -390 0 0 {name=l26 lab=OUTN}
C {lab_pin.sym} 420 -360 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 420 -330 0 0 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -240 0 0 {name=MN4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -240 0 0 {name=l29 lab=OUTP}
C {lab_pin.sym} 420 -270 0 0 {name=l30 lab=OUTN}
C {lab_pin.sym} 420 -240 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 420 -210 0 0 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -600 0 0 {name=MP5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -600 0 0 {name=l33 lab=SETN}
C {lab_pin.sym} 620 -630 0 0 {name=l34 lab=VDDA}
C {lab_pin.sym} 620 -600 0 0 {name=l35 lab=VDDA}
C {lab_pin.sym} 620 -570 0 0 {name=l36 lab=STACKP}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -480 0 0 {name=MP6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -480 0 0 {name=l37 lab=OUTN}
C {lab_pin.sym} 620 -510 0 0 {name=l38 lab=STACKP}
C {lab_pin.sym} 620 -480 0 0 {name=l39 lab=VDDA}
C {lab_pin.sym} 620 -450 0 0 {name=l40 lab=OUTP}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -360 0 0 {name=MN5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -360 0 0 {name=l41 lab=SETN}
C {lab_pin.sym} 620 -390 0 0 {name=l42 lab=OUTP}
C {lab_pin.sym} 620 -360 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 620 -330 0 0 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -240 0 0 {name=MN6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -240 0 0 {name=l45 lab=OUTN}
C {lab_pin.sym} 620 -270 0 0 {name=l46 lab=OUTP}
C {lab_pin.sym} 620 -240 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 620 -210 0 0 {name=l48 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 900 -200 0 0 {name=C1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 900 -230 0 0 {name=l49 lab=OUTP}
C {lab_pin.sym} 900 -170 0 0 {name=l50 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1000 -200 0 0 {name=C2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1000 -230 0 0 {name=l51 lab=OUTN}
C {lab_pin.sym} 1000 -170 0 0 {name=l52 lab=VSS}

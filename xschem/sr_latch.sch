v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Output SR latch} 0 -760 0 0 0.5 0.5 {}
T {Inverters isolate RGP/RGN from the latch state, so the StrongARM sees the same load after either decision.} 0 -720 0 0 0.2 0.2 {}
T {Each output is driven straight from its decision. The other output is cleared one inverter earlier, so the logic never sees both outputs high.} 0 -700 0 0 0.2 0.2 {}
T {inverters, 1.5u/0.5u: trip above mid-rail and load RGP/RGN lightly} 0 -660 0 0 0.2 0.2 {}
T {Smaller inverters speed up regeneration but move the trim step, which depends on the load on RGP/RGN.} 0 -680 0 0 0.2 0.2 {}
T {second inverters, 0.3u/1u: low trip, so SETPB/SETNB fall early} 400 -660 0 0 0.2 0.2 {}
T {output drivers, 2u pull-up for the output load, 1.25u pull-down to clear the other output first} 800 -660 0 0 0.2 0.2 {}
T {keeper, 0.5u/0.15u: holds the decision while CLKC is low, weak against the drivers} 800 -300 0 0 0.2 0.2 {}
T {estimated wire loads to the logic} 1300 -260 0 0 0.2 0.2 {}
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
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -600 0 0 {name=MP3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -600 0 0 {name=l17 lab=SETP}
C {lab_pin.sym} 420 -630 0 0 {name=l18 lab=VDDA}
C {lab_pin.sym} 420 -600 0 0 {name=l19 lab=VDDA}
C {lab_pin.sym} 420 -570 0 0 {name=l20 lab=SETPB}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -480 0 0 {name=MN3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -480 0 0 {name=l21 lab=SETP}
C {lab_pin.sym} 420 -510 0 0 {name=l22 lab=SETPB}
C {lab_pin.sym} 420 -480 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 420 -450 0 0 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -600 0 0 {name=MP4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -600 0 0 {name=l25 lab=SETN}
C {lab_pin.sym} 620 -630 0 0 {name=l26 lab=VDDA}
C {lab_pin.sym} 620 -600 0 0 {name=l27 lab=VDDA}
C {lab_pin.sym} 620 -570 0 0 {name=l28 lab=SETNB}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -480 0 0 {name=MN4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -480 0 0 {name=l29 lab=SETN}
C {lab_pin.sym} 620 -510 0 0 {name=l30 lab=SETNB}
C {lab_pin.sym} 620 -480 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 620 -450 0 0 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -600 0 0 {name=MP5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 -600 0 0 {name=l33 lab=SETPB}
C {lab_pin.sym} 820 -630 0 0 {name=l34 lab=VDDA}
C {lab_pin.sym} 820 -600 0 0 {name=l35 lab=VDDA}
C {lab_pin.sym} 820 -570 0 0 {name=l36 lab=OUTP}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -480 0 0 {name=MN5 l=0.13u w=1.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 -480 0 0 {name=l37 lab=SETN}
C {lab_pin.sym} 820 -510 0 0 {name=l38 lab=OUTP}
C {lab_pin.sym} 820 -480 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 820 -450 0 0 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -600 0 0 {name=MP6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -600 0 0 {name=l41 lab=SETNB}
C {lab_pin.sym} 1020 -630 0 0 {name=l42 lab=VDDA}
C {lab_pin.sym} 1020 -600 0 0 {name=l43 lab=VDDA}
C {lab_pin.sym} 1020 -570 0 0 {name=l44 lab=OUTN}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -480 0 0 {name=MN6 l=0.13u w=1.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -480 0 0 {name=l45 lab=SETP}
C {lab_pin.sym} 1020 -510 0 0 {name=l46 lab=OUTN}
C {lab_pin.sym} 1020 -480 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 1020 -450 0 0 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -240 0 0 {name=MP7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 -240 0 0 {name=l49 lab=OUTN}
C {lab_pin.sym} 820 -270 0 0 {name=l50 lab=VDDA}
C {lab_pin.sym} 820 -240 0 0 {name=l51 lab=VDDA}
C {lab_pin.sym} 820 -210 0 0 {name=l52 lab=OUTP}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -120 0 0 {name=MN7 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 -120 0 0 {name=l53 lab=OUTN}
C {lab_pin.sym} 820 -150 0 0 {name=l54 lab=OUTP}
C {lab_pin.sym} 820 -120 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 820 -90 0 0 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -240 0 0 {name=MP8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -240 0 0 {name=l57 lab=OUTP}
C {lab_pin.sym} 1020 -270 0 0 {name=l58 lab=VDDA}
C {lab_pin.sym} 1020 -240 0 0 {name=l59 lab=VDDA}
C {lab_pin.sym} 1020 -210 0 0 {name=l60 lab=OUTN}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -120 0 0 {name=MN8 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -120 0 0 {name=l61 lab=OUTP}
C {lab_pin.sym} 1020 -150 0 0 {name=l62 lab=OUTN}
C {lab_pin.sym} 1020 -120 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 1020 -90 0 0 {name=l64 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1300 -200 0 0 {name=C1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1300 -230 0 0 {name=l65 lab=OUTP}
C {lab_pin.sym} 1300 -170 0 0 {name=l66 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1400 -200 0 0 {name=C2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1400 -230 0 0 {name=l67 lab=OUTN}
C {lab_pin.sym} 1400 -170 0 0 {name=l68 lab=VSS}

v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -440 0 0 {name=p100 lab=VDDA}
C {iopin.sym} -400 -400 0 0 {name=p101 lab=VSS}
C {ipin.sym} -400 -360 0 0 {name=p102 lab=SAMPLE}
C {ipin.sym} -400 -320 0 0 {name=p103 lab=VIN}
C {ipin.sym} -400 -280 0 0 {name=p104 lab=VIN_X}
C {iopin.sym} -400 -240 0 0 {name=p105 lab=VOUT}
C {opin.sym} -400 -200 0 0 {name=p106 lab=BOOST}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1
l=0.13u
w=12u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 20 -30 20 -50 {lab=VOUT}
C {lab_pin.sym} 20 -50 0 0 {name=l1 sig_type=std_logic lab=VOUT}
N -20 0 -40 0 {lab=BOOST}
C {lab_pin.sym} -40 0 0 0 {name=l2 sig_type=std_logic lab=BOOST}
N 20 30 20 50 {lab=VIN}
C {lab_pin.sym} 20 50 0 0 {name=l3 sig_type=std_logic lab=VIN}
N 20 0 40 0 {lab=BODY}
C {lab_pin.sym} 40 0 2 0 {name=l4 sig_type=std_logic lab=BODY}
T {12 um: 80 ohm at ss_cold, 95 ohm at ss and 105 C} -60 75 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 0 0 0 {name=M2
l=0.13u
w=12u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 240 -30 240 -50 {lab=VOUT}
C {lab_pin.sym} 240 -50 0 0 {name=l5 sig_type=std_logic lab=VOUT}
N 200 0 180 0 {lab=VSS}
C {lab_pin.sym} 180 0 0 0 {name=l6 sig_type=std_logic lab=VSS}
N 240 30 240 50 {lab=VIN_X}
C {lab_pin.sym} 240 50 0 0 {name=l7 sig_type=std_logic lab=VIN_X}
N 240 0 260 0 {lab=VSS}
C {lab_pin.sym} 260 0 2 0 {name=l8 sig_type=std_logic lab=VSS}
T {dummy equal to M1, cancels hold feedthrough} 160 75 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 0 0 0 {name=M3
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 460 -30 460 -50 {lab=CB_BOT}
C {lab_pin.sym} 460 -50 0 0 {name=l9 sig_type=std_logic lab=CB_BOT}
N 420 0 400 0 {lab=BOOST}
C {lab_pin.sym} 400 0 0 0 {name=l10 sig_type=std_logic lab=BOOST}
N 460 30 460 50 {lab=VIN}
C {lab_pin.sym} 460 50 0 0 {name=l11 sig_type=std_logic lab=VIN}
N 460 0 480 0 {lab=BODY}
C {lab_pin.sym} 480 0 2 0 {name=l12 sig_type=std_logic lab=BODY}
T {lifts the capacitor bottom to VIN} 380 75 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 0 0 0 {name=M4
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 680 -30 680 -50 {lab=CB_BOT}
C {lab_pin.sym} 680 -50 0 0 {name=l13 sig_type=std_logic lab=CB_BOT}
N 640 0 620 0 {lab=SAMPLE_BD}
C {lab_pin.sym} 620 0 0 0 {name=l14 sig_type=std_logic lab=SAMPLE_BD}
N 680 30 680 50 {lab=VSS}
C {lab_pin.sym} 680 50 0 0 {name=l15 sig_type=std_logic lab=VSS}
N 680 0 700 0 {lab=VSS}
C {lab_pin.sym} 700 0 2 0 {name=l16 sig_type=std_logic lab=VSS}
T {holds the capacitor bottom while BOOST charges} 600 75 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 0 0 0 {name=M5
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 900 -30 900 -50 {lab=VDDA}
C {lab_pin.sym} 900 -50 0 0 {name=l17 sig_type=std_logic lab=VDDA}
N 860 0 840 0 {lab=BOOST}
C {lab_pin.sym} 840 0 0 0 {name=l18 sig_type=std_logic lab=BOOST}
N 900 30 900 50 {lab=CB_TOP}
C {lab_pin.sym} 900 50 0 0 {name=l19 sig_type=std_logic lab=CB_TOP}
N 900 0 920 0 {lab=CB_TOP}
C {lab_pin.sym} 920 0 2 0 {name=l20 sig_type=std_logic lab=CB_TOP}
T {charges the capacitor top to VDDA in hold} 820 75 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 0 0 0 {name=M6
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 1120 -30 1120 -50 {lab=CB_TOP}
C {lab_pin.sym} 1120 -50 0 0 {name=l21 sig_type=std_logic lab=CB_TOP}
N 1080 0 1060 0 {lab=PGATE}
C {lab_pin.sym} 1060 0 0 0 {name=l22 sig_type=std_logic lab=PGATE}
N 1120 30 1120 50 {lab=BOOST}
C {lab_pin.sym} 1120 50 0 0 {name=l23 sig_type=std_logic lab=BOOST}
N 1120 0 1140 0 {lab=CB_TOP}
C {lab_pin.sym} 1140 0 2 0 {name=l24 sig_type=std_logic lab=CB_TOP}
T {passes the capacitor top to BOOST} 1040 75 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 260 0 0 {name=M7
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 20 230 20 210 {lab=CB_TOP}
C {lab_pin.sym} 20 210 0 0 {name=l25 sig_type=std_logic lab=CB_TOP}
N -20 260 -40 260 {lab=BOOST}
C {lab_pin.sym} -40 260 0 0 {name=l26 sig_type=std_logic lab=BOOST}
N 20 290 20 310 {lab=PGATE}
C {lab_pin.sym} 20 310 0 0 {name=l27 sig_type=std_logic lab=PGATE}
N 20 260 40 260 {lab=CB_TOP}
C {lab_pin.sym} 40 260 2 0 {name=l28 sig_type=std_logic lab=CB_TOP}
T {weak pull-up, turns M6 off in hold} -60 335 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 260 0 0 {name=M8
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 240 230 240 210 {lab=PGATE}
C {lab_pin.sym} 240 210 0 0 {name=l29 sig_type=std_logic lab=PGATE}
N 200 260 180 260 {lab=BOOST}
C {lab_pin.sym} 180 260 0 0 {name=l30 sig_type=std_logic lab=BOOST}
N 240 290 240 310 {lab=CB_BOT}
C {lab_pin.sym} 240 310 0 0 {name=l31 sig_type=std_logic lab=CB_BOT}
N 240 260 260 260 {lab=BODY}
C {lab_pin.sym} 260 260 2 0 {name=l32 sig_type=std_logic lab=BODY}
T {keeps the M6 gate on the capacitor bottom} 160 335 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 260 0 0 {name=M9
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 460 230 460 210 {lab=PGATE}
C {lab_pin.sym} 460 210 0 0 {name=l33 sig_type=std_logic lab=PGATE}
N 420 260 400 260 {lab=SAMPLE}
C {lab_pin.sym} 400 260 0 0 {name=l34 sig_type=std_logic lab=SAMPLE}
N 460 290 460 310 {lab=CB_BOT}
C {lab_pin.sym} 460 310 0 0 {name=l35 sig_type=std_logic lab=CB_BOT}
N 460 260 480 260 {lab=BODY}
C {lab_pin.sym} 480 260 2 0 {name=l36 sig_type=std_logic lab=BODY}
T {starts the boost, must overcome M7} 380 335 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 260 0 0 {name=M20
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 680 230 680 210 {lab=BOOST}
C {lab_pin.sym} 680 210 0 0 {name=l37 sig_type=std_logic lab=BOOST}
N 640 260 620 260 {lab=CB_TOP}
C {lab_pin.sym} 620 260 0 0 {name=l38 sig_type=std_logic lab=CB_TOP}
N 680 290 680 310 {lab=STACK}
C {lab_pin.sym} 680 310 0 0 {name=l39 sig_type=std_logic lab=STACK}
N 680 260 700 260 {lab=STACK}
C {lab_pin.sym} 700 260 2 0 {name=l40 sig_type=std_logic lab=STACK}
T {gate on the capacitor top, takes the drop above VDDA} 600 335 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 260 0 0 {name=M21
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 900 230 900 210 {lab=BOOST}
C {lab_pin.sym} 900 210 0 0 {name=l41 sig_type=std_logic lab=BOOST}
N 860 260 840 260 {lab=VDDA}
C {lab_pin.sym} 840 260 0 0 {name=l42 sig_type=std_logic lab=VDDA}
N 900 290 900 310 {lab=STACK}
C {lab_pin.sym} 900 310 0 0 {name=l43 sig_type=std_logic lab=STACK}
N 900 260 920 260 {lab=STACK}
C {lab_pin.sym} 920 260 2 0 {name=l44 sig_type=std_logic lab=STACK}
T {finishes the fall below the threshold of M20} 820 335 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 260 0 0 {name=M10
l=0.13u
w=8u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 1120 230 1120 210 {lab=STACK}
C {lab_pin.sym} 1120 210 0 0 {name=l45 sig_type=std_logic lab=STACK}
N 1080 260 1060 260 {lab=VDDA}
C {lab_pin.sym} 1060 260 0 0 {name=l46 sig_type=std_logic lab=VDDA}
N 1120 290 1120 310 {lab=DISCHARGE}
C {lab_pin.sym} 1120 310 0 0 {name=l47 sig_type=std_logic lab=DISCHARGE}
N 1120 260 1140 260 {lab=DISCHARGE}
C {lab_pin.sym} 1140 260 2 0 {name=l48 sig_type=std_logic lab=DISCHARGE}
T {cascode, shares the drop with M20} 1040 335 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=M11
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 20 490 20 470 {lab=DISCHARGE}
C {lab_pin.sym} 20 470 0 0 {name=l49 sig_type=std_logic lab=DISCHARGE}
N -20 520 -40 520 {lab=SAMPLE_B}
C {lab_pin.sym} -40 520 0 0 {name=l50 sig_type=std_logic lab=SAMPLE_B}
N 20 550 20 570 {lab=VSS}
C {lab_pin.sym} 20 570 0 0 {name=l51 sig_type=std_logic lab=VSS}
N 20 520 40 520 {lab=VSS}
C {lab_pin.sym} 40 520 2 0 {name=l52 sig_type=std_logic lab=VSS}
T {discharges BOOST at the sampling instant} -60 595 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 520 0 0 {name=M12
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 240 490 240 470 {lab=BODY}
C {lab_pin.sym} 240 470 0 0 {name=l53 sig_type=std_logic lab=BODY}
N 200 520 180 520 {lab=BOOST}
C {lab_pin.sym} 180 520 0 0 {name=l54 sig_type=std_logic lab=BOOST}
N 240 550 240 570 {lab=CB_BOT}
C {lab_pin.sym} 240 570 0 0 {name=l55 sig_type=std_logic lab=CB_BOT}
N 240 520 260 520 {lab=BODY}
C {lab_pin.sym} 260 520 2 0 {name=l56 sig_type=std_logic lab=BODY}
T {body follows the input while tracking} 160 595 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 520 0 0 {name=M13
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 460 490 460 470 {lab=BODY}
C {lab_pin.sym} 460 470 0 0 {name=l57 sig_type=std_logic lab=BODY}
N 420 520 400 520 {lab=SAMPLE_B}
C {lab_pin.sym} 400 520 0 0 {name=l58 sig_type=std_logic lab=SAMPLE_B}
N 460 550 460 570 {lab=VSS}
C {lab_pin.sym} 460 570 0 0 {name=l59 sig_type=std_logic lab=VSS}
N 460 520 480 520 {lab=VSS}
C {lab_pin.sym} 480 520 2 0 {name=l60 sig_type=std_logic lab=VSS}
T {body to VSS in hold} 380 595 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 520 0 0 {name=M14
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 680 490 680 470 {lab=VDDA}
C {lab_pin.sym} 680 470 0 0 {name=l61 sig_type=std_logic lab=VDDA}
N 640 520 620 520 {lab=SAMPLE}
C {lab_pin.sym} 620 520 0 0 {name=l62 sig_type=std_logic lab=SAMPLE}
N 680 550 680 570 {lab=SAMPLE_B}
C {lab_pin.sym} 680 570 0 0 {name=l63 sig_type=std_logic lab=SAMPLE_B}
N 680 520 700 520 {lab=VDDA}
C {lab_pin.sym} 700 520 2 0 {name=l64 sig_type=std_logic lab=VDDA}
T {SAMPLE inverter on VDDA} 600 595 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 520 0 0 {name=M15
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 900 490 900 470 {lab=SAMPLE_B}
C {lab_pin.sym} 900 470 0 0 {name=l65 sig_type=std_logic lab=SAMPLE_B}
N 860 520 840 520 {lab=SAMPLE}
C {lab_pin.sym} 840 520 0 0 {name=l66 sig_type=std_logic lab=SAMPLE}
N 900 550 900 570 {lab=VSS}
C {lab_pin.sym} 900 570 0 0 {name=l67 sig_type=std_logic lab=VSS}
N 900 520 920 520 {lab=VSS}
C {lab_pin.sym} 920 520 2 0 {name=l68 sig_type=std_logic lab=VSS}
T {SAMPLE inverter on VDDA} 820 595 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 520 0 0 {name=M16
l=0.5u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 1120 490 1120 470 {lab=VDDA}
C {lab_pin.sym} 1120 470 0 0 {name=l69 sig_type=std_logic lab=VDDA}
N 1080 520 1060 520 {lab=SAMPLE_B}
C {lab_pin.sym} 1060 520 0 0 {name=l70 sig_type=std_logic lab=SAMPLE_B}
N 1120 550 1120 570 {lab=SAMPLE_D}
C {lab_pin.sym} 1120 570 0 0 {name=l71 sig_type=std_logic lab=SAMPLE_D}
N 1120 520 1140 520 {lab=VDDA}
C {lab_pin.sym} 1140 520 2 0 {name=l72 sig_type=std_logic lab=VDDA}
T {slow inverter, delays M4 by 0.3 ns} 1040 595 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 780 0 0 {name=M17
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 20 750 20 730 {lab=SAMPLE_D}
C {lab_pin.sym} 20 730 0 0 {name=l73 sig_type=std_logic lab=SAMPLE_D}
N -20 780 -40 780 {lab=SAMPLE_B}
C {lab_pin.sym} -40 780 0 0 {name=l74 sig_type=std_logic lab=SAMPLE_B}
N 20 810 20 830 {lab=VSS}
C {lab_pin.sym} 20 830 0 0 {name=l75 sig_type=std_logic lab=VSS}
N 20 780 40 780 {lab=VSS}
C {lab_pin.sym} 40 780 2 0 {name=l76 sig_type=std_logic lab=VSS}
T {slow inverter, delays M4 by 0.3 ns} -60 855 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 780 0 0 {name=M18
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 240 750 240 730 {lab=VDDA}
C {lab_pin.sym} 240 730 0 0 {name=l77 sig_type=std_logic lab=VDDA}
N 200 780 180 780 {lab=SAMPLE_D}
C {lab_pin.sym} 180 780 0 0 {name=l78 sig_type=std_logic lab=SAMPLE_D}
N 240 810 240 830 {lab=SAMPLE_BD}
C {lab_pin.sym} 240 830 0 0 {name=l79 sig_type=std_logic lab=SAMPLE_BD}
N 240 780 260 780 {lab=VDDA}
C {lab_pin.sym} 260 780 2 0 {name=l80 sig_type=std_logic lab=VDDA}
T {sharpens the delayed edge} 160 855 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 780 0 0 {name=M19
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 460 750 460 730 {lab=SAMPLE_BD}
C {lab_pin.sym} 460 730 0 0 {name=l81 sig_type=std_logic lab=SAMPLE_BD}
N 420 780 400 780 {lab=SAMPLE_D}
C {lab_pin.sym} 400 780 0 0 {name=l82 sig_type=std_logic lab=SAMPLE_D}
N 460 810 460 830 {lab=VSS}
C {lab_pin.sym} 460 830 0 0 {name=l83 sig_type=std_logic lab=VSS}
N 460 780 480 780 {lab=VSS}
C {lab_pin.sym} 480 780 2 0 {name=l84 sig_type=std_logic lab=VSS}
T {sharpens the delayed edge} 380 855 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 660 780 0 0 {name=C4
model=cap_cmim
w=4u
l=4u
m=1
spiceprefix=X}
N 660 750 660 730 {lab=SAMPLE_D}
C {lab_pin.sym} 660 730 0 0 {name=l85 sig_type=std_logic lab=SAMPLE_D}
N 660 810 660 830 {lab=VSS}
C {lab_pin.sym} 660 830 0 0 {name=l86 sig_type=std_logic lab=VSS}
T {sets the M4 delay and absorbs the Miller kick} 600 855 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 880 780 0 0 {name=C1
model=cap_cmim
w=28u
l=28u
m=1
spiceprefix=X}
N 880 750 880 730 {lab=CB_TOP}
C {lab_pin.sym} 880 730 0 0 {name=l87 sig_type=std_logic lab=CB_TOP}
N 880 810 880 830 {lab=CB_BOT}
C {lab_pin.sym} 880 830 0 0 {name=l88 sig_type=std_logic lab=CB_BOT}
T {1.2 pF, about 85% of VDDA reaches the gate} 820 855 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1100 780 0 0 {name=C5
model=cparasitic
C=80f
spiceprefix=X}
N 1100 750 1100 730 {lab=BODY}
C {lab_pin.sym} 1100 730 0 0 {name=l89 sig_type=std_logic lab=BODY}
N 1100 810 1100 830 {lab=VDDA}
C {lab_pin.sym} 1100 830 0 0 {name=l90 sig_type=std_logic lab=VDDA}
T {p-well of M1, M3, M8, M9, M12 to its buried n-layer} 1040 855 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 0 1040 0 0 {name=C6
model=cparasitic
C=10f
spiceprefix=X}
N 0 1010 0 990 {lab=STACK}
C {lab_pin.sym} 0 990 0 0 {name=l91 sig_type=std_logic lab=STACK}
N 0 1070 0 1090 {lab=VDDA}
C {lab_pin.sym} 0 1090 0 0 {name=l92 sig_type=std_logic lab=VDDA}
T {p-well of M20 to its buried n-layer} -60 1115 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 220 1040 0 0 {name=C7
model=cparasitic
C=20f
spiceprefix=X}
N 220 1010 220 990 {lab=DISCHARGE}
C {lab_pin.sym} 220 990 0 0 {name=l93 sig_type=std_logic lab=DISCHARGE}
N 220 1070 220 1090 {lab=VDDA}
C {lab_pin.sym} 220 1090 0 0 {name=l94 sig_type=std_logic lab=VDDA}
T {p-well of M10 to its buried n-layer} 160 1115 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 440 1040 0 0 {name=C2
model=cparasitic
C=10f
spiceprefix=X}
N 440 1010 440 990 {lab=BOOST}
C {lab_pin.sym} 440 990 0 0 {name=l95 sig_type=std_logic lab=BOOST}
N 440 1070 440 1090 {lab=VSS}
C {lab_pin.sym} 440 1090 0 0 {name=l96 sig_type=std_logic lab=VSS}
T {BOOST wire to the DAC and the cross capacitor} 380 1115 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 660 1040 0 0 {name=C3
model=cparasitic
C=5f
spiceprefix=X}
N 660 1010 660 990 {lab=CB_TOP}
C {lab_pin.sym} 660 990 0 0 {name=l97 sig_type=std_logic lab=CB_TOP}
N 660 1070 660 1090 {lab=VSS}
C {lab_pin.sym} 660 1090 0 0 {name=l98 sig_type=std_logic lab=VSS}
T {capacitor top wire and n-well} 600 1115 0 0 0.15 0.15 {}
T {bootswitch} -400 -620 0 0 0.3 0.3 {}
T {M1, M3, M8, M9 and M12 sit in one isolated p-well (BODY) that follows the input while tracking and} -400 -580 0 0 0.3 0.3 {}
T {returns to VSS in hold, so no device sees more than VDDA across its oxide. M20 and M10 have wells of} -400 -555 0 0 0.3 0.3 {}
T {their own. C5 to C7 estimate the well junctions, because the isolbox diode of the PDK stops the} -400 -530 0 0 0.3 0.3 {}
T {operating point at -40 C.} -400 -505 0 0 0.3 0.3 {}
T {M4 turns on and off 0.3 ns after SAMPLE so that it never shorts VIN through M3 at the sampling} -400 -475 0 0 0.3 0.3 {}
T {instant and still holds the capacitor bottom while BOOST charges at the start of tracking.} -400 -450 0 0 0.3 0.3 {}

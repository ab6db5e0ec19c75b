v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Offset trim bank} 0 -860 0 0 0.5 0.5 {}
T {Bit k places 2^k unit MOS capacitors (0.15u x 0.13u fingers) in inversion on INTP and takes as many off INTN, so the offset shift is monotonic in the code.} 0 -800 0 0 0.2 0.2 {}
T {A unit moves about 0.33 mV of offset at tt. Each side's capacitors hang on their own inverter, because the integration nodes kick the control lines and a driver left to one side only gave 1.6 mV of offset.} 0 -770 0 0 0.2 0.2 {}
T {bit inverters, 0.15u and 0.3u per unit: hold the control lines against the kick of their capacitors} 0 -680 0 0 0.2 0.2 {}
T {INTP capacitors, on when TRIMk is high} 1250 -300 0 0 0.2 0.2 {}
T {INTN capacitors, on when TRIMk is low} 1250 -100 0 0 0.2 0.2 {}
T {base load, 2.7u ng=2 each side: centres the step at 0.65 mV at tt between the span and step limits} 1250 100 0 0 0.2 0.2 {}
C {ipin.sym} -200 -600 0 0 {name=p1 lab=VDDA}
C {ipin.sym} -200 -570 0 0 {name=p2 lab=VSS}
C {ipin.sym} -200 -460 0 0 {name=p5 lab=TRIM5}
C {ipin.sym} -200 -430 0 0 {name=p6 lab=TRIM4}
C {ipin.sym} -200 -400 0 0 {name=p7 lab=TRIM3}
C {ipin.sym} -200 -370 0 0 {name=p8 lab=TRIM2}
C {ipin.sym} -200 -340 0 0 {name=p9 lab=TRIM1}
C {ipin.sym} -200 -310 0 0 {name=p10 lab=TRIM0}
C {iopin.sym} -200 -270 0 0 {name=p3 lab=INTP}
C {iopin.sym} -200 -240 0 0 {name=p4 lab=INTN}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -600 0 0 {name=MIP0 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -600 0 0 {name=l1 lab=TRIM0}
C {lab_pin.sym} 20 -630 0 0 {name=l2 lab=VDDA}
C {lab_pin.sym} 20 -600 0 0 {name=l3 lab=VDDA}
C {lab_pin.sym} 20 -570 0 0 {name=l4 lab=TRIMB0}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -480 0 0 {name=MIN0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -480 0 0 {name=l5 lab=TRIM0}
C {lab_pin.sym} 20 -510 0 0 {name=l6 lab=TRIMB0}
C {lab_pin.sym} 20 -480 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 -450 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -300 0 0 {name=MCP0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -300 0 0 {name=l9 lab=INTP}
C {lab_pin.sym} 20 -330 0 0 {name=l10 lab=TRIMB0}
C {lab_pin.sym} 20 -300 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 20 -270 0 0 {name=l12 lab=TRIMB0}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=MCN0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -100 0 0 {name=l13 lab=INTN}
C {lab_pin.sym} 20 -130 0 0 {name=l14 lab=TRIMD0}
C {lab_pin.sym} 20 -100 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 20 -70 0 0 {name=l16 lab=TRIMD0}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -600 0 0 {name=MIP1 l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -600 0 0 {name=l17 lab=TRIM1}
C {lab_pin.sym} 220 -630 0 0 {name=l18 lab=VDDA}
C {lab_pin.sym} 220 -600 0 0 {name=l19 lab=VDDA}
C {lab_pin.sym} 220 -570 0 0 {name=l20 lab=TRIMB1}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -480 0 0 {name=MIN1 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 -480 0 0 {name=l21 lab=TRIM1}
C {lab_pin.sym} 220 -510 0 0 {name=l22 lab=TRIMB1}
C {lab_pin.sym} 220 -480 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 220 -450 0 0 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -300 0 0 {name=MCP1 l=0.13u w=0.30u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 -300 0 0 {name=l25 lab=INTP}
C {lab_pin.sym} 220 -330 0 0 {name=l26 lab=TRIMB1}
C {lab_pin.sym} 220 -300 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 220 -270 0 0 {name=l28 lab=TRIMB1}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -100 0 0 {name=MCN1 l=0.13u w=0.30u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 -100 0 0 {name=l29 lab=INTN}
C {lab_pin.sym} 220 -130 0 0 {name=l30 lab=TRIMD1}
C {lab_pin.sym} 220 -100 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 220 -70 0 0 {name=l32 lab=TRIMD1}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -600 0 0 {name=MIP2 l=0.13u w=1.20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -600 0 0 {name=l33 lab=TRIM2}
C {lab_pin.sym} 420 -630 0 0 {name=l34 lab=VDDA}
C {lab_pin.sym} 420 -600 0 0 {name=l35 lab=VDDA}
C {lab_pin.sym} 420 -570 0 0 {name=l36 lab=TRIMB2}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -480 0 0 {name=MIN2 l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -480 0 0 {name=l37 lab=TRIM2}
C {lab_pin.sym} 420 -510 0 0 {name=l38 lab=TRIMB2}
C {lab_pin.sym} 420 -480 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 420 -450 0 0 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -300 0 0 {name=MCP2 l=0.13u w=0.60u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -300 0 0 {name=l41 lab=INTP}
C {lab_pin.sym} 420 -330 0 0 {name=l42 lab=TRIMB2}
C {lab_pin.sym} 420 -300 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 420 -270 0 0 {name=l44 lab=TRIMB2}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -100 0 0 {name=MCN2 l=0.13u w=0.60u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -100 0 0 {name=l45 lab=INTN}
C {lab_pin.sym} 420 -130 0 0 {name=l46 lab=TRIMD2}
C {lab_pin.sym} 420 -100 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 420 -70 0 0 {name=l48 lab=TRIMD2}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -600 0 0 {name=MIP3 l=0.13u w=2.40u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -600 0 0 {name=l49 lab=TRIM3}
C {lab_pin.sym} 620 -630 0 0 {name=l50 lab=VDDA}
C {lab_pin.sym} 620 -600 0 0 {name=l51 lab=VDDA}
C {lab_pin.sym} 620 -570 0 0 {name=l52 lab=TRIMB3}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -480 0 0 {name=MIN3 l=0.13u w=1.20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -480 0 0 {name=l53 lab=TRIM3}
C {lab_pin.sym} 620 -510 0 0 {name=l54 lab=TRIMB3}
C {lab_pin.sym} 620 -480 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 620 -450 0 0 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -300 0 0 {name=MCP3 l=0.13u w=1.20u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -300 0 0 {name=l57 lab=INTP}
C {lab_pin.sym} 620 -330 0 0 {name=l58 lab=TRIMB3}
C {lab_pin.sym} 620 -300 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} 620 -270 0 0 {name=l60 lab=TRIMB3}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -100 0 0 {name=MCN3 l=0.13u w=1.20u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -100 0 0 {name=l61 lab=INTN}
C {lab_pin.sym} 620 -130 0 0 {name=l62 lab=TRIMD3}
C {lab_pin.sym} 620 -100 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 620 -70 0 0 {name=l64 lab=TRIMD3}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -600 0 0 {name=MIP4 l=0.13u w=4.80u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 -600 0 0 {name=l65 lab=TRIM4}
C {lab_pin.sym} 820 -630 0 0 {name=l66 lab=VDDA}
C {lab_pin.sym} 820 -600 0 0 {name=l67 lab=VDDA}
C {lab_pin.sym} 820 -570 0 0 {name=l68 lab=TRIMB4}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -480 0 0 {name=MIN4 l=0.13u w=2.40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 -480 0 0 {name=l69 lab=TRIM4}
C {lab_pin.sym} 820 -510 0 0 {name=l70 lab=TRIMB4}
C {lab_pin.sym} 820 -480 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 820 -450 0 0 {name=l72 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -300 0 0 {name=MCP4 l=0.13u w=2.40u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 -300 0 0 {name=l73 lab=INTP}
C {lab_pin.sym} 820 -330 0 0 {name=l74 lab=TRIMB4}
C {lab_pin.sym} 820 -300 0 0 {name=l75 lab=VSS}
C {lab_pin.sym} 820 -270 0 0 {name=l76 lab=TRIMB4}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -100 0 0 {name=MCN4 l=0.13u w=2.40u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 -100 0 0 {name=l77 lab=INTN}
C {lab_pin.sym} 820 -130 0 0 {name=l78 lab=TRIMD4}
C {lab_pin.sym} 820 -100 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 820 -70 0 0 {name=l80 lab=TRIMD4}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -600 0 0 {name=MIP5 l=0.13u w=9.60u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -600 0 0 {name=l81 lab=TRIM5}
C {lab_pin.sym} 1020 -630 0 0 {name=l82 lab=VDDA}
C {lab_pin.sym} 1020 -600 0 0 {name=l83 lab=VDDA}
C {lab_pin.sym} 1020 -570 0 0 {name=l84 lab=TRIMB5}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -480 0 0 {name=MIN5 l=0.13u w=4.80u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -480 0 0 {name=l85 lab=TRIM5}
C {lab_pin.sym} 1020 -510 0 0 {name=l86 lab=TRIMB5}
C {lab_pin.sym} 1020 -480 0 0 {name=l87 lab=VSS}
C {lab_pin.sym} 1020 -450 0 0 {name=l88 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -300 0 0 {name=MCP5 l=0.13u w=4.80u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -300 0 0 {name=l89 lab=INTP}
C {lab_pin.sym} 1020 -330 0 0 {name=l90 lab=TRIMB5}
C {lab_pin.sym} 1020 -300 0 0 {name=l91 lab=VSS}
C {lab_pin.sym} 1020 -270 0 0 {name=l92 lab=TRIMB5}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -100 0 0 {name=MCN5 l=0.13u w=4.80u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -100 0 0 {name=l93 lab=INTN}
C {lab_pin.sym} 1020 -130 0 0 {name=l94 lab=TRIMD5}
C {lab_pin.sym} 1020 -100 0 0 {name=l95 lab=VSS}
C {lab_pin.sym} 1020 -70 0 0 {name=l96 lab=TRIMD5}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MBP l=0.13u w=2.7u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 100 0 0 {name=l97 lab=INTP}
C {lab_pin.sym} 20 70 0 0 {name=l98 lab=VSS}
C {lab_pin.sym} 20 100 0 0 {name=l99 lab=VSS}
C {lab_pin.sym} 20 130 0 0 {name=l100 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=MBN l=0.13u w=2.7u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 100 0 0 {name=l101 lab=INTN}
C {lab_pin.sym} 220 70 0 0 {name=l102 lab=VSS}
C {lab_pin.sym} 220 100 0 0 {name=l103 lab=VSS}
C {lab_pin.sym} 220 130 0 0 {name=l104 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -600 0 0 {name=MJP0 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 -600 0 0 {name=l200 lab=TRIMB0}
C {lab_pin.sym} 1420 -630 0 0 {name=l201 lab=VDDA}
C {lab_pin.sym} 1420 -600 0 0 {name=l202 lab=VDDA}
C {lab_pin.sym} 1420 -570 0 0 {name=l203 lab=TRIMD0}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -480 0 0 {name=MJN0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 -480 0 0 {name=l204 lab=TRIMB0}
C {lab_pin.sym} 1420 -510 0 0 {name=l205 lab=TRIMD0}
C {lab_pin.sym} 1420 -480 0 0 {name=l206 lab=VSS}
C {lab_pin.sym} 1420 -450 0 0 {name=l207 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -600 0 0 {name=MJP1 l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 -600 0 0 {name=l208 lab=TRIMB1}
C {lab_pin.sym} 1620 -630 0 0 {name=l209 lab=VDDA}
C {lab_pin.sym} 1620 -600 0 0 {name=l210 lab=VDDA}
C {lab_pin.sym} 1620 -570 0 0 {name=l211 lab=TRIMD1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -480 0 0 {name=MJN1 l=0.13u w=0.30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 -480 0 0 {name=l212 lab=TRIMB1}
C {lab_pin.sym} 1620 -510 0 0 {name=l213 lab=TRIMD1}
C {lab_pin.sym} 1620 -480 0 0 {name=l214 lab=VSS}
C {lab_pin.sym} 1620 -450 0 0 {name=l215 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -600 0 0 {name=MJP2 l=0.13u w=1.20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 -600 0 0 {name=l216 lab=TRIMB2}
C {lab_pin.sym} 1820 -630 0 0 {name=l217 lab=VDDA}
C {lab_pin.sym} 1820 -600 0 0 {name=l218 lab=VDDA}
C {lab_pin.sym} 1820 -570 0 0 {name=l219 lab=TRIMD2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -480 0 0 {name=MJN2 l=0.13u w=0.60u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 -480 0 0 {name=l220 lab=TRIMB2}
C {lab_pin.sym} 1820 -510 0 0 {name=l221 lab=TRIMD2}
C {lab_pin.sym} 1820 -480 0 0 {name=l222 lab=VSS}
C {lab_pin.sym} 1820 -450 0 0 {name=l223 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -600 0 0 {name=MJP3 l=0.13u w=2.40u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 -600 0 0 {name=l224 lab=TRIMB3}
C {lab_pin.sym} 2020 -630 0 0 {name=l225 lab=VDDA}
C {lab_pin.sym} 2020 -600 0 0 {name=l226 lab=VDDA}
C {lab_pin.sym} 2020 -570 0 0 {name=l227 lab=TRIMD3}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -480 0 0 {name=MJN3 l=0.13u w=1.20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 -480 0 0 {name=l228 lab=TRIMB3}
C {lab_pin.sym} 2020 -510 0 0 {name=l229 lab=TRIMD3}
C {lab_pin.sym} 2020 -480 0 0 {name=l230 lab=VSS}
C {lab_pin.sym} 2020 -450 0 0 {name=l231 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -600 0 0 {name=MJP4 l=0.13u w=4.80u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2180 -600 0 0 {name=l232 lab=TRIMB4}
C {lab_pin.sym} 2220 -630 0 0 {name=l233 lab=VDDA}
C {lab_pin.sym} 2220 -600 0 0 {name=l234 lab=VDDA}
C {lab_pin.sym} 2220 -570 0 0 {name=l235 lab=TRIMD4}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 -480 0 0 {name=MJN4 l=0.13u w=2.40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 -480 0 0 {name=l236 lab=TRIMB4}
C {lab_pin.sym} 2220 -510 0 0 {name=l237 lab=TRIMD4}
C {lab_pin.sym} 2220 -480 0 0 {name=l238 lab=VSS}
C {lab_pin.sym} 2220 -450 0 0 {name=l239 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -600 0 0 {name=MJP5 l=0.13u w=9.60u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2380 -600 0 0 {name=l240 lab=TRIMB5}
C {lab_pin.sym} 2420 -630 0 0 {name=l241 lab=VDDA}
C {lab_pin.sym} 2420 -600 0 0 {name=l242 lab=VDDA}
C {lab_pin.sym} 2420 -570 0 0 {name=l243 lab=TRIMD5}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -480 0 0 {name=MJN5 l=0.13u w=4.80u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2380 -480 0 0 {name=l244 lab=TRIMB5}
C {lab_pin.sym} 2420 -510 0 0 {name=l245 lab=TRIMD5}
C {lab_pin.sym} 2420 -480 0 0 {name=l246 lab=VSS}
C {lab_pin.sym} 2420 -450 0 0 {name=l247 lab=VSS}

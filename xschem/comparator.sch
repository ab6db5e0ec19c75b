v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Comparator} 0 -760 0 0 0.5 0.5 {}
T {CLKC high evaluates and CLKC low resets. The SR latch keeps the decision through reset, and OUTP high means INP was above INN after trim.} 0 -700 0 0 0.2 0.2 {}
C {ipin.sym} -300 -600 0 0 {name=p1 lab=VDDA}
C {ipin.sym} -300 -570 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -540 0 0 {name=p3 lab=INP}
C {ipin.sym} -300 -510 0 0 {name=p4 lab=INN}
C {ipin.sym} -300 -480 0 0 {name=p5 lab=CLKC}
C {ipin.sym} -300 -450 0 0 {name=p6 lab=TRIM5}
C {ipin.sym} -300 -420 0 0 {name=p7 lab=TRIM4}
C {ipin.sym} -300 -390 0 0 {name=p8 lab=TRIM3}
C {ipin.sym} -300 -360 0 0 {name=p9 lab=TRIM2}
C {ipin.sym} -300 -330 0 0 {name=p10 lab=TRIM1}
C {ipin.sym} -300 -300 0 0 {name=p11 lab=TRIM0}
C {opin.sym} -300 -260 0 0 {name=p12 lab=OUTP}
C {opin.sym} -300 -230 0 0 {name=p13 lab=OUTN}
C {strongarm.sym} 100 -600 0 0 {name=xcore}
C {lab_pin.sym} 0 -600 0 0 {name=l1 lab=VDDA}
C {lab_pin.sym} 0 -580 0 0 {name=l2 lab=VSS}
C {lab_pin.sym} 0 -540 0 0 {name=l3 lab=INP}
C {lab_pin.sym} 0 -520 0 0 {name=l4 lab=INN}
C {lab_pin.sym} 0 -480 0 0 {name=l5 lab=CLKC}
C {lab_pin.sym} 200 -540 0 0 {name=l6 lab=INTP}
C {lab_pin.sym} 200 -520 0 0 {name=l7 lab=INTN}
C {lab_pin.sym} 200 -480 0 0 {name=l8 lab=RGP}
C {lab_pin.sym} 200 -460 0 0 {name=l9 lab=RGN}
C {trim_bank.sym} 100 -300 0 0 {name=xtrim}
C {lab_pin.sym} 0 -300 0 0 {name=l10 lab=VDDA}
C {lab_pin.sym} 0 -280 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 0 -260 0 0 {name=l12 lab=TRIM5}
C {lab_pin.sym} 0 -240 0 0 {name=l13 lab=TRIM4}
C {lab_pin.sym} 0 -220 0 0 {name=l14 lab=TRIM3}
C {lab_pin.sym} 0 -200 0 0 {name=l15 lab=TRIM2}
C {lab_pin.sym} 0 -180 0 0 {name=l16 lab=TRIM1}
C {lab_pin.sym} 0 -160 0 0 {name=l17 lab=TRIM0}
C {lab_pin.sym} 200 -300 0 0 {name=l18 lab=INTP}
C {lab_pin.sym} 200 -280 0 0 {name=l19 lab=INTN}
C {sr_latch.sym} 500 -600 0 0 {name=xlatch}
C {lab_pin.sym} 400 -600 0 0 {name=l20 lab=VDDA}
C {lab_pin.sym} 400 -580 0 0 {name=l21 lab=VSS}
C {lab_pin.sym} 400 -560 0 0 {name=l22 lab=RGP}
C {lab_pin.sym} 400 -540 0 0 {name=l23 lab=RGN}
C {lab_pin.sym} 600 -600 0 0 {name=l24 lab=OUTP}
C {lab_pin.sym} 600 -580 0 0 {name=l25 lab=OUTN}

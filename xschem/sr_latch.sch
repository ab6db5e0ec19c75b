v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Output SR latch} 0 -860 0 0 0.5 0.5 {}
T {Inverters isolate RGP/RGN from the latch state, so the StrongARM sees the same load after either decision.} 0 -800 0 0 0.2 0.2 {}
T {An output is driven high only while its own SET line is high and the other is low, and low only in the opposite case. With both SET lines up (a residue still regenerating) neither stack conducts and the keeper holds the last decision, so the outputs never both read high.} 0 -780 0 0 0.2 0.2 {}
T {The pull-down of the losing output needs one inverter less than the pull-up of the winner, so it is cleared first.} 0 -740 0 0 0.2 0.2 {}
T {inverters, 1u/0.3u: light load on RGP/RGN; they trip near 0.4 V at ss_cold, below the common-mode dip of the regeneration nodes} 0 -700 0 0 0.2 0.2 {}
T {second inverters, 0.3u/1u: low trip, so SETPB/SETNB fall early} 400 -700 0 0 0.2 0.2 {}
T {output stacks, 1u: the switching device next to the output, the held one at the rail; 2u was no faster} 800 -720 0 0 0.2 0.2 {}
T {keeper, 0.3u/0.15u: holds the decision through reset, weak against the stacks} 800 -220 0 0 0.2 0.2 {}
C {ipin.sym} -200 -600 0 0 {name=p1 lab=VDDA}
C {ipin.sym} -200 -570 0 0 {name=p2 lab=VSS}
C {ipin.sym} -200 -540 0 0 {name=p3 lab=RGP}
C {ipin.sym} -200 -510 0 0 {name=p4 lab=RGN}
C {opin.sym} -200 -470 0 0 {name=p5 lab=OUTP}
C {opin.sym} -200 -440 0 0 {name=p6 lab=OUTN}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -600 0 0 {name=MP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -600 0 0 {name=l_MP1_0 lab=RGP}
C {lab_pin.sym} 20 -630 0 1 {name=l_MP1_1 lab=VDDA}
C {lab_pin.sym} 20 -600 0 1 {name=l_MP1_2 lab=VDDA}
C {lab_pin.sym} 20 -570 0 1 {name=l_MP1_3 lab=SETP}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -480 0 0 {name=MN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -480 0 0 {name=l_MN1_0 lab=RGP}
C {lab_pin.sym} 20 -510 0 1 {name=l_MN1_1 lab=SETP}
C {lab_pin.sym} 20 -480 0 1 {name=l_MN1_2 lab=VSS}
C {lab_pin.sym} 20 -450 0 1 {name=l_MN1_3 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -600 0 0 {name=MP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -600 0 0 {name=l_MP2_0 lab=RGN}
C {lab_pin.sym} 220 -630 0 1 {name=l_MP2_1 lab=VDDA}
C {lab_pin.sym} 220 -600 0 1 {name=l_MP2_2 lab=VDDA}
C {lab_pin.sym} 220 -570 0 1 {name=l_MP2_3 lab=SETN}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -480 0 0 {name=MN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 -480 0 0 {name=l_MN2_0 lab=RGN}
C {lab_pin.sym} 220 -510 0 1 {name=l_MN2_1 lab=SETN}
C {lab_pin.sym} 220 -480 0 1 {name=l_MN2_2 lab=VSS}
C {lab_pin.sym} 220 -450 0 1 {name=l_MN2_3 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -600 0 0 {name=MP3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -600 0 0 {name=l_MP3_0 lab=SETP}
C {lab_pin.sym} 420 -630 0 1 {name=l_MP3_1 lab=VDDA}
C {lab_pin.sym} 420 -600 0 1 {name=l_MP3_2 lab=VDDA}
C {lab_pin.sym} 420 -570 0 1 {name=l_MP3_3 lab=SETPB}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -480 0 0 {name=MN3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -480 0 0 {name=l_MN3_0 lab=SETP}
C {lab_pin.sym} 420 -510 0 1 {name=l_MN3_1 lab=SETPB}
C {lab_pin.sym} 420 -480 0 1 {name=l_MN3_2 lab=VSS}
C {lab_pin.sym} 420 -450 0 1 {name=l_MN3_3 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -600 0 0 {name=MP4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -600 0 0 {name=l_MP4_0 lab=SETN}
C {lab_pin.sym} 620 -630 0 1 {name=l_MP4_1 lab=VDDA}
C {lab_pin.sym} 620 -600 0 1 {name=l_MP4_2 lab=VDDA}
C {lab_pin.sym} 620 -570 0 1 {name=l_MP4_3 lab=SETNB}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -480 0 0 {name=MN4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -480 0 0 {name=l_MN4_0 lab=SETN}
C {lab_pin.sym} 620 -510 0 1 {name=l_MN4_1 lab=SETNB}
C {lab_pin.sym} 620 -480 0 1 {name=l_MN4_2 lab=VSS}
C {lab_pin.sym} 620 -450 0 1 {name=l_MN4_3 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -640 0 0 {name=MP5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 -640 0 0 {name=l_MP5_0 lab=SETN}
C {lab_pin.sym} 820 -670 0 1 {name=l_MP5_1 lab=VDDA}
C {lab_pin.sym} 820 -640 0 1 {name=l_MP5_2 lab=VDDA}
C {lab_pin.sym} 820 -610 0 1 {name=l_MP5_3 lab=UPP}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -540 0 0 {name=MP6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 -540 0 0 {name=l_MP6_0 lab=SETPB}
C {lab_pin.sym} 820 -570 0 1 {name=l_MP6_1 lab=UPP}
C {lab_pin.sym} 820 -540 0 1 {name=l_MP6_2 lab=VDDA}
C {lab_pin.sym} 820 -510 0 1 {name=l_MP6_3 lab=OUTP}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -420 0 0 {name=MN5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 -420 0 0 {name=l_MN5_0 lab=SETN}
C {lab_pin.sym} 820 -450 0 1 {name=l_MN5_1 lab=OUTP}
C {lab_pin.sym} 820 -420 0 1 {name=l_MN5_2 lab=VSS}
C {lab_pin.sym} 820 -390 0 1 {name=l_MN5_3 lab=DNP}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -320 0 0 {name=MN6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 -320 0 0 {name=l_MN6_0 lab=SETPB}
C {lab_pin.sym} 820 -350 0 1 {name=l_MN6_1 lab=DNP}
C {lab_pin.sym} 820 -320 0 1 {name=l_MN6_2 lab=VSS}
C {lab_pin.sym} 820 -290 0 1 {name=l_MN6_3 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -640 0 0 {name=MP7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -640 0 0 {name=l_MP7_0 lab=SETP}
C {lab_pin.sym} 1020 -670 0 1 {name=l_MP7_1 lab=VDDA}
C {lab_pin.sym} 1020 -640 0 1 {name=l_MP7_2 lab=VDDA}
C {lab_pin.sym} 1020 -610 0 1 {name=l_MP7_3 lab=UPN}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -540 0 0 {name=MP8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -540 0 0 {name=l_MP8_0 lab=SETNB}
C {lab_pin.sym} 1020 -570 0 1 {name=l_MP8_1 lab=UPN}
C {lab_pin.sym} 1020 -540 0 1 {name=l_MP8_2 lab=VDDA}
C {lab_pin.sym} 1020 -510 0 1 {name=l_MP8_3 lab=OUTN}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -420 0 0 {name=MN7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -420 0 0 {name=l_MN7_0 lab=SETP}
C {lab_pin.sym} 1020 -450 0 1 {name=l_MN7_1 lab=OUTN}
C {lab_pin.sym} 1020 -420 0 1 {name=l_MN7_2 lab=VSS}
C {lab_pin.sym} 1020 -390 0 1 {name=l_MN7_3 lab=DNN}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -320 0 0 {name=MN8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -320 0 0 {name=l_MN8_0 lab=SETNB}
C {lab_pin.sym} 1020 -350 0 1 {name=l_MN8_1 lab=DNN}
C {lab_pin.sym} 1020 -320 0 1 {name=l_MN8_2 lab=VSS}
C {lab_pin.sym} 1020 -290 0 1 {name=l_MN8_3 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -160 0 0 {name=MP9 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 -160 0 0 {name=l_MP9_0 lab=OUTN}
C {lab_pin.sym} 820 -190 0 1 {name=l_MP9_1 lab=VDDA}
C {lab_pin.sym} 820 -160 0 1 {name=l_MP9_2 lab=VDDA}
C {lab_pin.sym} 820 -130 0 1 {name=l_MP9_3 lab=OUTP}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -60 0 0 {name=MN9 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 -60 0 0 {name=l_MN9_0 lab=OUTN}
C {lab_pin.sym} 820 -90 0 1 {name=l_MN9_1 lab=OUTP}
C {lab_pin.sym} 820 -60 0 1 {name=l_MN9_2 lab=VSS}
C {lab_pin.sym} 820 -30 0 1 {name=l_MN9_3 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -160 0 0 {name=MP10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -160 0 0 {name=l_MP10_0 lab=OUTP}
C {lab_pin.sym} 1020 -190 0 1 {name=l_MP10_1 lab=VDDA}
C {lab_pin.sym} 1020 -160 0 1 {name=l_MP10_2 lab=VDDA}
C {lab_pin.sym} 1020 -130 0 1 {name=l_MP10_3 lab=OUTN}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -60 0 0 {name=MN10 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -60 0 0 {name=l_MN10_0 lab=OUTP}
C {lab_pin.sym} 1020 -90 0 1 {name=l_MN10_1 lab=OUTN}
C {lab_pin.sym} 1020 -60 0 1 {name=l_MN10_2 lab=VSS}
C {lab_pin.sym} 1020 -30 0 1 {name=l_MN10_3 lab=VSS}
T {estimated wire loads to the logic} 1300 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1300 -200 0 0 {name=C1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1300 -230 0 0 {name=l65 lab=OUTP}
C {lab_pin.sym} 1300 -170 0 0 {name=l66 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1400 -200 0 0 {name=C2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1400 -230 0 0 {name=l67 lab=OUTN}
C {lab_pin.sym} 1400 -170 0 0 {name=l68 lab=VSS}

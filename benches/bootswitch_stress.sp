bootswitch device stress
.include ../build/netlist/bootswitch.spice
.include ../build/netlist/cdac.spice
.include ../build/netlist/cdac_driver.spice
.include ../build/netlist/vref_decap.spice
.include sg13g2_stdcell.spice

.param cm=0.6
.param fs=1.0
.param level1=1.0
.param level2=-1.0
.param level3=1.0
.param t_reset=100n
.param t_conv=62.5n
.param t_track=15.625n
.param t_half=1.953125n
.param cross=2.4u

* ramp the supplies from zero
vdda vdda 0 pwl(0 0 5n {vdd})
vddd vddd 0 pwl(0 0 5n {vdd})
vss vss 0 0

* drive SAMPLE through the kit buffer
vclk clk_src 0 pulse(0 {vdd} {t_reset} 50p 50p {t_track - 50p} {t_conv})
rclk clk_src clk_in 50
xbuf sample clk_in vddd vss sg13g2_buf_2

* step the input between full-scale ends in mid-hold, 50 ohm a side
vinp src_p 0 pwl(0 {cm + fs*level1/2} {t_reset + 40n} {cm + fs*level1/2} {t_reset + 41n} {cm + fs*level2/2}
+ {t_reset + t_conv + 40n} {cm + fs*level2/2} {t_reset + t_conv + 41n} {cm + fs*level3/2})
vinn src_n 0 pwl(0 {cm - fs*level1/2} {t_reset + 40n} {cm - fs*level1/2} {t_reset + 41n} {cm - fs*level2/2}
+ {t_reset + t_conv + 40n} {cm - fs*level2/2} {t_reset + t_conv + 41n} {cm - fs*level3/2})
rsp src_p vinp 50
rsn src_n vinn 50

* place the switch pair
xp vdda vss sample vinp vinn topp boostp bootswitch
xn vdda vss sample vinn vinp topn boostn bootswitch

* cancel turn-off injection across the pair
xcxp boostp topn cap_cmim w={cross} l={cross}
xcxn boostn topp cap_cmim w={cross} l={cross}

* load each top plate with its array and drivers in the tracking state, step 6
* on its short while BOOST is high, and the comparator input
* The decoupling starts charged, because the 50 ohm source would take 160 ns to fill it.
vref vref_src 0 {vref}
rref vref_src vref 50
xdecap vref vss vref_decap
.ic v(vref)={vref}
vtrk trk_src 0 pulse(0 {vdd} {t_reset - t_half} 50p 50p {t_track + 2*t_half - 50p} {t_conv})
rtrk trk_src trk_in 50
xtrack track trk_in vddd vss sg13g2_buf_2
vhigh dhigh 0 {vdd}
vlow dlow 0 0
xca ca dhigh vddd vss sg13g2_inv_2
xcb cb dlow vddd vss sg13g2_inv_2
xdrvp vref vss vdda track boostp topp ca cb ca cb ca cb ca cb ca cb ca cb ca cb ca cb ca cb ca
+ bp1a bp1b bp2a bp2b bp3a bp3b bp4a bp4b bp5a bp5b bp6a bp6b bp7a bp7b bp8a bp8b bp9a bp9b bp10 cdac_driver
xdacp topp vss bp1a bp1b bp2a bp2b bp3a bp3b bp4a bp4b bp5a bp5b bp6a bp6b bp7a bp7b bp8a bp8b bp9a bp9b bp10 cdac
xcmpp topp vss cap_cmim w=3.1u l=3.1u
xdrvn vref vss vdda track boostn topn ca cb ca cb ca cb ca cb ca cb ca cb ca cb ca cb ca cb ca
+ bn1a bn1b bn2a bn2b bn3a bn3b bn4a bn4b bn5a bn5b bn6a bn6b bn7a bn7b bn8a bn8b bn9a bn9b bn10 cdac_driver
xdacn topn vss bn1a bn1b bn2a bn2b bn3a bn3b bn4a bn4b bn5a bn5b bn6a bn6b bn7a bn7b bn8a bn8b bn9a bn9b bn10 cdac
xcmpn topn vss cap_cmim w=3.1u l=3.1u

.control
save v(bp6a) v(bp6b) v(xdrvp.well) v(xdrvp.trackb) v(boostp) v(sample) v(topp) v(vdda) v(vinn) v(vinp) v(xp.body) v(xp.cb_bot) v(xp.cb_top) v(xp.discharge) v(xp.pgate) v(xp.sample_b) v(xp.sample_bd) v(xp.sample_d) v(xp.stack)
tran 10p 290n uic

* take the largest voltage across any two terminals
* M1
let stress_m1_v = vecmax(abs(v(boostp) - v(topp)))
let pair = vecmax(abs(v(boostp) - v(vinp)))
let stress_m1_v = (pair gt stress_m1_v) * pair + (pair le stress_m1_v) * stress_m1_v
let pair = vecmax(abs(v(boostp) - v(xp.body)))
let stress_m1_v = (pair gt stress_m1_v) * pair + (pair le stress_m1_v) * stress_m1_v
let pair = vecmax(abs(v(topp) - v(vinp)))
let stress_m1_v = (pair gt stress_m1_v) * pair + (pair le stress_m1_v) * stress_m1_v
let pair = vecmax(abs(v(topp) - v(xp.body)))
let stress_m1_v = (pair gt stress_m1_v) * pair + (pair le stress_m1_v) * stress_m1_v
let pair = vecmax(abs(v(vinp) - v(xp.body)))
let stress_m1_v = (pair gt stress_m1_v) * pair + (pair le stress_m1_v) * stress_m1_v

* M2
let stress_m2_v = vecmax(abs(v(topp) - v(vinn)))
let pair = vecmax(abs(v(topp)))
let stress_m2_v = (pair gt stress_m2_v) * pair + (pair le stress_m2_v) * stress_m2_v
let pair = vecmax(abs(v(vinn)))
let stress_m2_v = (pair gt stress_m2_v) * pair + (pair le stress_m2_v) * stress_m2_v

* M3
let stress_m3_v = vecmax(abs(v(boostp) - v(vinp)))
let pair = vecmax(abs(v(boostp) - v(xp.body)))
let stress_m3_v = (pair gt stress_m3_v) * pair + (pair le stress_m3_v) * stress_m3_v
let pair = vecmax(abs(v(boostp) - v(xp.cb_bot)))
let stress_m3_v = (pair gt stress_m3_v) * pair + (pair le stress_m3_v) * stress_m3_v
let pair = vecmax(abs(v(vinp) - v(xp.body)))
let stress_m3_v = (pair gt stress_m3_v) * pair + (pair le stress_m3_v) * stress_m3_v
let pair = vecmax(abs(v(vinp) - v(xp.cb_bot)))
let stress_m3_v = (pair gt stress_m3_v) * pair + (pair le stress_m3_v) * stress_m3_v
let pair = vecmax(abs(v(xp.body) - v(xp.cb_bot)))
let stress_m3_v = (pair gt stress_m3_v) * pair + (pair le stress_m3_v) * stress_m3_v

* M4
let stress_m4_v = vecmax(abs(v(xp.cb_bot)))
let pair = vecmax(abs(v(xp.sample_bd)))
let stress_m4_v = (pair gt stress_m4_v) * pair + (pair le stress_m4_v) * stress_m4_v
let pair = vecmax(abs(v(xp.cb_bot) - v(xp.sample_bd)))
let stress_m4_v = (pair gt stress_m4_v) * pair + (pair le stress_m4_v) * stress_m4_v

* M5
let stress_m5_v = vecmax(abs(v(boostp) - v(vdda)))
let pair = vecmax(abs(v(boostp) - v(xp.cb_top)))
let stress_m5_v = (pair gt stress_m5_v) * pair + (pair le stress_m5_v) * stress_m5_v
let pair = vecmax(abs(v(vdda) - v(xp.cb_top)))
let stress_m5_v = (pair gt stress_m5_v) * pair + (pair le stress_m5_v) * stress_m5_v

* M6
let stress_m6_v = vecmax(abs(v(boostp) - v(xp.cb_top)))
let pair = vecmax(abs(v(boostp) - v(xp.pgate)))
let stress_m6_v = (pair gt stress_m6_v) * pair + (pair le stress_m6_v) * stress_m6_v
let pair = vecmax(abs(v(xp.cb_top) - v(xp.pgate)))
let stress_m6_v = (pair gt stress_m6_v) * pair + (pair le stress_m6_v) * stress_m6_v

* M7
let stress_m7_v = vecmax(abs(v(boostp) - v(xp.cb_top)))
let pair = vecmax(abs(v(boostp) - v(xp.pgate)))
let stress_m7_v = (pair gt stress_m7_v) * pair + (pair le stress_m7_v) * stress_m7_v
let pair = vecmax(abs(v(xp.cb_top) - v(xp.pgate)))
let stress_m7_v = (pair gt stress_m7_v) * pair + (pair le stress_m7_v) * stress_m7_v

* M8
let stress_m8_v = vecmax(abs(v(boostp) - v(xp.body)))
let pair = vecmax(abs(v(boostp) - v(xp.cb_bot)))
let stress_m8_v = (pair gt stress_m8_v) * pair + (pair le stress_m8_v) * stress_m8_v
let pair = vecmax(abs(v(boostp) - v(xp.pgate)))
let stress_m8_v = (pair gt stress_m8_v) * pair + (pair le stress_m8_v) * stress_m8_v
let pair = vecmax(abs(v(xp.body) - v(xp.cb_bot)))
let stress_m8_v = (pair gt stress_m8_v) * pair + (pair le stress_m8_v) * stress_m8_v
let pair = vecmax(abs(v(xp.body) - v(xp.pgate)))
let stress_m8_v = (pair gt stress_m8_v) * pair + (pair le stress_m8_v) * stress_m8_v
let pair = vecmax(abs(v(xp.cb_bot) - v(xp.pgate)))
let stress_m8_v = (pair gt stress_m8_v) * pair + (pair le stress_m8_v) * stress_m8_v

* M9
let stress_m9_v = vecmax(abs(v(sample) - v(xp.body)))
let pair = vecmax(abs(v(sample) - v(xp.cb_bot)))
let stress_m9_v = (pair gt stress_m9_v) * pair + (pair le stress_m9_v) * stress_m9_v
let pair = vecmax(abs(v(sample) - v(xp.pgate)))
let stress_m9_v = (pair gt stress_m9_v) * pair + (pair le stress_m9_v) * stress_m9_v
let pair = vecmax(abs(v(xp.body) - v(xp.cb_bot)))
let stress_m9_v = (pair gt stress_m9_v) * pair + (pair le stress_m9_v) * stress_m9_v
let pair = vecmax(abs(v(xp.body) - v(xp.pgate)))
let stress_m9_v = (pair gt stress_m9_v) * pair + (pair le stress_m9_v) * stress_m9_v
let pair = vecmax(abs(v(xp.cb_bot) - v(xp.pgate)))
let stress_m9_v = (pair gt stress_m9_v) * pair + (pair le stress_m9_v) * stress_m9_v

* M10
let stress_m10_v = vecmax(abs(v(vdda) - v(xp.discharge)))
let pair = vecmax(abs(v(vdda) - v(xp.stack)))
let stress_m10_v = (pair gt stress_m10_v) * pair + (pair le stress_m10_v) * stress_m10_v
let pair = vecmax(abs(v(xp.discharge) - v(xp.stack)))
let stress_m10_v = (pair gt stress_m10_v) * pair + (pair le stress_m10_v) * stress_m10_v

* M20
let stress_m20_v = vecmax(abs(v(boostp) - v(xp.cb_top)))
let pair = vecmax(abs(v(boostp) - v(xp.stack)))
let stress_m20_v = (pair gt stress_m20_v) * pair + (pair le stress_m20_v) * stress_m20_v
let pair = vecmax(abs(v(xp.cb_top) - v(xp.stack)))
let stress_m20_v = (pair gt stress_m20_v) * pair + (pair le stress_m20_v) * stress_m20_v

* M21
let stress_m21_v = vecmax(abs(v(boostp) - v(vdda)))
let pair = vecmax(abs(v(boostp) - v(xp.stack)))
let stress_m21_v = (pair gt stress_m21_v) * pair + (pair le stress_m21_v) * stress_m21_v
let pair = vecmax(abs(v(vdda) - v(xp.stack)))
let stress_m21_v = (pair gt stress_m21_v) * pair + (pair le stress_m21_v) * stress_m21_v

* M11
let stress_m11_v = vecmax(abs(v(xp.discharge)))
let pair = vecmax(abs(v(xp.sample_b)))
let stress_m11_v = (pair gt stress_m11_v) * pair + (pair le stress_m11_v) * stress_m11_v
let pair = vecmax(abs(v(xp.discharge) - v(xp.sample_b)))
let stress_m11_v = (pair gt stress_m11_v) * pair + (pair le stress_m11_v) * stress_m11_v

* M12
let stress_m12_v = vecmax(abs(v(boostp) - v(xp.body)))
let pair = vecmax(abs(v(boostp) - v(xp.cb_bot)))
let stress_m12_v = (pair gt stress_m12_v) * pair + (pair le stress_m12_v) * stress_m12_v
let pair = vecmax(abs(v(xp.body) - v(xp.cb_bot)))
let stress_m12_v = (pair gt stress_m12_v) * pair + (pair le stress_m12_v) * stress_m12_v

* M13
let stress_m13_v = vecmax(abs(v(xp.body)))
let pair = vecmax(abs(v(xp.sample_b)))
let stress_m13_v = (pair gt stress_m13_v) * pair + (pair le stress_m13_v) * stress_m13_v
let pair = vecmax(abs(v(xp.body) - v(xp.sample_b)))
let stress_m13_v = (pair gt stress_m13_v) * pair + (pair le stress_m13_v) * stress_m13_v

* M14
let stress_m14_v = vecmax(abs(v(sample) - v(vdda)))
let pair = vecmax(abs(v(sample) - v(xp.sample_b)))
let stress_m14_v = (pair gt stress_m14_v) * pair + (pair le stress_m14_v) * stress_m14_v
let pair = vecmax(abs(v(vdda) - v(xp.sample_b)))
let stress_m14_v = (pair gt stress_m14_v) * pair + (pair le stress_m14_v) * stress_m14_v

* M15
let stress_m15_v = vecmax(abs(v(sample)))
let pair = vecmax(abs(v(sample) - v(xp.sample_b)))
let stress_m15_v = (pair gt stress_m15_v) * pair + (pair le stress_m15_v) * stress_m15_v
let pair = vecmax(abs(v(xp.sample_b)))
let stress_m15_v = (pair gt stress_m15_v) * pair + (pair le stress_m15_v) * stress_m15_v

* M16
let stress_m16_v = vecmax(abs(v(vdda) - v(xp.sample_b)))
let pair = vecmax(abs(v(vdda) - v(xp.sample_d)))
let stress_m16_v = (pair gt stress_m16_v) * pair + (pair le stress_m16_v) * stress_m16_v
let pair = vecmax(abs(v(xp.sample_b) - v(xp.sample_d)))
let stress_m16_v = (pair gt stress_m16_v) * pair + (pair le stress_m16_v) * stress_m16_v

* M17
let stress_m17_v = vecmax(abs(v(xp.sample_b)))
let pair = vecmax(abs(v(xp.sample_d)))
let stress_m17_v = (pair gt stress_m17_v) * pair + (pair le stress_m17_v) * stress_m17_v
let pair = vecmax(abs(v(xp.sample_b) - v(xp.sample_d)))
let stress_m17_v = (pair gt stress_m17_v) * pair + (pair le stress_m17_v) * stress_m17_v

* M18
let stress_m18_v = vecmax(abs(v(vdda) - v(xp.sample_bd)))
let pair = vecmax(abs(v(vdda) - v(xp.sample_d)))
let stress_m18_v = (pair gt stress_m18_v) * pair + (pair le stress_m18_v) * stress_m18_v
let pair = vecmax(abs(v(xp.sample_bd) - v(xp.sample_d)))
let stress_m18_v = (pair gt stress_m18_v) * pair + (pair le stress_m18_v) * stress_m18_v

* M19
let stress_m19_v = vecmax(abs(v(xp.sample_bd)))
let pair = vecmax(abs(v(xp.sample_d)))
let stress_m19_v = (pair gt stress_m19_v) * pair + (pair le stress_m19_v) * stress_m19_v
let pair = vecmax(abs(v(xp.sample_bd) - v(xp.sample_d)))
let stress_m19_v = (pair gt stress_m19_v) * pair + (pair le stress_m19_v) * stress_m19_v

* C1
let stress_c1_v = vecmax(abs(v(xp.cb_bot) - v(xp.cb_top)))

* step-6 shorts and their well bias in the P-side driver
* MS6A
let stress_ms6a_v = vecmax(abs(v(bp6a) - v(boostp)))
let pair = vecmax(abs(v(bp6a) - v(topp)))
let stress_ms6a_v = (pair gt stress_ms6a_v) * pair + (pair le stress_ms6a_v) * stress_ms6a_v
let pair = vecmax(abs(v(bp6a) - v(xdrvp.well)))
let stress_ms6a_v = (pair gt stress_ms6a_v) * pair + (pair le stress_ms6a_v) * stress_ms6a_v
let pair = vecmax(abs(v(boostp) - v(topp)))
let stress_ms6a_v = (pair gt stress_ms6a_v) * pair + (pair le stress_ms6a_v) * stress_ms6a_v
let pair = vecmax(abs(v(boostp) - v(xdrvp.well)))
let stress_ms6a_v = (pair gt stress_ms6a_v) * pair + (pair le stress_ms6a_v) * stress_ms6a_v
let pair = vecmax(abs(v(topp) - v(xdrvp.well)))
let stress_ms6a_v = (pair gt stress_ms6a_v) * pair + (pair le stress_ms6a_v) * stress_ms6a_v

* MS6B
let stress_ms6b_v = vecmax(abs(v(bp6b) - v(boostp)))
let pair = vecmax(abs(v(bp6b) - v(topp)))
let stress_ms6b_v = (pair gt stress_ms6b_v) * pair + (pair le stress_ms6b_v) * stress_ms6b_v
let pair = vecmax(abs(v(bp6b) - v(xdrvp.well)))
let stress_ms6b_v = (pair gt stress_ms6b_v) * pair + (pair le stress_ms6b_v) * stress_ms6b_v
let pair = vecmax(abs(v(boostp) - v(topp)))
let stress_ms6b_v = (pair gt stress_ms6b_v) * pair + (pair le stress_ms6b_v) * stress_ms6b_v
let pair = vecmax(abs(v(boostp) - v(xdrvp.well)))
let stress_ms6b_v = (pair gt stress_ms6b_v) * pair + (pair le stress_ms6b_v) * stress_ms6b_v
let pair = vecmax(abs(v(topp) - v(xdrvp.well)))
let stress_ms6b_v = (pair gt stress_ms6b_v) * pair + (pair le stress_ms6b_v) * stress_ms6b_v

* MWF
let stress_mwf_v = vecmax(abs(v(xdrvp.well) - v(boostp)))
let pair = vecmax(abs(v(xdrvp.well) - v(topp)))
let stress_mwf_v = (pair gt stress_mwf_v) * pair + (pair le stress_mwf_v) * stress_mwf_v
let pair = vecmax(abs(v(boostp) - v(topp)))
let stress_mwf_v = (pair gt stress_mwf_v) * pair + (pair le stress_mwf_v) * stress_mwf_v

* MWC
let stress_mwc_v = vecmax(abs(v(xdrvp.well) - v(xdrvp.trackb)))
let pair = vecmax(abs(v(xdrvp.well)))
let stress_mwc_v = (pair gt stress_mwc_v) * pair + (pair le stress_mwc_v) * stress_mwc_v
let pair = vecmax(abs(v(xdrvp.trackb)))
let stress_mwc_v = (pair gt stress_mwc_v) * pair + (pair le stress_mwc_v) * stress_mwc_v

let stress_s6_v = (stress_ms6b_v gt stress_ms6a_v) * stress_ms6b_v + (stress_ms6b_v le stress_ms6a_v) * stress_ms6a_v

let stress_max_v = stress_m1_v
let stress_max_v = (stress_m2_v gt stress_max_v) * stress_m2_v + (stress_m2_v le stress_max_v) * stress_max_v
let stress_max_v = (stress_m3_v gt stress_max_v) * stress_m3_v + (stress_m3_v le stress_max_v) * stress_max_v
let stress_max_v = (stress_m4_v gt stress_max_v) * stress_m4_v + (stress_m4_v le stress_max_v) * stress_max_v
let stress_max_v = (stress_m5_v gt stress_max_v) * stress_m5_v + (stress_m5_v le stress_max_v) * stress_max_v
let stress_max_v = (stress_m6_v gt stress_max_v) * stress_m6_v + (stress_m6_v le stress_max_v) * stress_max_v
let stress_max_v = (stress_m7_v gt stress_max_v) * stress_m7_v + (stress_m7_v le stress_max_v) * stress_max_v
let stress_max_v = (stress_m8_v gt stress_max_v) * stress_m8_v + (stress_m8_v le stress_max_v) * stress_max_v
let stress_max_v = (stress_m9_v gt stress_max_v) * stress_m9_v + (stress_m9_v le stress_max_v) * stress_max_v
let stress_max_v = (stress_m10_v gt stress_max_v) * stress_m10_v + (stress_m10_v le stress_max_v) * stress_max_v
let stress_max_v = (stress_m20_v gt stress_max_v) * stress_m20_v + (stress_m20_v le stress_max_v) * stress_max_v
let stress_max_v = (stress_m21_v gt stress_max_v) * stress_m21_v + (stress_m21_v le stress_max_v) * stress_max_v
let stress_max_v = (stress_m11_v gt stress_max_v) * stress_m11_v + (stress_m11_v le stress_max_v) * stress_max_v
let stress_max_v = (stress_m12_v gt stress_max_v) * stress_m12_v + (stress_m12_v le stress_max_v) * stress_max_v
let stress_max_v = (stress_m13_v gt stress_max_v) * stress_m13_v + (stress_m13_v le stress_max_v) * stress_max_v
let stress_max_v = (stress_m14_v gt stress_max_v) * stress_m14_v + (stress_m14_v le stress_max_v) * stress_max_v
let stress_max_v = (stress_m15_v gt stress_max_v) * stress_m15_v + (stress_m15_v le stress_max_v) * stress_max_v
let stress_max_v = (stress_m16_v gt stress_max_v) * stress_m16_v + (stress_m16_v le stress_max_v) * stress_max_v
let stress_max_v = (stress_m17_v gt stress_max_v) * stress_m17_v + (stress_m17_v le stress_max_v) * stress_max_v
let stress_max_v = (stress_m18_v gt stress_max_v) * stress_m18_v + (stress_m18_v le stress_max_v) * stress_max_v
let stress_max_v = (stress_m19_v gt stress_max_v) * stress_m19_v + (stress_m19_v le stress_max_v) * stress_max_v
let stress_max_v = (stress_c1_v gt stress_max_v) * stress_c1_v + (stress_c1_v le stress_max_v) * stress_max_v
let stress_max_v = (stress_ms6a_v gt stress_max_v) * stress_ms6a_v + (stress_ms6a_v le stress_max_v) * stress_max_v
let stress_max_v = (stress_ms6b_v gt stress_max_v) * stress_ms6b_v + (stress_ms6b_v le stress_max_v) * stress_max_v
let stress_max_v = (stress_mwf_v gt stress_max_v) * stress_mwf_v + (stress_mwf_v le stress_max_v) * stress_max_v
let stress_max_v = (stress_mwc_v gt stress_max_v) * stress_mwc_v + (stress_mwc_v le stress_max_v) * stress_max_v

echo "stress_m1_v = $&stress_m1_v"
echo "stress_m2_v = $&stress_m2_v"
echo "stress_m3_v = $&stress_m3_v"
echo "stress_m4_v = $&stress_m4_v"
echo "stress_m5_v = $&stress_m5_v"
echo "stress_m6_v = $&stress_m6_v"
echo "stress_m7_v = $&stress_m7_v"
echo "stress_m8_v = $&stress_m8_v"
echo "stress_m9_v = $&stress_m9_v"
echo "stress_m10_v = $&stress_m10_v"
echo "stress_m20_v = $&stress_m20_v"
echo "stress_m21_v = $&stress_m21_v"
echo "stress_m11_v = $&stress_m11_v"
echo "stress_m12_v = $&stress_m12_v"
echo "stress_m13_v = $&stress_m13_v"
echo "stress_m14_v = $&stress_m14_v"
echo "stress_m15_v = $&stress_m15_v"
echo "stress_m16_v = $&stress_m16_v"
echo "stress_m17_v = $&stress_m17_v"
echo "stress_m18_v = $&stress_m18_v"
echo "stress_m19_v = $&stress_m19_v"
echo "stress_c1_v = $&stress_c1_v"
echo "stress_max_v = $&stress_max_v"
echo "stress_ms6a_v = $&stress_ms6a_v"
echo "stress_ms6b_v = $&stress_ms6b_v"
echo "stress_mwf_v = $&stress_mwf_v"
echo "stress_mwc_v = $&stress_mwc_v"
echo "stress_step6_short_v = $&stress_s6_v"
if stress_m1_v = stress_max_v
  echo "worst device M1"
end
if stress_m2_v = stress_max_v
  echo "worst device M2"
end
if stress_m3_v = stress_max_v
  echo "worst device M3"
end
if stress_m4_v = stress_max_v
  echo "worst device M4"
end
if stress_m5_v = stress_max_v
  echo "worst device M5"
end
if stress_m6_v = stress_max_v
  echo "worst device M6"
end
if stress_m7_v = stress_max_v
  echo "worst device M7"
end
if stress_m8_v = stress_max_v
  echo "worst device M8"
end
if stress_m9_v = stress_max_v
  echo "worst device M9"
end
if stress_m10_v = stress_max_v
  echo "worst device M10"
end
if stress_m20_v = stress_max_v
  echo "worst device M20"
end
if stress_m21_v = stress_max_v
  echo "worst device M21"
end
if stress_m11_v = stress_max_v
  echo "worst device M11"
end
if stress_m12_v = stress_max_v
  echo "worst device M12"
end
if stress_m13_v = stress_max_v
  echo "worst device M13"
end
if stress_m14_v = stress_max_v
  echo "worst device M14"
end
if stress_m15_v = stress_max_v
  echo "worst device M15"
end
if stress_m16_v = stress_max_v
  echo "worst device M16"
end
if stress_m17_v = stress_max_v
  echo "worst device M17"
end
if stress_m18_v = stress_max_v
  echo "worst device M18"
end
if stress_m19_v = stress_max_v
  echo "worst device M19"
end
if stress_c1_v = stress_max_v
  echo "worst device C1"
end
if stress_ms6a_v = stress_max_v
  echo "worst device MS6A"
end
if stress_ms6b_v = stress_max_v
  echo "worst device MS6B"
end
if stress_mwf_v = stress_max_v
  echo "worst device MWF"
end
if stress_mwc_v = stress_max_v
  echo "worst device MWC"
end
.endc
.end

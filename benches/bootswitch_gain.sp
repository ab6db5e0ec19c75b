bootswitch held-value gain and offset
.include ../build/netlist/bootswitch.spice
.include sg13g2_stdcell.spice

.param cm=0.6
.param fs=1.0
.param level1=0.95
.param level2=-0.95
.param level3=0
.param t_reset=100n
.param t_conv=62.5n
.param t_track=15.625n
.param cross=2.4u

* ramp the supplies from zero
vdda vdda 0 pwl(0 0 5n {vdd})
vddd vddd 0 pwl(0 0 5n {vdd})
vss vss 0 0

* drive SAMPLE through the kit buffer
vclk clk_src 0 pulse(0 {vdd} {t_reset} 50p 50p {t_track - 50p} {t_conv})
rclk clk_src clk_in 50
xbuf sample clk_in vddd vss sg13g2_buf_2

* step the differential input in mid-hold, 50 ohm a side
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

* load the top plates and BOOST as in the converter
xctp topp vss cap_cmim w=38.3u l=38.3u
xctn topn vss cap_cmim w=38.3u l=38.3u
xs6p1 topp boostp b6p1 vss sg13_lv_nmos w=1u l=0.13u
xs6p2 topp boostp b6p2 vss sg13_lv_nmos w=1u l=0.13u
xs6n1 topn boostn b6n1 vss sg13_lv_nmos w=1u l=0.13u
xs6n2 topn boostn b6n2 vss sg13_lv_nmos w=1u l=0.13u
xc6p1 topp b6p1 cap_cmim w=4.7u l=4.7u
xc6p2 topp b6p2 cap_cmim w=4.7u l=4.7u
xc6n1 topn b6n1 cap_cmim w=4.7u l=4.7u
xc6n2 topn b6n2 cap_cmim w=4.7u l=4.7u

.control
save v(topp) v(topn)
tran 10p 290n uic
let held = v(topp) - v(topn)

* read each held value at the first decision, then before and after the input moves
meas tran held_pos find held at=119.5n
meas tran held_neg find held at=182n
meas tran held_zero find held at=244.5n
meas tran late_pos find held at=139n
meas tran late_neg find held at=201.5n
meas tran moved_pos find held at=161n
meas tran moved_neg find held at=223.5n

let gain_error_pct = 100 * ((held_pos - held_neg) / 1.9 - 1)
let offset_mv = 1000 * held_zero
let droop_mv = 1000 * ((late_pos - held_pos) - (late_neg - held_neg)) / 2
let feedthrough_mv = 1000 * ((moved_pos - late_pos) - (moved_neg - late_neg)) / 2
echo "gain_error_pct = $&gain_error_pct"
echo "offset_mv = $&offset_mv"
echo "droop_mv = $&droop_mv"
echo "feedthrough_mv = $&feedthrough_mv"
echo "held_pos_v = $&held_pos"
echo "held_neg_v = $&held_neg"
.endc
.end

bootswitch held-value gain and offset
.include ../build/netlist/bootswitch.spice
.include ../build/netlist/cdac.spice
.include ../build/netlist/cdac_driver.spice
.include ../build/netlist/vref_decap.spice
.include sg13g2_stdcell.spice

.param cm=0.6
.param fs=1.0
.param level1=0.95
.param level2=-0.95
.param level3=0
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
save v(topp) v(topn)
tran 10p 290n uic
let held = v(topp) - v(topn)

* read each held value before TRACK falls, after the step-6 drivers take over,
* later in hold and after the input moves
meas tran held_pos find held at=117.378n
meas tran held_neg find held at=179.878n
meas tran held_zero find held at=242.378n
meas tran taken_pos find held at=119.5n
meas tran taken_neg find held at=182n
meas tran late_pos find held at=139n
meas tran late_neg find held at=201.5n
meas tran moved_pos find held at=161n
meas tran moved_neg find held at=223.5n

let gain_error_pct = 100 * ((held_pos - held_neg) / 1.9 - 1)
let offset_mv = 1000 * held_zero
let step6_ratio = (taken_pos - taken_neg) / (held_pos - held_neg)
let droop_mv = 1000 * ((late_pos - taken_pos) - (late_neg - taken_neg)) / 2
let feedthrough_mv = 1000 * ((moved_pos - late_pos) - (moved_neg - late_neg)) / 2
echo "gain_error_pct = $&gain_error_pct"
echo "offset_mv = $&offset_mv"
echo "step6_ratio = $&step6_ratio"
echo "droop_mv = $&droop_mv"
echo "feedthrough_mv = $&feedthrough_mv"
echo "held_pos_v = $&held_pos"
echo "held_neg_v = $&held_neg"
.endc
.end

bootswitch supply current at 16 MS/s
.include ../build/netlist/bootswitch.spice
.include ../build/netlist/cdac.spice
.include ../build/netlist/cdac_driver.spice
.include ../build/netlist/vref_decap.spice
.include sg13g2_stdcell.spice

.param cm=0.6
.param t_reset=100n
.param t_conv=62.5n
.param t_track=15.625n
.param t_half=1.953125n
.param f_in=0.977meg

* ramp the supplies from zero, VDDA measured alone
vdda vdda 0 pwl(0 0 5n {vdd})
vddd vddd 0 pwl(0 0 5n {vdd})
vss vss 0 0

* drive SAMPLE through the kit buffer
vclk clk_src 0 pulse(0 {vdd} {t_reset} 50p 50p {t_track - 50p} {t_conv})
rclk clk_src clk_in 50
xbuf sample clk_in vddd vss sg13g2_buf_2

* apply a full-scale sine, 50 ohm a side
vinp src_p 0 sin({cm} 0.5 {f_in})
vinn src_n 0 sin({cm} -0.5 {f_in})
rsp src_p vinp 50
rsn src_n vinn 50

* place the switch pair with its loads
xp vdda vss sample vinp vinn topp boostp bootswitch
xn vdda vss sample vinn vinp topn boostn bootswitch
xcxp boostp topn cap_cmim w=2.4u l=2.4u
xcxn boostn topp cap_cmim w=2.4u l=2.4u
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
save i(vdda)
tran 10p 475n uic

* average over five conversions after the first, per switch
meas tran vdda_current avg i(vdda) from=162.5n to=475n
let idd_ua = -1e6 * vdda_current / 2
echo "idd_ua = $&idd_ua"
.endc
.end

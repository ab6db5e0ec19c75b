bootswitch supply current at 16 MS/s
.include ../build/netlist/bootswitch.spice
.include sg13g2_stdcell.spice

.param cm=0.6
.param t_reset=100n
.param t_conv=62.5n
.param t_track=15.625n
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
save i(vdda)
tran 10p 475n uic

* average over five conversions after the first, per switch
meas tran vdda_current avg i(vdda) from=162.5n to=475n
let idd_ua = -1e6 * vdda_current / 2
echo "idd_ua = $&idd_ua"
.endc
.end

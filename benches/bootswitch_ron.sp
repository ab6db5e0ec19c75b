bootswitch on-resistance against input
.include ../build/netlist/bootswitch.spice
.include sg13g2_stdcell.spice

.param cm=0.6
.param t_reset=100n
.param t_ramp=1u
.param i_test=50u

* ramp the supplies from zero
vdda vdda 0 pwl(0 0 5n {vdd})
vddd vddd 0 pwl(0 0 5n {vdd})
vss vss 0 0

* hold SAMPLE high after reset
vclk clk_src 0 pwl(0 0 {t_reset} 0 {t_reset + 50p} {vdd})
rclk clk_src clk_in 50
xbuf sample clk_in vddd vss sg13g2_buf_2

* ramp the input slowly over its range, opposite side mirrored
vinp src_p 0 pwl(0 0.1 {t_reset + 50n} 0.1 {t_reset + 50n + t_ramp} 1.1)
vinn src_n 0 pwl(0 1.1 {t_reset + 50n} 1.1 {t_reset + 50n + t_ramp} 0.1)
rsp src_p vinp 50
rsn src_n vinn 50

* pass opposite test currents through two switches
xsource vdda vss sample vinp vinn out_source boost_source bootswitch
xsink vdda vss sample vinp vinn out_sink boost_sink bootswitch
isource vss out_source {i_test}
isink out_sink vss {i_test}
xcs out_source vss cap_cmim w=38.3u l=38.3u
xck out_sink vss cap_cmim w=38.3u l=38.3u

.control
save v(vinp) v(out_source) v(out_sink)
tran 100p 1.2u uic
let ron = (v(out_source) - v(out_sink)) / 100u

* read the resistance at six input levels and its worst over the ramp
meas tran ron_0p1_ohm find ron at=151n
meas tran ron_0p3_ohm find ron at=350n
meas tran ron_0p5_ohm find ron at=550n
meas tran ron_0p7_ohm find ron at=750n
meas tran ron_0p9_ohm find ron at=950n
meas tran ron_1p1_ohm find ron at=1.149u
meas tran ron_max_ohm max ron from=151n to=1.15u
meas tran ron_min_ohm min ron from=151n to=1.15u
.endc
.end

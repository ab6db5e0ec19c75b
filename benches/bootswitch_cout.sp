bootswitch capacitance added to the top plate in hold
.include ../build/netlist/bootswitch.spice
.include sg13g2_stdcell.spice

.param cm=0.6
.param top=0.6

vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vss vss 0 0

* hold SAMPLE low through the kit buffer
vclk clk_src 0 0
rclk clk_src clk_in 50
xbuf sample clk_in vddd vss sg13g2_buf_2

* bias both inputs at the common mode, 50 ohm a side
vinp src_p 0 {cm}
vinn src_n 0 {cm}
rsp src_p vinp 50
rsn src_n vinn 50

* probe the switch alone and with the cross-coupled capacitor
xalone vdda vss sample vinp vinn top_alone boost_alone bootswitch
vtop_alone top_alone 0 dc {top} ac 1
xpair vdda vss sample vinp vinn top_pair boost_pair bootswitch
xother vdda vss sample vinn vinp top_other boost_other bootswitch
xcross boost_other top_pair cap_cmim w=2.4u l=2.4u
vtop_pair top_pair 0 dc {top} ac 1
xco top_other vss cap_cmim w=38.3u l=38.3u

.control
ac lin 1 1meg 1meg
let c_alone = -imag(i(vtop_alone)) / (2 * pi * 1meg)
let c_pair = -imag(i(vtop_pair)) / (2 * pi * 1meg)
let cout_ff = 1e15 * c_alone
let cout_cross_ff = 1e15 * c_pair
echo "cout_ff = $&cout_ff"
echo "cout_cross_ff = $&cout_cross_ff"
.endc
.end

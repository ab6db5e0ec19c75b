agasar effective sampling instant on known ramps

.include ../spice/agasar.spice

* Conditions
.param vdd=1.2 vref=1.0
.param period=3.90625n edge=50p
* Reset stays low until the reference decoupling has charged through 50 ohm
* The logic's reset synchronizer holds SAMPLE low for two more cycles, so RST_N rises
* two cycles earlier and the first frame still starts at 161.16 ns.
.param release={160.2n - 2*period}
.param frame0={release + 2*period + 0.95625n}
* The ramps cross zero near the first two sampling instants, at the sine's largest slope
.param slope=6e6 centre={frame0 + 4*period + 0.5n}
.param span={slope * 31.25n} level=0.25
.param tstop={frame0 + 3*16*period + 6*period}

* Supplies, reference and clock through 50 ohm
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vref vref_source 0 {vref}
rref vref_source vref 50
vclk clk_source 0 pulse(0 {vdd} 1n {edge} {edge} {period/2 - edge} {period})
rclk clk_source clk 50
vrst rst_source 0 pwl(0 0 {release} 0 {release + edge} {vdd})
rrst rst_source rst_n 50

* Rising ramp through conversion 0, falling ramp through conversion 1, then two DC
* levels that give the gain and offset of the held value, 100 ohm source
vinp inp_source 0 pwl(0 {0.6 - span/2}
+ {centre - 31.25n} {0.6 - span/2} {centre + 31.25n} {0.6 + span/2} {centre + 93.75n} {0.6 - span/2}
+ {centre + 94.75n} {0.6 + level/2} {centre + 156.25n} {0.6 + level/2} {centre + 157.25n} {0.6 - level/2})
vinn inn_source 0 pwl(0 {0.6 + span/2}
+ {centre - 31.25n} {0.6 + span/2} {centre + 31.25n} {0.6 - span/2} {centre + 93.75n} {0.6 + span/2}
+ {centre + 94.75n} {0.6 - level/2} {centre + 156.25n} {0.6 - level/2} {centre + 157.25n} {0.6 + level/2})
rinp inp_source vinp 50
rinn inn_source vinn 50

* Trim at the bank centre
vtrim5 trim5 0 {vdd}
vtrim0 trim0 0 0
xadc vinp vinn vref vdda vddd 0 clk rst_n trim5 trim0 trim0 trim0 trim0 trim0
+ dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 valid agasar

.tran 50p {tstop} 150n uic

.control
* ngspice drops trtol to 1 for the whole circuit when it holds d_cosim logic, and xtrtol
* restores SPICE's default of 7, with 50 ps steps as in adc_sine.sp
set xtrtol=7
save v(inp_source) v(inn_source) v(vinp) v(vinn) v(clk) v(xadc.clkc) v(xadc.boost_p) v(xadc.boost_n) v(xadc.top_p) v(xadc.top_n)
run
set wr_singlescale
set wr_vecnames
wrdata adc_aperture.txt v(inp_source) v(inn_source) v(vinp) v(vinn) v(clk) v(xadc.clkc) v(xadc.boost_p) v(xadc.boost_n) v(xadc.top_p) v(xadc.top_n)
quit
.endc

.end

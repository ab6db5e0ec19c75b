agasar DC levels from power-up

.include ../spice/agasar.spice

* Conditions
.param vdd=1.2 vref=1.0
.param period=3.90625n edge=50p
* Reset stays low until the reference decoupling has charged through 50 ohm
* The logic's reset synchronizer holds SAMPLE low for two more cycles, so RST_N rises
* two cycles earlier and the first frame still starts at 161.16 ns.
.param release={160.2n - 2*period}
.param frame0={release + 2*period + 0.95625n}
.param tstop={frame0 + 12*16*period + 6n}

* Supplies, reference and clock through 50 ohm
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vref vref_source 0 {vref}
rref vref_source vref 50
vclk clk_source 0 pulse(0 {vdd} 1n {edge} {edge} {period/2 - edge} {period})
rclk clk_source clk 50
vrst rst_source 0 pwl(0 0 {release} 0 {release + edge} {vdd})
rrst rst_source rst_n 50

* Twelve differential levels, 100 ohm source
* Each level starts 20 ns before its frame, while the previous sample is held. The
* levels are -0.95, -0.9, the code 160/161 transition, -0.4, -0.15, mid code 512, 0.25,
* mid code 768, mid code 864, 0.8, 0.9 and 0.95 V.
vinp inp_source 0 pwl(0 0.125
+ 203.656n 0.125 204.656n 0.15
+ 266.156n 0.15 267.156n 0.2572265625
+ 328.656n 0.2572265625 329.656n 0.4
+ 391.156n 0.4 392.156n 0.525
+ 453.656n 0.525 454.656n 0.60048828125
+ 516.156n 0.60048828125 517.156n 0.725
+ 578.656n 0.725 579.656n 0.85048828125
+ 641.156n 0.85048828125 642.156n 0.94423828125
+ 703.656n 0.94423828125 704.656n 1
+ 766.156n 1 767.156n 1.05
+ 828.656n 1.05 829.656n 1.075)
vinn inn_source 0 pwl(0 1.075
+ 203.656n 1.075 204.656n 1.05
+ 266.156n 1.05 267.156n 0.9427734375
+ 328.656n 0.9427734375 329.656n 0.8
+ 391.156n 0.8 392.156n 0.675
+ 453.656n 0.675 454.656n 0.59951171875
+ 516.156n 0.59951171875 517.156n 0.475
+ 578.656n 0.475 579.656n 0.34951171875
+ 641.156n 0.34951171875 642.156n 0.25576171875
+ 703.656n 0.25576171875 704.656n 0.2
+ 766.156n 0.2 767.156n 0.15
+ 828.656n 0.15 829.656n 0.125)
rinp inp_source vinp 50
rinn inn_source vinn 50

* Trim at the bank centre
vtrim5 trim5 0 {vdd}
vtrim0 trim0 0 0
xadc vinp vinn vref vdda vddd 0 clk rst_n trim5 trim0 trim0 trim0 trim0 trim0
+ dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 valid agasar

.tran 50p {tstop} uic

.control
* ngspice drops trtol to 1 for the whole circuit when it holds d_cosim logic, and xtrtol
* restores SPICE's default of 7, with 50 ps steps as in adc_sine.sp
set xtrtol=7
set num_threads=1
save v(inp_source) v(inn_source) v(vinp) v(vinn) v(clk) v(valid) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0) v(xadc.boost_p) v(xadc.boost_n) v(vref)
run
set wr_singlescale
set wr_vecnames
wrdata adc_dc.txt v(inp_source) v(inn_source) v(vinp) v(vinn) v(clk) v(valid) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0) v(xadc.boost_p) v(xadc.boost_n) v(vref)
quit
.endc

.end

agasar decision timing and reference droop from power-up

.include ../spice/agasar.spice

* Conditions
.param vdd=1.2 vref=1.0
.param period=3.90625n edge=50p
* Reset stays low until the reference decoupling has charged through 50 ohm
* The logic's reset synchronizer holds SAMPLE low for two more cycles, so RST_N rises
* two cycles earlier and the first frame still starts at 161.16 ns.
.param release={160.2n - 2*period}
.param frame0={release + 2*period + 0.95625n}
.param tstop={frame0 + 3*16*period + 6n}
* Keep the table short, because nothing is measured before reset is released
.param tsave=150n

* Supplies, reference and clock through 50 ohm
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vref vref_source 0 {vref}
rref vref_source vref 50
vclk clk_source 0 pulse(0 {vdd} 1n {edge} {edge} {period/2 - edge} {period})
rclk clk_source clk 50
vrst rst_source 0 pwl(0 0 {release} 0 {release + edge} {vdd})
rrst rst_source rst_n 50

* Three differential levels, 100 ohm source
* Each level starts 20 ns before its frame, while the previous sample is held. The
* levels are -0.9 V, the code 160/161 transition and its mirror near code 864, where
* step 4 draws the most reference charge ahead of decision 5.
vinp inp_source 0 pwl(0 0.15
+ 203.656n 0.15 204.656n 0.2572265625
+ 266.156n 0.2572265625 267.156n 0.94423828125)
vinn inn_source 0 pwl(0 1.05
+ 203.656n 1.05 204.656n 0.9427734375
+ 266.156n 0.9427734375 267.156n 0.25576171875)
rinp inp_source vinp 50
rinn inn_source vinn 50

* Trim at the bank centre
vtrim5 trim5 0 {vdd}
vtrim0 trim0 0 0
xadc vinp vinn vref vdda vddd 0 clk rst_n trim5 trim0 trim0 trim0 trim0 trim0
+ dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 valid agasar

.tran 50p {tstop} {tsave} uic

.control
* ngspice drops trtol to 1 for the whole circuit when it holds d_cosim logic, and xtrtol
* restores SPICE's default of 7, with 50 ps steps as in adc_sine.sp
set xtrtol=7
* Save the codes, the decision chain and every bottom plate
save v(inp_source) v(inn_source) v(vinp) v(vinn) v(clk) v(valid)
+ v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
+ v(vref) v(xadc.boost_p) v(xadc.boost_n) v(xadc.clk_buf) v(xadc.clkc) v(xadc.top_p) v(xadc.top_n)
+ v(xadc.outp) v(xadc.outn) v(xadc.xcomparator.rgp) v(xadc.xcomparator.rgn)
+ v(xadc.botp1a) v(xadc.botp1b) v(xadc.botp2a) v(xadc.botp2b) v(xadc.botp3a) v(xadc.botp3b)
+ v(xadc.botp4a) v(xadc.botp4b) v(xadc.botp5a) v(xadc.botp5b) v(xadc.botp6a) v(xadc.botp6b)
+ v(xadc.botp7a) v(xadc.botp7b) v(xadc.botp8a) v(xadc.botp8b) v(xadc.botp9a) v(xadc.botp9b)
+ v(xadc.botp10)
+ v(xadc.botn1a) v(xadc.botn1b) v(xadc.botn2a) v(xadc.botn2b) v(xadc.botn3a) v(xadc.botn3b)
+ v(xadc.botn4a) v(xadc.botn4b) v(xadc.botn5a) v(xadc.botn5b) v(xadc.botn6a) v(xadc.botn6b)
+ v(xadc.botn7a) v(xadc.botn7b) v(xadc.botn8a) v(xadc.botn8b) v(xadc.botn9a) v(xadc.botn9b)
+ v(xadc.botn10)
run
set wr_singlescale
set wr_vecnames
wrdata adc_timing.txt v(inp_source) v(inn_source) v(vinp) v(vinn) v(clk) v(valid)
+ v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
+ v(vref) v(xadc.boost_p) v(xadc.boost_n) v(xadc.clk_buf) v(xadc.clkc) v(xadc.top_p) v(xadc.top_n)
+ v(xadc.outp) v(xadc.outn) v(xadc.xcomparator.rgp) v(xadc.xcomparator.rgn)
+ v(xadc.botp1a) v(xadc.botp1b) v(xadc.botp2a) v(xadc.botp2b) v(xadc.botp3a) v(xadc.botp3b)
+ v(xadc.botp4a) v(xadc.botp4b) v(xadc.botp5a) v(xadc.botp5b) v(xadc.botp6a) v(xadc.botp6b)
+ v(xadc.botp7a) v(xadc.botp7b) v(xadc.botp8a) v(xadc.botp8b) v(xadc.botp9a) v(xadc.botp9b)
+ v(xadc.botp10)
+ v(xadc.botn1a) v(xadc.botn1b) v(xadc.botn2a) v(xadc.botn2b) v(xadc.botn3a) v(xadc.botn3b)
+ v(xadc.botn4a) v(xadc.botn4b) v(xadc.botn5a) v(xadc.botn5b) v(xadc.botn6a) v(xadc.botn6b)
+ v(xadc.botn7a) v(xadc.botn7b) v(xadc.botn8a) v(xadc.botn8b) v(xadc.botn9a) v(xadc.botn9b)
+ v(xadc.botn10)
quit
.endc

.end

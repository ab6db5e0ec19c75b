agasar sine conversions

.include ../spice/agasar.spice

* Conditions
.param vdd=1.2 vref=1.0
.param period=3.90625n edge=50p
* Reset stays low until the reference decoupling has charged through 50 ohm
* The logic's reset synchronizer holds SAMPLE low for two more cycles, so RST_N rises
* two cycles earlier and the first frame still starts at 161.16 ns.
.param release={160.2n - 2*period}
.param fin=1meg amplitude=0.95 phase=10
.param frame0={release + 2*period + 0.95625n}
.param tstop={frame0 + 17*16*period + 6n}

* Supplies, reference and clock through 50 ohm
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vref vref_source 0 {vref}
rref vref_source vref 50
vclk clk_source 0 pulse(0 {vdd} 1n {edge} {edge} {period/2 - edge} {period})
rclk clk_source clk 50
vrst rst_source 0 pwl(0 0 {release} 0 {release + edge} {vdd})
rrst rst_source rst_n 50

* Differential input, 100 ohm source
vinp inp_source 0 sin(0.6 {amplitude/2} {fin} 0 0 {phase})
vinn inn_source 0 sin(0.6 {-amplitude/2} {fin} 0 0 {phase})
rinp inp_source vinp 50
rinn inn_source vinn 50

* Trim at the bank centre
vtrim5 trim5 0 {vdd}
vtrim0 trim0 0 0
xadc vinp vinn vref vdda vddd 0 clk rst_n trim5 trim0 trim0 trim0 trim0 trim0
+ dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 valid agasar

* Analog supply over the 16 judged conversions
.tran 50p {tstop} uic
.meas tran idd_average avg i(vdda) from={frame0 + 16*period} to={frame0 + 17*16*period}
.meas tran idd_analog_ma param='-1000*idd_average'

.control
* ngspice drops trtol to 1 for the whole circuit when it holds d_cosim logic, and xtrtol
* restores SPICE's default of 7. With it and 50 ps steps, adc_sine at tt on the schematic
* read the same codes but one (85 against 84 at conversion 10) and 0.04239 mA against
* 0.04253 mA, in 9.3 minutes against 16.5 with trtol 1 and 20 ps steps
set xtrtol=7
save v(inp_source) v(inn_source) v(vinp) v(vinn) v(clk) v(valid) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0) v(xadc.boost_p) v(xadc.boost_n) v(xadc.top_p) v(xadc.top_n) i(vdda)
run
set wr_singlescale
set wr_vecnames
wrdata adc_sine.txt v(inp_source) v(inn_source) v(vinp) v(vinn) v(clk) v(valid) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0) v(xadc.boost_p) v(xadc.boost_n) v(xadc.top_p) v(xadc.top_n)
quit
.endc

.end

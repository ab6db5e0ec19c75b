comp_delay: comparator resolving 1 mV of either sign from the CLKC edge
.include ../build/netlist/comparator.spice
.include sg13g2_stdcell.spice
.param vdd=1.2 vref=1.0
.param cm=0.6 overdrive=1m period=3.906n
.param edge={0.5n} quarter={period/4}

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}

* clock and conversion gate into the CLKC AND gate
vclk clk_src 0 pulse(0 {vdd} {edge} 50p 50p {period/2-50p} {period})
rclk clk_src clk 50
* CONV enables cycles 0-1 (preset), 6 (+1 mV), 11 (-1 mV) and 16-26 (one conversion's 11 decisions)
vconv conv_src 0 pwl(0 {vdd} {edge+2*period-quarter} {vdd} {edge+2*period-quarter+50p} 0
+ {edge+6*period-quarter} 0 {edge+6*period-quarter+50p} {vdd} {edge+7*period-quarter} {vdd} {edge+7*period-quarter+50p} 0
+ {edge+11*period-quarter} 0 {edge+11*period-quarter+50p} {vdd} {edge+12*period-quarter} {vdd} {edge+12*period-quarter+50p} 0
+ {edge+16*period-quarter} 0 {edge+16*period-quarter+50p} {vdd} {edge+27*period-quarter} {vdd} {edge+27*period-quarter+50p} 0)
rconv conv_src conv 50
xgate clkc clk conv vddd 0 sg13g2_and2_2

* inputs: -10 mV preset, +1 mV, -1 mV, then residues alternating +-5 mV during the conversion
vdiff diff 0 pwl(0 -10m {edge+2*period-quarter} -10m {edge+2*period-quarter+100p} {overdrive}
+ {edge+7*period-quarter} {overdrive} {edge+7*period-quarter+100p} {-overdrive}
+ {edge+16*period-quarter} {-overdrive} {edge+16*period-quarter+100p} 5m
+ {edge+17*period-quarter} 5m {edge+17*period-quarter+100p} -5m
+ {edge+18*period-quarter} -5m {edge+18*period-quarter+100p} 5m
+ {edge+19*period-quarter} 5m {edge+19*period-quarter+100p} -5m
+ {edge+20*period-quarter} -5m {edge+20*period-quarter+100p} 5m
+ {edge+21*period-quarter} 5m {edge+21*period-quarter+100p} -5m
+ {edge+22*period-quarter} -5m {edge+22*period-quarter+100p} 5m
+ {edge+23*period-quarter} 5m {edge+23*period-quarter+100p} -5m
+ {edge+24*period-quarter} -5m {edge+24*period-quarter+100p} 5m
+ {edge+25*period-quarter} 5m {edge+25*period-quarter+100p} -5m
+ {edge+26*period-quarter} -5m {edge+26*period-quarter+100p} 5m)
rdiff diff 0 1meg
esrcp srcp 0 vol='cm + v(diff)/2'
esrcn srcn 0 vol='cm - v(diff)/2'

* top plates: 2.2 pF each, fed through 500 ohm so kickback stays on them for a few cycles
rtopp srcp inp 500
rtopn srcn inn 500
xtopp inp 0 cap_cmim w=38.3u l=38.3u
xtopn inn 0 cap_cmim w=38.3u l=38.3u

* trim at code 32
vtrim5 trim5 0 {vdd}
vtrim4 trim4 0 0
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0

xdut vdda 0 inp inn clkc trim5 trim4 trim3 trim2 trim1 trim0 outp outn comparator

* next stage: one buffer on each output
xloadp bufp outp vddd 0 sg13g2_buf_2
xloadn bufn outn vddd 0 sg13g2_buf_2

.control
save clkc outp outn vdda vdda#branch
tran 5p 126n
let half = v(vdda)[0]/2

* resolve time, +1 mV at cycle 6
let t6 = 0.5e-9 + 5.5*3.906e-9
meas tran tpos trig v(clkc) val=$&half td=$&t6 rise=1 targ v(outp) val=$&half td=$&t6 rise=1
let t_resolve_ns = tpos*1e9
print t_resolve_ns

* resolve time, -1 mV at cycle 11
let t11 = 0.5e-9 + 10.5*3.906e-9
meas tran tneg trig v(clkc) val=$&half td=$&t11 rise=1 targ v(outn) val=$&half td=$&t11 rise=1
let t_resolve_ns = tneg*1e9
print t_resolve_ns

* VDDA current over one conversion of 16 cycles
let from = 0.5e-9 + 15.75*3.906e-9
let to = from + 16*3.906e-9
meas tran iconv avg vdda#branch from=$&from to=$&to
let idd_conversion_ua = -iconv*1e6
print idd_conversion_ua
.endc
.end

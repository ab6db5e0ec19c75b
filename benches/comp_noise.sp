comp_noise: comparator input-referred noise, a .noise estimate
.include ../build/netlist/comparator.spice
.include sg13g2_stdcell.spice
.param vdd=1.2 vref=1.0
* inputs at the lowest top-plate common mode that adc_timing shows at a decision, by supply
.param cm={vdd < 1.14 ? 0.580 : vdd < 1.26 ? 0.575 : 0.570}
.param period=3.906n

* ngspice has no periodic noise analysis, so the noise is estimated in two steps. A clocked copy
* (xdut) gives the integration time, from CLKC rising through 50% until the regeneration nodes have
* fallen by 10%, and the node voltages halfway through it. A frozen copy (xfrz) is held at that
* operating point with CLKC high: sources hold its integration and regeneration nodes, and .noise
* gives the input-referred density of the difference of the currents into INTP and INTN. That
* density, weighted by the sinc^2 of integration over the integration time, is integrated from
* 1 kHz to 100 GHz. Flicker noise below 1 kHz is left to the offset trim. The kT/C noise of the top
* plates is not included.

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}

* clocked copy, trim at code 32 (lines 1 to 16 on INTP), inputs at the common mode through the top plates
vclk clk_src 0 pulse(0 {vdd} 0.5n 50p 50p {period/2-50p} {period})
rclk clk_src clk 50
xgate clkc clk vddd vddd 0 sg13g2_and2_2
vcm cm_src 0 {cm}
rtopp cm_src inp 500
rtopn cm_src inn 500
xtopp inp 0 cap_cmim w=38.3u l=38.3u
xtopn inn 0 cap_cmim w=38.3u l=38.3u
vhigh high 0 {vdd}
vlow low 0 0
xdut vdda 0 inp inn clkc
+ high low low low low low low low low low low low low low low low low high high high high high high high high high high high high high high high
+ low high high high high high high high high high high high high high high high high low low low low low low low low low low low low low low low
+ outp outn comparator
xloadp bufp outp vddd 0 sg13g2_buf_2
xloadn bufn outn vddd 0 sg13g2_buf_2

* frozen copy in evaluation, driven differentially by vin
xgatef clkf vddd vddd vddd 0 sg13g2_and2_2
vin diff 0 dc 0 ac 1
rdiff diff 0 1meg
efp fsrcp 0 vol='cm + v(diff)/2'
efn fsrcn 0 vol='cm - v(diff)/2'
vprobe fsrcp finp 0
rprobe fsrcn finn 0.001
xfrz vdda 0 finp finn clkf
+ high low low low low low low low low low low low low low low low low high high high high high high high high high high high high high high high
+ low high high high high high high high high high high high high high high high high low low low low low low low low low low low low low low low
+ foutp foutn comparator
xloadfp fbufp foutp vddd 0 sg13g2_buf_2
xloadfn fbufn foutn vddd 0 sg13g2_buf_2
vholdp xfrz.intp 0 {vdd}
vholdn xfrz.intn 0 {vdd}
vholdrp xfrz.rgp 0 {vdd}
vholdrn xfrz.rgn 0 {vdd}
hsensep sensep 0 vholdp 1
hsense sense sensep vholdn -1

.control
save clkc vdda xdut.intp xdut.intn xdut.rgp xdut.rgn
tran 5p 2.5n

* integration time and the halfway operating point
let vddv = v(vdda)[0]
let half = vddv/2
let fallen = 0.9*vddv
let rg = (v(xdut.rgp) + v(xdut.rgn))/2
let int = (v(xdut.intp) + v(xdut.intn))/2
meas tran tup when v(clkc)=$&half rise=1
meas tran tend when rg=$&fallen fall=1
let tint = tend - tup
let tmid = tup + tint/2
meas tran intmid find int at=$&tmid
meas tran rgmid find rg at=$&tmid
let t_int_ps = tint*1e12
print t_int_ps
alter vholdp dc = $&intmid
alter vholdn dc = $&intmid
alter vholdrp dc = $&rgmid
alter vholdrn dc = $&rgmid

* input capacitance of one side in evaluation, differential drive
save all
ac lin 1 100meg 100meg
let input_cap_eval_ff = imag(i(vprobe))/(2*pi*100e6*0.5)*1e15
print input_cap_eval_ff

* input-referred density, sinc^2-weighted and integrated
noise v(sense) vin dec 20 1k 100g
setplot noise1
let f = frequency
let x = pi*f*tran1.tint
let weight = (sin(x)/x)^2
let density = inoise_spectrum^2*weight
let n = length(f)
let total = 0
let k = 1
while k < n
  let total = total + 0.5*(density[k] + density[k-1])*(f[k] - f[k-1])
  let k = k + 1
end
let input_noise_mv_rms = sqrt(total)*1e3
print input_noise_mv_rms
.endc
.end

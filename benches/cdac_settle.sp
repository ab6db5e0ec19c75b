cdac_settle: bottom-plate settling of the largest half and smaller ones

.include ../build/netlist/bootswitch.spice
.include ../build/netlist/cdac.spice
.include ../build/netlist/cdac_driver.spice
.include ../build/netlist/vref_decap.spice
.include sg13g2_stdcell.spice

.param tstep1a = 1n
.param tstep1b = 4n
.param tstep5a = 7n
.param tstep5b = 10n
.param tstep6a = 13n
.param tstep6b = 16n
.param tstep7a = 19n
.param tstep7b = 22n
.param edge = 60p

* Supplies and the reference network
vvddd vddd 0 {vdd}
vvdda vdda 0 {vdd}
vref_src vref_in 0 {vref}
rref vref_in vref 50
xdecap vref 0 vref_decap

* Register outputs into the control inverters, A halves start high
vd1a d1a_src 0 pwl(0 {vdd} {tstep1a} {vdd} {tstep1a + edge} 0)
vd1b d1b_src 0 pwl(0 0 {tstep1b} 0 {tstep1b + edge} {vdd})
vd5a d5a_src 0 pwl(0 {vdd} {tstep5a} {vdd} {tstep5a + edge} 0)
vd5b d5b_src 0 pwl(0 0 {tstep5b} 0 {tstep5b + edge} {vdd})
vd6a d6a_src 0 pwl(0 {vdd} {tstep6a} {vdd} {tstep6a + edge} 0)
vd6b d6b_src 0 pwl(0 0 {tstep6b} 0 {tstep6b + edge} {vdd})
vd7a d7a_src 0 pwl(0 {vdd} {tstep7a} {vdd} {tstep7a + edge} 0)
vd7b d7b_src 0 pwl(0 0 {tstep7b} 0 {tstep7b + edge} {vdd})
rd1a d1a_src d1a 100
rd1b d1b_src d1b 100
rd5a d5a_src d5a 100
rd5b d5b_src d5b 100
rd6a d6a_src d6a 100
rd6b d6b_src d6b 100
rd7a d7a_src d7a 100
rd7b d7b_src d7b 100
vhigh dhigh 0 {vdd}
vlow dlow 0 0

* Control inverters and the TRACK buffer on VDDD
xi1a c1a d1a vddd 0 sg13g2_inv_2
xi1b c1b d1b vddd 0 sg13g2_inv_2
xi2a c2a dhigh vddd 0 sg13g2_inv_2
xi2b c2b dlow vddd 0 sg13g2_inv_2
xi3a c3a dhigh vddd 0 sg13g2_inv_2
xi3b c3b dlow vddd 0 sg13g2_inv_2
xi4a c4a dhigh vddd 0 sg13g2_inv_2
xi4b c4b dlow vddd 0 sg13g2_inv_2
xi5a c5a d5a vddd 0 sg13g2_inv_2
xi5b c5b d5b vddd 0 sg13g2_inv_2
xi6a c6a d6a vddd 0 sg13g2_inv_2
xi6b c6b d6b vddd 0 sg13g2_inv_2
xi7a c7a d7a vddd 0 sg13g2_inv_2
xi7b c7b d7b vddd 0 sg13g2_inv_2
xi8a c8a dhigh vddd 0 sg13g2_inv_2
xi8b c8b dlow vddd 0 sg13g2_inv_2
xi9a c9a dhigh vddd 0 sg13g2_inv_2
xi9b c9b dlow vddd 0 sg13g2_inv_2
xi10 c10 dlow vddd 0 sg13g2_inv_2
xtrack track dlow vddd 0 sg13g2_buf_2

* Sampling switch in hold, SAMPLE low through the kit buffer, inputs at the common mode
vsample dsample 0 0
rsample dsample dsample_in 50
xsample sample dsample_in vddd 0 sg13g2_buf_2
vin_src vin_in 0 0.6
rin vin_in vin 50
xswitch vdda 0 sample vin vin top boost bootswitch

* Drivers and array of one side
xdrv vref 0 vdda track boost top c1a c1b c2a c2b c3a c3b c4a c4b c5a c5b c6a c6b c7a c7b c8a c8b c9a c9b c10
+ bot1a bot1b bot2a bot2b bot3a bot3b bot4a bot4b bot5a bot5b bot6a bot6b bot7a bot7b bot8a bot8b bot9a bot9b bot10
+ cdac_driver
xdac top 0 bot1a bot1b bot2a bot2b bot3a bot3b bot4a bot4b bot5a bot5b bot6a bot6b bot7a bot7b bot8a bot8b
+ bot9a bot9b bot10 cdac

* Comparator input and the cross-coupled capacitor on TOP, and a DC path for the floating plate
xcp top 0 cap_cmim w=3.1u l=3.1u
xcross top 0 cap_cmim w=2.4u l=2.4u
vcm cm 0 0.6
rcm cm top 1g

.control
set noaskquit
save v(vddd) v(top) v(vref) v(c1a) v(c1b) v(c5a) v(c5b) v(c6a) v(c6b) v(c7a) v(c7b)
save v(bot1a) v(bot1b) v(bot5a) v(bot5b) v(bot6a) v(bot6b) v(bot7a) v(bot7b)
* 5 ps steps against 2 ps at tt: tau_max_ns 0.117316 against 0.117364 and each delay within
* 0.2 ps, in half the CPU time (signoff sim cdac_settle, schematic)
tran 5p 25n 0 5p

let vh = v(vddd)[0] / 2
set taumax = 0
set resmax = 0

* Measure each edge against its own target, VSS for an A half and VREF for a B half
foreach k 1 5 6 7
  set units = 96
  if $k = 5
    set units = 16
  end
  if $k = 6
    set units = 8
  end
  if $k = 7
    set units = 4
  end
  foreach half a b
    strcmp isa $half a
    if $isa = 0
      let err = v(bot{$k}{$half})
    else
      let err = v(vref) - v(bot{$k}{$half})
    end
    let t0 = -1
    let t10 = -1
    let t1 = -1
    let tmid = -1
    meas tran t0 when v(c{$k}{$half})=vh cross=1 > /dev/null
    meas tran t10 when err=0.1 fall=1 > /dev/null
    meas tran t1 when err=0.01 fall=1 > /dev/null
    meas tran tmid when err=0.5 fall=1 > /dev/null
    if t0 < 0 or t10 < 0 or t1 < 0 or tmid < 0
      echo "error: edge of BOT{$k}{$half} not found"
      quit 1
    end
    let tau = (t1 - t10) / ln(10)
    let tres = t0 + 1.25n
    let tend = t0 + 2.9n
    let e1 = -1
    let top1 = -1
    let top2 = -1
    meas tran e1 find err at=tres > /dev/null
    meas tran top1 find v(top) at=tres > /dev/null
    meas tran top2 find v(top) at=tend > /dev/null
    if e1 = -1 or top1 = -1 or top2 = -1
      echo "error: residual of BOT{$k}{$half} not found"
      quit 1
    end
    let vr = v(vref)[0]
    let res = abs(e1) * $units / vr
    let topres = abs(top1 - top2) / (vr / 528)
    let tau_ns = tau * 1e9
    let delay_ns = (tmid - t0) * 1e9
    echo "tau_{$k}{$half}_ns = $&tau_ns"
    echo "delay_{$k}{$half}_ns = $&delay_ns"
    echo "residual_{$k}{$half}_lsb = $&res"
    echo "top_residual_{$k}{$half}_lsb = $&topres"
    let m = max(tau_ns, $taumax)
    set taumax = $&m
    let m = max(res, $resmax)
    set resmax = $&m
  end
end
echo "tau_max_ns = $taumax"
echo "residual_max_lsb = $resmax"
.endc
.end

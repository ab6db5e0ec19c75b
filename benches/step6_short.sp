step6_short: track and hold of the bottom-plate-sampled step 6

.include ../build/netlist/cdac.spice
.include ../build/netlist/cdac_driver.spice
.include sg13g2_stdcell.spice

.param vin = 0.6
.param prev = 1
.param ttrack = 1n
.param tsample = 15.625n
.param thalf = 1.953n
.param tboost = 150p
.param edge = 60p

* Supplies and the reference network
vvddd vddd 0 {vdd}
vref_src vref_in 0 {vref}
rref vref_in vref 50
cdecap vref 0 400p

* Input through its 50 ohm source
vin_src vin_in 0 {vin}
rin vin_in vin 50

* Boosted gate of the same side's switch, VIN + VDD while tracking
vshape shape 0 pwl(0 0 {ttrack + 0.15n} 0 {ttrack + 0.15n + tboost} 1
+ {ttrack + tsample + 0.15n} 1 {ttrack + tsample + 0.15n + tboost} 0)
bboost boost 0 v = v(shape) * (v(vin) + {vdd})

* Main switch stand-in on the same gate, body on the input as in the switch
xmain vin boost top vin sg13_lv_nmos w=20u l=0.13u ng=4 m=1

* Step-6 controls leave their previous state at the start of tracking
vd6a d6a 0 pwl(0 {prev * vdd} {ttrack} {prev * vdd} {ttrack + edge} {vdd})
vd6b d6b 0 pwl(0 {prev * vdd} {ttrack} {prev * vdd} {ttrack + edge} 0)
vtr dtrack 0 pwl(0 0 {ttrack} 0 {ttrack + edge} {vdd}
+ {ttrack + tsample + thalf} {vdd} {ttrack + tsample + thalf + edge} 0)
vhigh dhigh 0 {vdd}
vlow dlow 0 0

* Control inverters and the TRACK buffer on VDDD
xi1a c1a dhigh vddd 0 sg13g2_inv_2
xi1b c1b dlow vddd 0 sg13g2_inv_2
xi2a c2a dhigh vddd 0 sg13g2_inv_2
xi2b c2b dlow vddd 0 sg13g2_inv_2
xi3a c3a dhigh vddd 0 sg13g2_inv_2
xi3b c3b dlow vddd 0 sg13g2_inv_2
xi4a c4a dhigh vddd 0 sg13g2_inv_2
xi4b c4b dlow vddd 0 sg13g2_inv_2
xi5a c5a dhigh vddd 0 sg13g2_inv_2
xi5b c5b dlow vddd 0 sg13g2_inv_2
xi6a c6a d6a vddd 0 sg13g2_inv_2
xi6b c6b d6b vddd 0 sg13g2_inv_2
xi7a c7a dhigh vddd 0 sg13g2_inv_2
xi7b c7b dlow vddd 0 sg13g2_inv_2
xi8a c8a dhigh vddd 0 sg13g2_inv_2
xi8b c8b dlow vddd 0 sg13g2_inv_2
xi9a c9a dhigh vddd 0 sg13g2_inv_2
xi9b c9b dlow vddd 0 sg13g2_inv_2
xi10 c10 dlow vddd 0 sg13g2_inv_2
xtrack track dtrack vddd 0 sg13g2_buf_2

* Drivers and array of one side
xdrv vref 0 track boost top c1a c1b c2a c2b c3a c3b c4a c4b c5a c5b c6a c6b c7a c7b c8a c8b c9a c9b c10
+ bot1a bot1b bot2a bot2b bot3a bot3b bot4a bot4b bot5a bot5b bot6a bot6b bot7a bot7b bot8a bot8b bot9a bot9b bot10
+ cdac_driver
xdac top 0 bot1a bot1b bot2a bot2b bot3a bot3b bot4a bot4b bot5a bot5b bot6a bot6b bot7a bot7b bot8a bot8b
+ bot9a bot9b bot10 cdac

* Comparator input and switch stand-in on TOP, and a DC path for the floating plate
xcp top 0 cap_cmim w=4.8e-6 l=4.8e-6 m=1
vcm cm 0 0.6
rcm cm top 1g

.control
set noaskquit
save v(top) v(vref) v(bot6a) v(bot6b)
set worst = 0
set inputworst = 0
set trackworst = 0
set memoryworst = 0
set stateworst = 0
set signedmax = -1
set signedmin = 1

* Sweep the input from both previous states
foreach vin 0.1 0.35 0.6 0.85 1.1
  foreach prev 1 0
    alterparam vin = $vin
    alterparam prev = $prev
    reset
    tran 5p 21n 0 5p

    * Sample the plates before the boosted gate falls, in hold and after TRACK falls.
    * The error is taken against the held top plate, because the main switch's own
    * injection moves both plates and belongs to the switch.
    let ttrk = 16.7n
    let thold = 17.9n
    let tend = 20.9n
    let vs = 10
    let ha = 10
    let hb = 10
    let ht = 10
    let ta = 10
    let tb = 10
    let sa = 10
    let sb = 10
    let ra = v(vref) - v(bot6a)
    meas tran vs find v(top) at=ttrk > /dev/null
    meas tran ta find v(bot6a) at=ttrk > /dev/null
    meas tran tb find v(bot6b) at=ttrk > /dev/null
    meas tran ha find v(bot6a) at=thold > /dev/null
    meas tran hb find v(bot6b) at=thold > /dev/null
    meas tran ht find v(top) at=thold > /dev/null
    meas tran sa find ra at=tend > /dev/null
    meas tran sb find v(bot6b) at=tend > /dev/null
    if vs = 10 or ta = 10 or tb = 10 or ha = 10 or hb = 10 or ht = 10 or sa = 10 or sb = 10
      echo "error: step-6 plates not measured at VIN $vin"
      quit 1
    end
    let ea = ha - vs
    let eb = hb - vs
    let ta = ta - vs
    let tb = tb - vs
    let ua = ha - ht
    let ub = hb - ht
    let ua_mv = ua * 1000
    let ub_mv = ub * 1000
    echo "vin $vin previous $prev: bottom-plate error A $&ua_mv mV, B $&ub_mv mV"

    let m = max(max(abs(ua), abs(ub)), $worst)
    set worst = $&m
    let m = max(max(ua, ub), $signedmax)
    set signedmax = $&m
    let m = min(min(ua, ub), $signedmin)
    set signedmin = $&m
    let m = max(max(abs(ea), abs(eb)), $inputworst)
    set inputworst = $&m
    let m = max(max(abs(ta), abs(tb)), $trackworst)
    set trackworst = $&m
    let m = max(max(abs(sa), abs(sb)), $stateworst)
    set stateworst = $&m
    if $prev = 1
      set ua1 = $&ua
      set ub1 = $&ub
    else
      let m = max(max(abs(ua - $ua1), abs(ub - $ub1)), $memoryworst)
      set memoryworst = $&m
    end
  end
end

let error_max_mv = $worst * 1000
let error_high_mv = $signedmax * 1000
let error_low_mv = $signedmin * 1000
let error_to_input_max_mv = $inputworst * 1000
let track_error_max_mv = $trackworst * 1000
let memory_max_mv = $memoryworst * 1000
let state_error_max_mv = $stateworst * 1000
echo "error_max_mv = $&error_max_mv"
echo "error_high_mv = $&error_high_mv"
echo "error_low_mv = $&error_low_mv"
echo "error_to_input_max_mv = $&error_to_input_max_mv"
echo "track_error_max_mv = $&track_error_max_mv"
echo "memory_max_mv = $&memory_max_mv"
echo "state_error_max_mv = $&state_error_max_mv"
.endc
.end

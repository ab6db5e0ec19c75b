step6_short: track and hold of the bottom-plate-sampled step 6

.include ../build/netlist/bootswitch.spice
.include ../build/netlist/cdac.spice
.include ../build/netlist/cdac_driver.spice
.include ../build/netlist/vref_decap.spice
.include sg13g2_stdcell.spice

.param vin = 0.6
.param prev = 1
* The bootstrap capacitors charge from empty before TRACK rises
.param tstart = 20n
.param ttrack = 15.625n
.param thalf = 1.953125n
.param edge = 60p

* Supplies, and the reference through 50 ohm on its decoupling
* The decoupling starts charged, because the 50 ohm source would take 160 ns to fill it.
vvdda vdda 0 pwl(0 0 1n {vdd})
vvddd vddd 0 pwl(0 0 1n {vdd})
vref_src vref_in 0 {vref}
rref vref_in vref 50
xdecap vref 0 vref_decap
.ic v(vref)={vref}

* Inputs through 50 ohm a side, N mirrored about 0.6 V
vinp_src inp_in 0 {vin}
rinp inp_in vinp 50
vinn_src inn_in 0 {1.2 - vin}
rinn inn_in vinn 50

* TRACK rises half a cycle before SAMPLE and falls half a cycle after it, as the logic drives them
vtr dtrack 0 pwl(0 0 {tstart} 0 {tstart + edge} {vdd}
+ {tstart + 2*thalf + ttrack} {vdd} {tstart + 2*thalf + ttrack + edge} 0)
vsa dsample 0 pwl(0 0 {tstart + thalf} 0 {tstart + thalf + edge} {vdd}
+ {tstart + thalf + ttrack} {vdd} {tstart + thalf + ttrack + edge} 0)
rtr dtrack dtrack_in 50
rsa dsample dsample_in 50
xtrack track dtrack_in vddd 0 sg13g2_buf_2
xsample sample dsample_in vddd 0 sg13g2_buf_2

* Step-6 controls leave their previous state at the start of tracking
vd6a d6a 0 pwl(0 {prev * vdd} {tstart} {prev * vdd} {tstart + edge} {vdd})
vd6b d6b 0 pwl(0 {prev * vdd} {tstart} {prev * vdd} {tstart + edge} 0)
vhigh dhigh 0 {vdd}
vlow dlow 0 0

* Control inverters on VDDD, shared by both sides
xca ca dhigh vddd 0 sg13g2_inv_2
xcb cb dlow vddd 0 sg13g2_inv_2
xc6a c6a d6a vddd 0 sg13g2_inv_2
xc6b c6b d6b vddd 0 sg13g2_inv_2

* Switch pair with its cross-coupled capacitors
xswp vdda 0 sample vinp vinn topp boostp bootswitch
xswn vdda 0 sample vinn vinp topn boostn bootswitch
xcrossp boostp topn cap_cmim w=2.4u l=2.4u
xcrossn boostn topp cap_cmim w=2.4u l=2.4u

* Drivers, arrays and comparator inputs of both sides
xdrvp vref 0 vdda track boostp topp ca cb ca cb ca cb ca cb ca cb c6a c6b ca cb ca cb ca cb ca
+ botp1a botp1b botp2a botp2b botp3a botp3b botp4a botp4b botp5a botp5b
+ botp6a botp6b botp7a botp7b botp8a botp8b botp9a botp9b botp10 cdac_driver
xdacp topp 0 botp1a botp1b botp2a botp2b botp3a botp3b botp4a botp4b botp5a botp5b
+ botp6a botp6b botp7a botp7b botp8a botp8b botp9a botp9b botp10 cdac
xcmpp topp 0 cap_cmim w=3.1u l=3.1u
xdrvn vref 0 vdda track boostn topn ca cb ca cb ca cb ca cb ca cb c6a c6b ca cb ca cb ca cb ca
+ botn1a botn1b botn2a botn2b botn3a botn3b botn4a botn4b botn5a botn5b
+ botn6a botn6b botn7a botn7b botn8a botn8b botn9a botn9b botn10 cdac_driver
xdacn topn 0 botn1a botn1b botn2a botn2b botn3a botn3b botn4a botn4b botn5a botn5b
+ botn6a botn6b botn7a botn7b botn8a botn8b botn9a botn9b botn10 cdac
xcmpn topn 0 cap_cmim w=3.1u l=3.1u

.control
set noaskquit
save v(topp) v(topn) v(vref) v(botp6a) v(botp6b) v(botn6a) v(botn6b)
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
    tran 5p 43n 0 5p uic

    * Sample the plates before SAMPLE falls, in hold before TRACK falls and after it.
    * The error is taken against the held top plate, because the main switch's own
    * injection moves both plates and belongs to the switch.
    let ttrk = 37.53n
    let thold = 38.90n
    let tend = 41.80n
    foreach side p n
      let vs = 10
      let ha = 10
      let hb = 10
      let ht = 10
      let ta = 10
      let tb = 10
      let sa = 10
      let sb = 10
      let ra = v(vref) - v(bot{$side}6a)
      meas tran vs find v(top{$side}) at=ttrk > /dev/null
      meas tran ta find v(bot{$side}6a) at=ttrk > /dev/null
      meas tran tb find v(bot{$side}6b) at=ttrk > /dev/null
      meas tran ha find v(bot{$side}6a) at=thold > /dev/null
      meas tran hb find v(bot{$side}6b) at=thold > /dev/null
      meas tran ht find v(top{$side}) at=thold > /dev/null
      meas tran sa find ra at=tend > /dev/null
      meas tran sb find v(bot{$side}6b) at=tend > /dev/null
      if vs = 10 or ta = 10 or tb = 10 or ha = 10 or hb = 10 or ht = 10 or sa = 10 or sb = 10
        echo "error: step-6 plates of side $side not measured at VIN $vin"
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
      let vt = vs
      echo "vin $vin side $side at $&vt V, previous $prev: bottom-plate error A $&ua_mv mV, B $&ub_mv mV"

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
      strcmp other $side n
      if $prev = 1
        if $other = 0
          set ua1n = $&ua
          set ub1n = $&ub
        else
          set ua1p = $&ua
          set ub1p = $&ub
        end
      else
        if $other = 0
          let m = max(max(abs(ua - $ua1n), abs(ub - $ub1n)), $memoryworst)
        else
          let m = max(max(abs(ua - $ua1p), abs(ub - $ub1p)), $memoryworst)
        end
        set memoryworst = $&m
      end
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

cdac_units: array capacitance by group, in units of one cap_cmim 1.6 um x 1.6 um

.include ../build/netlist/cdac.spice

* Array with every plate on its own source, the top plate at mid-supply
xdut top 0 b1a b1b b2a b2b b3a b3b b4a b4b b5a b5b b6a b6b b7a b7b b8a b8b b9a b9b b10 cdac
vtop top 0 dc {vdd / 2}
vb1a b1a 0 dc 0 ac 0
vb1b b1b 0 dc 0 ac 0
vb2a b2a 0 dc 0 ac 0
vb2b b2b 0 dc 0 ac 0
vb3a b3a 0 dc 0 ac 0
vb3b b3b 0 dc 0 ac 0
vb4a b4a 0 dc 0 ac 0
vb4b b4b 0 dc 0 ac 0
vb5a b5a 0 dc 0 ac 0
vb5b b5b 0 dc 0 ac 0
vb6a b6a 0 dc 0 ac 0
vb6b b6b 0 dc 0 ac 0
vb7a b7a 0 dc 0 ac 0
vb7b b7b 0 dc 0 ac 0
vb8a b8a 0 dc 0 ac 0
vb8b b8b 0 dc 0 ac 0
vb9a b9a 0 dc 0 ac 0
vb9b b9b 0 dc 0 ac 0
vb10 b10 0 dc 0 ac 0

* Reference unit at the same corner
xunit utop ubot cap_cmim w=1.6e-6 l=1.6e-6 m=1
vutop utop 0 dc {vdd / 2}
vubot ubot 0 dc 0 ac 1

.control
set noaskquit
set w = 6.283185307e6

* Measure the reference unit
ac lin 1 1e6 1e6
let cu = abs(imag(i(vutop))) / $w
if cu < 1e-16
  echo "error: reference unit capacitance not measured"
  quit 1
end
set cunit = $&cu
alter vubot ac = 0

* Measure the last step, then each pair of halves
alter vb10 ac = 1
ac lin 1 1e6 1e6
let u = abs(imag(i(vtop))) / $w / $cunit
if u < 0.5
  echo "error: no capacitance measured on BOT10"
  quit 1
end
set u10 = $&u
set total = $&u
alter vb10 ac = 0
foreach k 1 2 3 4 5 6 7 8 9
  set step = 0
  foreach half a b
    alter vb{$k}{$half} ac = 1
    ac lin 1 1e6 1e6
    let u = abs(imag(i(vtop))) / $w / $cunit
    if u < 0.5
      echo "error: no capacitance measured on BOT{$k}{$half}"
      quit 1
    end
    echo "half_{$k}{$half}_units = $&u"
    let t = $step + u
    set step = $&t
    alter vb{$k}{$half} ac = 0
  end
  let r = $step / $u10
  echo "step{$k}_units = $step"
  echo "step{$k}_ratio = $&r"
  let t = $total + $step
  set total = $&t
end
echo "step10_units = $u10"

* Measure what TOP sees to VSS alone
alter vtop ac = 1
ac lin 1 1e6 1e6
let tovss = abs(imag(i(vtop))) / $w / $cunit - $total
let cunit_ff = $cunit * 1e15
echo "c_switched_units = $total"
echo "c_top_vss_units = $&tovss"
echo "unit_ff = $&cunit_ff"
.endc
.end

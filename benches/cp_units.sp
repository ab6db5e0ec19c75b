cp_units: top-plate capacitance in hold, in units of one cap_cmim 1.6 um x 1.6 um

.include ../build/netlist/bootswitch.spice
.include ../build/netlist/cdac.spice
.include ../build/netlist/cdac_driver.spice
.include ../build/netlist/comparator.spice

* Supplies and static levels of the hold state
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vref vref 0 {vref}
vlow low 0 0
vhigh high 0 {vdd}
vinp vinp 0 0.6
vinn vinn 0 0.6

* Switches open, as after the sampling instant
xswitchp vdda 0 low vinp vinn top_p boost_p bootswitch
xswitchn vdda 0 low vinn vinp top_n boost_n bootswitch
xcrossp boost_p top_n cap_cmim w=2.4u l=2.4u
xcrossn boost_n top_p cap_cmim w=2.4u l=2.4u

* Arrays with bottom plates in the tracking state, step-6 drivers enabled
xdacp top_p 0 bp1a bp1b bp2a bp2b bp3a bp3b bp4a bp4b bp5a bp5b bp6a bp6b bp7a bp7b bp8a bp8b bp9a bp9b bp10 cdac
xdacn top_n 0 bn1a bn1b bn2a bn2b bn3a bn3b bn4a bn4b bn5a bn5b bn6a bn6b bn7a bn7b bn8a bn8b bn9a bn9b bn10 cdac
xdriverp vref 0 vdda low boost_p top_p low high low high low high low high low high low high low high low high low high low
+ bp1a bp1b bp2a bp2b bp3a bp3b bp4a bp4b bp5a bp5b bp6a bp6b bp7a bp7b bp8a bp8b bp9a bp9b bp10 cdac_driver
xdrivern vref 0 vdda low boost_n top_n low high low high low high low high low high low high low high low high low high low
+ bn1a bn1b bn2a bn2b bn3a bn3b bn4a bn4b bn5a bn5b bn6a bn6b bn7a bn7b bn8a bn8b bn9a bn9b bn10 cdac_driver

* Comparator in reset at trim code 32 (lines 1 to 16 on INTP), loaded by its output buffers
xcomparator vdda 0 top_p top_n low
+ high low low low low low low low low low low low low low low low low high high high high high high high high high high high high high high high
+ low high high high high high high high high high high high high high high high high low low low low low low low low low low low low low low low
+ outp outn comparator
xbufp comp_p outp vddd 0 sg13g2_buf_2
xbufn comp_n outn vddd 0 sg13g2_buf_2

* Termination of the array, as scripts/gen_cdac.py writes it
.csparam term_units=4

* Top plates held at the input common mode, P driven in AC
vtopp top_p 0 dc 0.6 ac 1
vtopn top_n 0 dc 0.6

* Reference unit at the same corner
xunit unit_top unit_bottom cap_cmim w=1.6u l=1.6u
vunit_top unit_top 0 dc 0.6
vunit_bottom unit_bottom 0 dc 0 ac 1

.control
set w = 6.283185307e6
ac lin 1 1e6 1e6
let unit = abs(imag(i(vunit_top))) / $w
let total = abs(imag(i(vtopp))) / $w
if unit < 1e-16
  echo "error: reference unit capacitance not measured"
  quit 1
end
let ctotal_units = total / unit
let cp_units = ctotal_units - 511 - term_units
let unit_ff = unit * 1e15
print unit_ff ctotal_units cp_units
.endc

.end

vref_decap capacitance and leakage
.include ../build/netlist/vref_decap.spice

vref vref_src 0 dc {vref} ac 1
rref vref_src vref 50
vss vss 0 0
xdecap vref vss vref_decap

.control
save i(vref) v(vref)
op
let leakage_ua = -1e6 * i(vref)
echo "leakage_ua = $&leakage_ua"

* read the capacitance at 1 MHz
ac lin 1 1meg 1meg
let admittance = -i(vref) / v(vref)
let capacitance = imag(admittance) / (2 * pi * frequency)
let decap_pf = 1e12 * capacitance
echo "decap_pf = $&decap_pf"
.endc
.end

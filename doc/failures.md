# Design failures

Each failure met while the converter was built, with its cause and the fix. Figures are from schematic simulations at the corner named.

## Step-6 short error on the floating bottom plate

A 1 um step-6 short left -22 mV to -38 mV on its bottom plate at ss_cold, against an aim of 10 mV (step6_short). The channel and overlap charge of the short is dumped onto a floating plate of about 48 fF when BOOST falls. The short is now 0.3 um wide, which gives 6.6 mV at ss_cold and 9.5 mV at ff_hot, and its tracking time constant is still far inside the 15.6 ns tracking phase.

## Whole converter without an operating point

The first whole-converter run stopped with 'Transient op failed, timestep too small'. In DC the top plates float between capacitors and the switch junctions, and the isolated p-well of the sampling switch has no defined bias, so no operating point exists. The converter benches start from power-up with `uic`, which is also the case the specification asks for: the bootstrap capacitors start empty.

## First conversion after power-up off by 18 LSB

With reset released 10 ns after power-up, the first conversion read 7 for an ideal 25 (adc_dc at tt). The 400 pF reference decoupling charges through the 50 ohm source with a 20 ns time constant, so VREF stood at 40% of its value. The benches now hold SAMPLE low for the first 160 ns (eight time constants), releasing RST_N two cycles earlier for the logic's reset synchronizer, and the first conversion then reads within the error of the others.

## Gain error from the top-plate parasitic

With the termination at 6 units, every level read short of full scale by about 0.65% (adc_dc at tt, +3 LSB at -0.95 V and +1 LSB at -0.4 V). The input gain is (C_total - 16)/512, and the top plate carried less parasitic capacitance than the 11 units the termination assumes, so C_total was near 525 units instead of 528.

## Comparator hysteresis from the latch load

A NAND SR latch driven straight from the StrongARM's regeneration nodes loaded them differently depending on the state it held. The comparator then remembered its last decision by more than 1 mV, and +1 mV after a negative decision was decided wrong (comp_delay at tt). Inverters now sit between the StrongARM and a NOR latch, so the load no longer depends on the held state.

## Offset at the trim bank centre

The INTN trim capacitors were driven from the pins and the INTP capacitors through an inverter, and the integration nodes kicked the weakly held control lines. This left -1.6 mV at the bank centre, and -1 mV at code 32 was decided wrong. Each side now has its own inverter, scaled with the bit weight, and the centre is +0.01 mV (trim_range at tt).

## Overstressed discharge cascode in the bootstrapped switch

The discharge cascode saw 1.59 V at ss_cold and 1.53 V at tt (bootswitch_stress). Its source was pulled to 0 V before BOOST fell, and a gate at VDDA leaves no overdrive at 1.08 V and -40 C. A second device gated from the bootstrap capacitor top now sits in parallel, and the worst device sees 1.15 V at ss_cold and 1.42 V at ff_hot.

## Bootstrap capacitor bottom below ground

The bottom of the bootstrap capacitor fell to -0.3 V at the start of tracking, and the input dipped 40 mV at the sampling instant at ff_hot with VIN at 1.1 V. The device that clears the capacitor bottom let go as SAMPLE rose while the gate was still high, so it shorted VIN to VSS through the bottom-plate switch. It now switches 0.3 ns late through a slow inverter, whose node carries a 24 fF MIM load so that it no longer overshoots.

## Isolated p-well at cold

The kit's isolbox diode stopped the operating point at -40 C (gmin and source stepping failed). The well junctions of the switch are estimated with cparasitic capacitors, and the power-up benches start with `uic`.

## Top-plate load of the sampling switch

A 20 um switch put 24 fF on the top plate, 37 fF with the cross-coupled capacitor, against a 45 fF budget for all of C_p. The switch is now 12 um (14.4 fF, R_on 80 ohm at ss_cold).

## Leakage of an NMOS reference decoupling

An NMOS bank of 400 pF leaked 31 uA at ff_hot through its thin gate oxide, a 1.5 mV drop across the 50 ohm reference source. The bank is PMOS with the gate on VSS and leaks 5.1 uA (vref_decap at ff_hot).

## Converter transient run twice

The first converter decks ran their transient twice: ngspice in batch mode runs the deck's `.tran` again after a `.control` section that already called `run`. The decks end their control section with `quit`, which halved the CPU time.

## Converter transient at trtol 1

ngspice lowers the truncation-error tolerance trtol from 7 to 1 for the whole circuit when it holds XSPICE devices, and the d_cosim logic made every converter deck run at that tolerance with 20 ps steps. adc_dc's converter run took 854 CPU-seconds at tt. The decks now set xtrtol to 7 and take 50 ps steps, which gave adc_sine's codes but one and adc_dc's twelve codes unchanged at tt, in 56% and 46% of the CPU time.

## Comparator memory that was the code

A probe of adc_dc at tt showed the comparator in the converter tripping between -0.130 mV and +0.067 mV after a 0 and between +0.225 mV and +0.529 mV after a 1, which was read as a memory of its last decision. The decisions after a 0 happened to lie at high codes. On bare floating plates the comparator trips at +0.304 mV after either decision, and over both arrays its trip point moves with the share of each array at VREF (-0.246 mV for a conversion of ones, +0.855 mV for one of zeros at tt), through its kick on the floating plates. characterise.py now measures that shift (comp_skew_v) and the model applies it.

## Small residues decided late at ss_cold

A residue of 0.1 mV referred to the comparator's trip point took 1.579 ns from CLKC to the SR latch output at ss_cold, against a budget of 1.5 ns inside the half cycle (comp_residue). About 0.56 ns of it was spent after the StrongARM had resolved, because each latch output rose only after the other had fallen, through two 2 um PMOS in series. Each output is now driven directly, pulled up from one side and down from the other one inverter earlier, with a weak keeper holding the decision through reset. The same residue now takes 1.426 ns. Smaller input inverters were faster still, but lighter regeneration nodes moved the trim step to 0.712 mV, so the inverters on those nodes kept their size.

## Trim step at the edge of its limit

After the latch change the largest trim step read 0.691 mV against 0.7 mV, while the span was ±20.72 mV against ±20 mV. The mean step of 0.658 mV sat near the top of the window that both limits leave, since the steps spread by about ±0.03 mV. A slightly larger base load on the integration nodes brings the mean step to 0.651 mV, the largest step to 0.674 mV and the span to ±20.51 mV (trim_range at tt).

## Both comparator outputs high on a residue at the trip point

With a residue on the trip point at tt, both regeneration nodes dipped far enough that both SET lines rose, the two output drivers fought near 0.6 V, both buffered outputs read high for about 0.4 ns and the previous decision was lost 0.6 ns after CLKC. At ss_cold the weak keeper also stood near 0.56 V through reset. Each output of the SR latch is now driven by a series stack that conducts only while its own SET line is high and the other is low, so with both SET lines up neither stack conducts and the keeper holds the last decision. comp_delay prints the time both buffered outputs stand above VDD/2 (both_high_ns) and reads the latch at the capture edge after a residue on the trip point.

## Comparator too slow at the converter's common mode

The top plates sit below the 0.6 V input common mode during a conversion, and at 0.575 V and ss_cold the comparator with an 8 um input pair took 1.63 ns from CLKC to the buffered output for 1 mV, against 1.7 ns on the extracted layout. Most of it was integration, because the input pair has little overdrive there, and the regeneration nodes dip to about 0.6 V before the PMOS pair helps. The input pair is now 20 um with a 30 um tail, which gives 1.09 ns for 1 mV and 1.40 ns for 0.1 mV at ss_cold and 0.575 V (schematic), at the cost of about 24 fF of input capacitance a side in evaluation (comp_noise at tt).

## Trim step too small with the estimated INT wiring

The rebuilt bank with minimum units (0.15 um by 0.13 um) and its estimated INT wiring of 6 fF on each integration node gave a mean step of 0.50 mV with the former 2.7 um base load and 0.56 mV with a minimum base load, where the ±20 mV span needs at least 0.645 mV (codes 0 and 63 at tt, 8 um input pair). The wiring adds about a quarter to the node, and a minimum unit moves too little charge against it. Wider units helped less than longer ones, because the overlap capacitance that every unit adds in both states grows with the width: 0.20 um by 0.13 um gave 0.64 mV and 0.15 um by 0.15 um gave 0.71 mV, each with a minimum base load. The 20 um input pair then loaded the nodes further and took 0.15 um long units down to 0.55 mV. The units are now 0.15 um by 0.18 um, which gives 0.73 mV with a minimum base load, and a 2.3 um base load brings the mean step near 0.67 mV.

## PMOS strips too close to the gate contacts in the drawn StrongARM

The first layout put the PMOS row's drain strips 0.145 um from the joined gate contacts of the latch inverters, under the 0.18 um Metal1 space (M1.b). The script centred each kit transistor by its outline, and a PMOS outline includes its n-well, so a PMOS with its gate contacts on one side sat 0.065 um off the position an NMOS of the same size would take. The script now shifts a one-sided device by half the difference between the contact head (0.37 um) and the far edge, which is the poly end (0.18 um) on an NMOS and the n-well (0.31 um) on a PMOS.

## Latch ground reached the StrongARM ground only through the substrate

LVS matched the first StrongARM and latch, but sign-off reported the latch NMOS as reaching the rest of VSS only through the substrate, because the latch's VSS rail had no metal path to the labelled VSS rail above the StrongARM. Metal2 straps along both edges now join the two rails.

## Stale GDS after a failed layout script

Magic reports no error when a sourced script stops, so a stopped run left the previous GDS in build/layout and the sign-off checked it. The decoder loop had reused the variable that held the output file name, and gds write had put the layout into a file named after an output pin. The layout target now deletes the GDS before Magic runs and fails when none is written, and the file name has its own variable.

## Vias in adjacent routing slots of the trim bank

Vias stacked into slots 0.42 um apart broke the 0.21 um Metal3 and Metal4 space (M3.b, M4.b) wherever their pads overlapped in x, since a square 0.3 um pad leaves only 0.12 um to the next slot. A pad on a horizontal track now takes its 0.05 um end cap along the track (0.3 um by 0.2 um), and a lone intermediate pad is stretched along the slot to the 0.144 um2 minimum area, which leaves 0.22 um between slots.

## Shorted TRIM inputs at the or2 cells

LVS found TRIM5 shorted to TRIM4, and TRIM2 to TRIM1. The A and B pins of sg13g2_or2_1 lie 0.1 um apart in x, so the two Metal2 stubs that rose from them to the TRIM lines merged, which a DRC check cannot see. A's stub now jogs 0.5 um to the right on Metal2 before it rises.

## Extracted integration nodes heavier than the bank's wiring estimate

The first drawn comparator took 1.61 ns for 1 mV at ss_cold on its extracted netlist (comp_delay), against 1.7 ns and the 1.5 ns aimed for. Magic found about 33 fF of wiring on each integration node where the bank's schematic had estimated 6 fF: the input pair rows coupled INT to TAIL by 9.6 fF, because the INT and TAIL Metal2 lines ran 0.25 um apart through each row, and each unit's joined control strips ran 0.21 um under its gate contacts. The INT lines now run at the strip ends and the control strips are joined 0.4 um below the units, which leaves 30 fF a node (13.7 fF in the StrongARM, 7.7 fF of it to TAIL, and 16.6 fF in the bank, of which 7.9 fF to the control lines and 8.6 fF to VSS) and 1.54 ns at ss_cold. The trim step, which is the moved unit capacitance over the whole node, will come out below the schematic's figure on this layout.

## Trim decoder too costly to simulate

The first thermometer bank decoded TRIM5 to TRIM0 inside the comparator with 31 a21oi_1 gates, one inv_1 a segment and a row and column decoder, about 450 transistors. Every comparator run then took eight times as long (a 16 ns transient at ss_cold went from 6.3 s to 51 s), which put trim_range near two and a half hours and the comparator benches out of reach of CI. A version that kept one inv_1 pair a line in the comparator still took 33 s. The lines are static, so the decoder and the line drivers now sit in the SAR logic, which drives one line a side for each of the 32 lines, and the comparator holds only the unit capacitors of the bank. The same transient takes 12 s.

## Trim steps scattered by the simulation time step

With the thermometer bank, trim_range at tt read a largest step of 0.750 mV and a smallest of 0.591 mV on nominal devices, with neighbouring steps in compensating pairs (0.739 mV then 0.611 mV). The decision runs took time steps of up to 50 ps, and the trip points of adjacent codes scattered by up to 60 uV about a smooth line. At 10 ps the steps from code 55 to 60 are all 0.682 mV, so the decision and ramp runs now take at most 10 ps a step.

## Slow-ramp decisions toggling near the trip point

With the 20 um input pair, a seeded trim_search stopped because its slow ramp decided high, then low, then high again over 40 uV. The kickback of each decision is still about 20 uV on the top plates one cycle later through the 500 ohm source, and it pushes the next decision the other way. The ramp's trip point is now the middle of the band where the decisions toggle, and the band is printed. Every seed shows a band of 40 uV.

## Timestep too small in a balanced trim decision

One seeded trim_search and one nominal trim_range decision stopped with a timestep too small about 0.5 ns into the regeneration of a nearly balanced decision. The decision now runs again once on a finer grid, which passed for the nominal decision (code 35 at 2.28 mV, trim_range walk at tt). Decisions now take 10 ps steps from the start and 2 ps on the retry.

## Step-6 short gate against a grounded body

The step-6 shorts had their body on VSS while their gate is the boosted gate of the sampling switch, so the gate saw 2.25 V against the body at ff_hot (bootswitch_stress), over the 1.5 V device rule. The shorts now sit in an isolated p-well of their own in cdac_driver. A 0.15 um NMOS on BOOST ties the well to the top plate while tracking, and a 0.3 um NMOS on TRACKB clears it to VSS once TRACK falls, so no junction of the shorts is forward biased while the bottom plates float. The deep n-well is tied to VDDA, which is a new port of cdac_driver. The worst short now sees 1.28 V at ff_hot, 1.20 V at tt and 1.14 V at ss_cold (bootswitch_stress, schematic).

## Array generator out of step with the committed array

scripts/gen_cdac.py wrote 6 termination units by default while the committed cdac.sch held 7 and cp_units subtracted 7, so running the script would have changed the array without any check failing. The script's default now reproduces the committed schematics byte for byte, and tests/test_gen_cdac.py fails when they differ or when cp_units subtracts another termination.

## Stand-in loads on the switch benches

The bootswitch benches loaded the switch with 1 um step-6 shorts on a VSS body and one 2.2 pF capacitor, and step6_short sampled through a 20 um switch on an ideal VIN + VDD gate with an ideal 400 pF decoupling. The benches now carry both switches, both arrays with their drivers, the comparator input and vref_decap through its 50 ohm source. The figures moved: held-value gain error at ff_hot -0.006% instead of -0.052% (bootswitch_gain), and the worst step-6 bottom-plate error at ss_cold 5.2 mV instead of 6.6 mV (step6_short), both on the schematic.

## Sine errors that follow the input slope

adc_sine read up to +2 LSB on the falling half of its sine and -2 LSB on the rising half, with the ideal taken where the switch gate falls through VIN + 0.4 V (tt). Two systematic errors added up. The average reference current drops about 1.7 mV across the 50 ohm reference source, a +0.17% gain error, which one unit less of termination now pre-compensates (6 units, total top-plate capacitance 526.98 units at tt in cp_units). The ideal was also taken too late. adc_aperture matches the held top-plate difference at decision 1 to input ramps of both signs and puts the effective sampling instant 0.3125 ns after the cycle-4 clock edge at tt, while the gate passes VIN + 0.4 V at 0.70 ns. The 100 ohm source and the switch lag the input by 0.25 ns (rc_lag_ns of adc_sine), and the remaining 0.14 ns says the switch stops conducting before its gate reaches VIN + 0.4 V. With the ideal at 0.3125 ns the sine reads within 1 LSB, and within 2 LSB with the ideal at the gate (adc_sine at tt, schematic).

## Reference decoupling below 400 pF at slow and hot

The crossing of slow MOS with 105 C gave 397.6 pF of reference decoupling against the 400 pF that the reference droop needs (vref_decap at ss, 1.08 V, 105 C). The sign-off corners did not show it, because ss_cold is cold and ff_hot fast. Each of the four PMOS is now 18 copies of 100 um x 5 um in place of 17 (36,000 um2 in all), which gives 421.0 pF there, 432.8 pF at ss_cold, 439.4 pF at tt and 446.0 pF at ff_hot with 5.4 uA of leakage. The own rows decap (every corner) and decap_slow_hot (ss at 105 C) hold it.

## Notches at the trim line vias of the caps-only bank

The first drawing of the caps-only bank had 62 M1.b errors, one at each via that takes a control line up from Metal1. The via pad stood 0.3 um tall on the 0.16 um control line, 0.145 um from the unit's outer drain strip, so the two formed a notch under the 0.18 um Metal1 space. The vias now sit 1.15 um from the unit's centre, as in the earlier bank.

## Control lines beside the next row's gate pads

With the unit rows stacked at a 1.25 um pitch, each row's joined control strips ran 0.205 um under the gate pads of the row below for their whole length, and Magic found 31.2 fF of wiring on each integration node, about 0.33 fF to each trim line. The rows now go in pairs whose gate pads face each other, so the control lines of two pairs face only each other, and the integration nodes carry 27.0 fF, about 0.22 fF to each line (signoff extract). The extracted comparator then resolves 1 mV in 1.488 ns to 1.506 ns at ss_cold (comp_delay), against 1.54 ns with the earlier bank. Most of what remains is in the StrongARM (7.7 fF to TAIL) and in the units' own gate pads over their drain strips.

## Trim unit lengths off the PCell grid

Units of 0.175 um gave the mean step wanted on the schematic, but the kit's PCell draws lengths in 10 nm steps, so the drawn units came out 0.18 um long and LVS failed. The units are now 0.17 um long with a 1.3 um base load on each node, which gives ±20.4 mV of span (codes 0 and 63 at tt, schematic) in the drawing and the schematic alike.

## Larger input pair against the drawn wiring

The drawn comparator resolves 0.1 mV in 1.81 ns at ss_cold on its extracted netlist (comp_delay, signoff/comparator.toml), against the 1.5 ns of comp_small_residue, and its trim bank spans only ±12.45 mV in steps of 0.39 mV to 0.40 mV there (all 64 codes at tt, make extracted-trim), against ±20 mV and the ±20.5 mV of the schematic. So the converter could not take it. A variant with a 30 um input pair, a 45 um tail and an output latch of twice the width (2 um stacks, 2u/0.6u and 0.6u/2u inverters), drawn and extracted (`signoff run signoff/comparator.toml`, SIGNOFF PASS), took 1.51 ns at ss_cold and still missed, and its bank spanned ±10.2 mV with 0.32 mV steps (codes 0 and 63 bisected at tt on its extracted netlist). Each integration node carries 29 fF of wiring in that variant, more than the units, the pair and the latch together, and both the step (moved unit capacitance over the node) and the integration time (node over the pair current) follow it. Units long enough to restore the step on such a node would add about as much again. Edits of the extracted netlist point the same way: with the bank's wiring and the clock's coupling taken out, the drawn comparator took 1.67 ns for 0.1 mV at ss_cold, and with a 30 um pair as well 1.48 ns. The variant was not kept. The trim bank and the input pair must be drawn with less wiring on INT first (signoff/pending, comparator-layout-int).

## Gate pads of the trim units on the integration nodes

With the rows in facing pairs, the bank still put 13.1 fF of wiring on each integration node, 6.5 fF of it to the trim lines and 6.6 fF to VSS (the extracted comparator with and without the bank). Each unit's Metal1 gate pad and its run to the INT bar lay beside the unit's own strips and control strip, and the bar and the pads lay over the substrate. The units now stand in one column a side, stacked at the height of their own poly so that their gates join into two poly lines, and INT reaches the lines through one contact at the foot of the column. The strips of a row join on a Metal2 bar that crosses the two lines. The bank now adds 2.7 fF to each node (0.8 fF to the trim lines and 2.0 fF to VSS, mostly from the poly lines over the substrate), the nodes carry 16.5 fF in all, and the extracted comparator resolves 1 mV in 1.387 ns and 0.1 mV in 1.731 ns at ss_cold (comp_delay), against 1.488 ns and 1.814 ns. The bank spans ±14.75 mV in steps of 0.46 mV to 0.48 mV at tt (make extracted-trim). The cell is 45.5 um by 45.2 um in place of 45.5 um by 50.6 um. Extracted with wire resistance as well (parasitics = "rc"), the 0.1 mV decision took 1.759 ns, 0.03 ns more, since each poly line is about 0.7 kOhm, but every comparator simulation ran several times slower, so the sign-off extracts capacitance only.

## Input pair strips beside TAIL

With each of the 20 single-finger pair devices on its own drain strip, the Metal1 drain strips ran between the source strips the whole width of the rows, and 7.7 fF of each integration node's 16.5 fF of wiring went to TAIL. The pair is now drawn as two-finger units of 2.5 um fingers that share their drain, ABBA over BAAB, with the sources joined on a Metal1 bar in the gap between the rows and contacts on the middle half of each strip only. Each node now carries 9.8 fF of wiring, 2.4 fF of it to TAIL, and the extracted comparator resolves 1 mV in 1.273 ns and 0.1 mV in 1.631 ns at ss_cold (signoff/comparator.toml), against 1.387 ns and 1.731 ns.

## Input pair bounded by the array's gain

On the stacked bank, the 30 um pair with the wider output latch, 0.23 um units and no base load gave a mean trim step of 0.637 mV on the extracted layout at tt, and edits of its netlist put the 0.1 mV decision near 1.45 ns at ss_cold before the pair's own extra wiring. But the pair's gates load the top plates: cp_units (schematic, tt) read C_p at 16.99 units with the 30 um pair against 12.22 units with 20 um, about 2 fF for each um of pair width. Most of it is the gates' capacitance to the substrate and their overlaps, not a channel, since a PMOS that held TAIL at VDDA through reset left C_p at 12.43 units. The termination of 4 units can absorb only about 4 units before the gain runs past the one-unit pre-compensation of the reference drop, so the pair cannot grow to 30 um unless the array's unit grows with it, and the variant was not kept. A 40 um pair would reach about 1.37 ns on the same netlist edits, before the longer units that its heavier node needs, and a wider tail or a wider output latch than twice gave nothing more.


## Step enables ahead of their decisions

The first routed logic set each step enable on the inverted clock while its decision flop sat behind the decision's clock gate, so at the DAC control ports the enable rose 0.22 ns before the decision's latest edge at the slow corner (flow, report_timing.tcl), and a control could pulse when a conversion's decision differed from the previous one. The enable is now set on the same gated clock and reaches the controls through a kit delay cell that timing repair keeps. With sg13g2_dlygate4sd1_1 it still trailed by 0.02 ns at slow, because the decision's Q drives the code sum as well, so the cell is sg13g2_dlygate4sd2_1, which leaves 0.036 ns at slow and 0.023 ns at fast.

## DAC controls too late for the cycle frame

The routed logic switches the DAC controls up to 1.79 ns after the CLK pin's falling edge at the slow Liberty corner and 0.76 ns at the fast one (flow), where the d_cosim bridges of the converter benches carry the flop's clock-to-output delay of 0.45 ns and 0.21 ns. The clock tree, the inverted capture clock, the clock gate, the delay cell and the port buffer all lie on that path. With the kit inverter and the driver added, a plate starts to move about 2.2 ns after the edge, while the model puts the limit for 0.1 LSB of plate error at decision 5 near 0.72 ns (model with control_delay_s, doc/corners.md), and at 1.7 ns it reads 38 dB of SNDR. Not fixed: the bridges still carry the flop's delay, and the frame needs a shorter path from the capture edge to the plates (signoff/pending, logic-frame).


Two trials of the logic were routed on the stock flow and timed as `make flow` times it; neither went into the converter. In the first, CLKC was gated inside sar_logic from its own clock tree (one more clock gate on CONV, with CLKC as an output port and a generated clock on it in the SDC, so that the comparator's input delay and the control budgets count from CLKC's edges with its latency), each capture flop had its own decision gate, the step enables took sg13g2_dlygate4sd1_1, and the ports were left unbuffered (DONT_BUFFER_PORTS). Setup slack came to -0.60 ns at slow and 0.00 ns at fast, against -1.34 ns and -0.31 ns, with the DAC controls at most 1.66 ns and 0.70 ns after the CLK pin, and enable margins of +0.049 ns and +0.020 ns. The second added CTS's -no_insertion_delay with clusters of eight and gave -0.66 ns and -0.01 ns. At slow the worst control path ran from an enable flop whose gated clock arrived 0.81 ns after the CLK pin, against 0.60 ns for CLKC's falling edge: clock-to-Q 0.27 ns, delay cell 0.23 ns, control gate 0.20 ns and a placement buffer 0.17 ns; the worst decision path missed by 0.27 ns, since CLKC rose 0.77 ns after the pin while that capture flop's clock arrived at 0.54 ns.

The frame gives one decision 2.403 ns from CLKC's rising edge to its controls at the ports: the half cycle and the 0.45 ns budget after the falling edge. At the slow Liberty the comparator's 1.5 ns, the decision gate with its fanout buffer (0.29 ns), setup (0.20 ns), clock-to-Q (0.27 ns), the delay that keeps an enable behind its decision (0.23 ns) and the control gate (0.20 ns) already take 2.69 ns before any skew between the capture branches (up to 0.28 ns in the trials). So a decision flop with a delayed step enable cannot hold the frame at the slow corner however the tree is built, and the rows stay open (signoff/pending, logic-frame).

## Model steps larger than the transistors'

The model on the block runs of a corner read 1 LSB apart from the transistor codes of adc_dc in five conversions at tt, five at ss_cold and nine at ff_hot, at the row's limit. Every DAC step was 0.13% smaller on transistors (a probe of the decisions at tt), because the model left out three effects: the capacitance between the two top plates, which the array run counts once where the moving plates see it twice, the charge that each driver draws from VREF beyond its array coupling, and the decoupling's leakage. The model and characterise.py now carry all three, and one conversion a corner is still one code apart (doc/corners.md, Model against transistors). With the drivers' charge on VREF the model's DNL rose from 0.53 LSB to 0.58 LSB at ss_cold against 0.6 LSB (signoff/pending, reference-hold).

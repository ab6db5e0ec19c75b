Design review
=============

The plan was read before design work, by reading and arithmetic with no circuit simulation, to find faults that a concrete failing case shows. Each fault is listed below with its failing case, severity, the fix taken and the test or run that covers it. Rows A and B come from a second reading of the plan, and rows C and D from the reading of its revision after the first converter. The result column gives what that run printed, with the bench, the corner and whether it is a schematic or a model figure. A run that misses its aim is written down as missed, and a run not made yet says so.

.. list-table::
   :header-rows: 1
   :widths: 4 22 7 22 22 23

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result
   * - 1
     - Reference droop at the first decision without redundancy. 50 ohm with 40 pF leaves 0.72 LSB of droop at decision 5 for an input near +0.77 V, and all 20 mismatch seeds fail DNL.
     - high
     - vref_decap holds four PMOS capacitors of 36,000 um2 in all with the gate on VSS, since an NMOS bank leaked 31 uA at ff_hot. The model's reference network (50 ohm, decoupling, charge per step) is still to be built.
     - vref_decap at every corner (make review-decap); adc_timing prints VREF at each decision (make review-timing); linearity at every corner with the reference network in the model.
     - vref_decap (schematic): 439 pF at tt, 433 pF at ss_cold and 446 pF at ff_hot, with 1.3 uA, 0.3 uA and 5.4 uA of leakage, and 421 pF at ss and 105 C, where 34,000 um2 gave 397.6 pF (doc/corners.md). adc_timing (schematic, termination 6 units, 34,000 um2 of decoupling): largest drop of VREF over decisions 5 to 11 against the sampling instant is 1.11 mV at ss_cold, 0.96 mV at tt and 0.80 mV at ff_hot, each in the first conversion after reset, and 0.35 mV to 0.46 mV at the other levels. Linearity has not been run, because the model is not built.
   * - 2
     - Sampling switch and step-6 drivers released on one edge. The input would supply the step-6 charge, the gain would become 528/528 and codes would clip above 0.969 V.
     - high
     - sar_logic.sv drops SAMPLE on the cycle-4 rising edge and TRACK on the cycle-4 falling edge.
     - adc_dc levels at -0.9 V and +0.9 V, codes 51 and 972 (make review-dc); adc_timing prints the time from the switch gate crossing VIN + 0.4 V to the step-6 drivers moving.
     - adc_timing (schematic, termination 6 units): the step-6 halves start to move apart 1.62 ns after the sampling instant at ss_cold, 1.72 ns at tt and 1.65 ns at ff_hot. Both halves first follow the top plate by about 10 mV together through their shorts when the switch turns off, 0.2 ns before the sampling instant, so the figure times the difference of the halves. adc_dc (schematic, termination 6 units): -0.9 V reads 51 at tt and ss_cold and 50 at ff_hot, and +0.9 V reads 972 at every corner, against 51 and 972.
   * - 3
     - Step-6 short as a transmission gate has a dead zone near 0.6 V at ss_cold, with a time constant of about 10 ns against the tracking time.
     - high
     - The short is an NMOS on the boosted gate of the same side's switch. It was 1 um wide and left 26 mV on the plate, so it is 0.3 um wide. Its gate reaches VIN + VDDA, so it sits in an isolated p-well that an NMOS on BOOST ties to the top plate while tracking and an NMOS on TRACKB clears to VSS once TRACK falls.
     - step6_short at every corner, 0.1 V to 1.1 V on both sides, from both previous states, with both switches, both arrays and their drivers and vref_decap through 50 ohm, aim 10 mV (make review-step6); bootswitch_stress prints the shorts and their well devices (make review-bootswitch).
     - step6_short (schematic): 5.2 mV at ss_cold, 6.8 mV at tt and 7.9 mV at ff_hot, met. With the earlier 20 um switch on an ideal gate and an ideal decoupling it read 6.6 mV, 7.9 mV and 9.5 mV. bootswitch_stress (schematic): the shorts see at most 1.14 V at ss_cold, 1.20 V at tt and 1.28 V at ff_hot across any two terminals, met. With the body on VSS the gate saw 2.25 V to the body at ff_hot.
   * - 4
     - Switch turn-off injection acts as a gain error of -2.3 LSB at full scale, -3.5 LSB with the MIM corner.
     - high
     - R_on is about 80 ohm at ss_cold with a 12 um switch in an isolated p-well whose body follows the input while tracking. A 2.4 um x 2.4 um cap_cmim (9 fF) from each boosted gate to the opposite top plate cancels the overlap injection.
     - bootswitch_gain loaded by both arrays with their drivers and step-6 shorts, the comparator inputs and vref_decap through 50 ohm, at +-0.95 of full scale, ss_cold, tt and ff_hot, aim within 0.1% (make review-bootswitch); adc_dc levels at +-0.95 of full scale (make review-dc).
     - bootswitch_gain (schematic): +0.083% at ss_cold, -0.006% at ff_hot and +0.057% at tt, met, against +0.047%, -0.052% and +0.022% with the earlier 1 um shorts and one 2.2 pF load. adc_dc (schematic, termination 6 units): -0.95 V reads 25 at tt and ff_hot and 26 at ss_cold, and +0.95 V reads 998 at tt and ff_hot and 997 at ss_cold, against 25 and 998, met.
   * - 5
     - The cycle frame did not close at the slow corner: 3.90 ns of 3.906 ns were spent, and clock skew was not counted.
     - medium
     - CLKC and the logic's capture clock both come from one buffered clock net (clk_buf). The d_cosim bridges carry the clock-to-output delay of the kit's dfrbp_1 at the corner's supply. The DAC controls and the running sum come from one registered decision bit.
     - adc_timing at ss_cold (make review-timing) prints, per decision, the SR latch to falling edge margin, the falling edge to bottom plate delay and the plate error at the next rising edge. The flow script will constrain COMP_P and COMP_N with the comparator's arrival.
     - adc_timing (schematic) at ss_cold: smallest latch margin 0.42 ns (decision 11 on a tiny residue), falling edge to bottom plate at most 0.87 ns, which misses the 0.7 ns budget, plate error at the next edge at most 0.0064 LSB against 0.1 LSB, so settling absorbs the late driver. At tt, with the SR latch before its last change: 1.24 ns, 0.56 ns and 0.0006 LSB. The input bridges add no setup time, so the register's setup must come out of the latch margin, which the flow will check. The flow is not built yet.
   * - 6
     - Sign-off CPU time: a whole-converter conversion costs about a CPU-minute, and the first plan needed 75 to 140 minutes.
     - high
     - model_agreement is taken from the 12 conversions of adc_dc. The planted fault aims at trim_step. The converter benches run their transient once.
     - The CPU time of one conversion at tt and the wall time of each check from report.json.
     - One conversion costs about 37 CPU-s at tt. adc_sine (17 conversions and 160 ns of reset) took 654 s of one core and adc_dc (12 conversions) 463 s. The whole signoff run took 16 minutes on 8 cores, 769 s for the spec check and 194 s for the planted fault, so no bench was slimmed. On the revision with the 6-unit termination, on a machine shared with other simulations, adc_dc took 1052 s of one core at tt and adc_sine 1453 s, about 80 s a conversion. adc_timing at tt took 356 s on this revision and 352 s on the revision before, run side by side, so the rise comes from the shared machine and not from the circuit. A whole signoff run has not been timed again.
   * - 7
     - Gain error at the MIM corners, since C_term scales with the MIM corner and C_p does not.
     - medium
     - The termination is 6 units. Seven units made the top-plate-sampled capacitance plus C_p 512 units at tt, and one unit less (about 0.19% of gain) pre-compensates the +0.17% gain that the reference's 1.7 mV drop across its 50 ohm source gives.
     - cp_units prints the total top-plate capacitance and C_p in units at each corner (make review-cp); adc_dc at ff_hot with levels at +0.95 of full scale (make review-dc).
     - cp_units (schematic, termination 6 units): total top-plate capacitance 526.98, 526.55 and 527.29 units at tt, ss_cold and ff_hot, with C_p of 9.98, 9.55 and 10.29 units. The gain moves by less than 0.1% over the corners. adc_dc (schematic): largest error 1 LSB at tt and ss_cold and 2 LSB at ff_hot (the code 160/161 transition), met.
   * - 8
     - Trim span has no margin at the end codes when the steps are at their lower bound and the span is taken from code 32.
     - medium
     - The bank centre is the mean of the shifts at codes 0 and 63, and the step aims at 0.66 mV.
     - trim_range prints the shifts at codes 0, 31, 32 and 63 and the centre it used (make review-trim).
     - trim_range walk (schematic, tt, bank rebuilt from unit capacitors): -21.16 mV, -0.36 mV, +0.34 mV and +21.16 mV, centre -0.06 mV, mean step 0.672 mV. The steps spread from 0.59 mV to 0.74 mV, so the largest step is not met against 0.7 mV.
   * - 9
     - The ideal code of the sine bench taken at the clock edge while sampling happens about 0.45 ns later costs 1.4 LSB of the 2 LSB limit.
     - medium
     - adc_sine takes the ideal from the 100 ohm source's own voltage at the converter's effective sampling instant, 0.3125 ns after the cycle-4 clock edge. adc_aperture measures that instant apart from the codes: it matches the held top-plate difference at decision 1 to input ramps of both signs, after the gain and offset of two DC levels.
     - adc_aperture at tt (make review-aperture); adc_sine prints the clock-to-gate delay, the tracking lag of the top plates, and the code error with the ideal at the effective instant, at the gate and at the clock edge (make review-sine).
     - adc_aperture (schematic, tt): effective instant 0.3135 ns on the rising ramp and 0.3115 ns on the falling one. adc_sine (schematic, tt, termination 6 units): clock-to-gate delay 0.70 ns, tracking lag 0.25 ns, largest error 1 LSB with the ideal at the effective instant, 2 LSB at the gate and 1 LSB at the clock edge, met. Before, with 7 units and the ideal at the gate, it read 2 LSB with the errors following the slope (up to +2 LSB on the falling half, -2 LSB on the rising half).
   * - 10
     - Comparator noise of 0.65 mV to 0.7 mV at ff_hot and an offset sigma of 6.5 mV to 7 mV with a 10 fF input pair.
     - medium
     - The input pair is 8 um (ng=4) with about 10 fF of input a side, and noise is estimated at every corner.
     - comp_noise at every corner (stretch row); offset_untrimmed and trim_residual over 20 seeds.
     - comp_noise (schematic, .noise estimate): 0.183 mV rms at ss_cold to 0.326 mV rms at ff_hot, met. trim_search (schematic, rebuilt bank, seeds 1 to 11 at tt, seed 9 stopped): offset sigma before trim 3.60 mV, residual -0.70 mV to +0.03 mV against +-1.2 mV, each within about the local step at its landing code (0.60 mV to 0.72 mV), and every search within one code of the best. The residual is nearly one-sided, because the search keeps the highest code whose trip point lies below zero.
   * - 11
     - Start-up and device stress: the boosted node reaches about 2.3 V against a 2.0 V minimum drain breakdown.
     - medium
     - Reset holds SAMPLE low while the bootstrap capacitors charge. The discharge path is cascoded, with a second device gated from the capacitor top, and the capacitor bottom is released 0.3 ns late.
     - adc_dc counts its first conversion after power-up; bootswitch_stress prints the largest terminal voltage of each device of the switch and of the step-6 shorts and their well devices at every corner (make review-bootswitch).
     - bootswitch_stress (schematic, loaded by both arrays and drivers): 1.42 V at ff_hot (M4), 1.27 V at tt (M4) and 1.16 V at ss_cold (the well clear device), met. The step-6 shorts, which saw 2.25 V at ff_hot with their body on VSS, now see 1.28 V, 1.20 V and 1.14 V. adc_dc's first conversion after power-up reads 25 for -0.95 V at tt and ff_hot and 26 at ss_cold, against 25 (termination 6 units).
   * - A
     - Second review, case 1: a residue below 1 mV decided after the falling edge leaves the SR latch holding the previous decision, which gives a dead band and missing codes at ss_cold.
     - medium
     - Fixed on the schematic for the comparator. The SR latch drives each output directly instead of through a series PMOS after the other output falls. The model part is not built yet: the model must return the latch's previous decision whenever the comparator is late.
     - comp_residue (make review-comparator) resolves 0.1 mV and 1 mV referred to the comparator's own trip point, with the latch holding the opposite decision, and the own row comp_small_residue holds 0.1 mV to 1.5 ns at every corner. The model part is listed in signoff/pending (model-late-latch).
     - comp_residue (schematic): 0.1 mV in 1.423 ns at ss_cold (1.579 ns before the latch change), 0.49 ns at tt and 0.26 ns at ff_hot, met. comp_delay with 0.1 mV of raw input is no measure of this, because code 32 sits 0.33 mV above the bank centre.
   * - B
     - Second review, case 2: no row checks the routed logic's half-cycle paths from the comparator and to the DAC, and the bridges carry no clock-tree latency.
     - medium
     - Not built yet. The flow script must constrain COMP_P and COMP_N and the DAC, SAMPLE and CONV outputs with the half-cycle budgets from the CLK pin, and the routed delays go back into the bridges.
     - Listed in signoff/pending (flow).
     - adc_timing (schematic, ss_cold) shows the present margins without routing: 0.32 ns from latch to falling edge and 0.87 ns from falling edge to bottom plate.
   * - C
     - Revision reading: the average reference current drops about 1.7 mV across the 50 ohm reference source, a +0.17% gain error, 0.83 LSB at 0.95 of full scale, which with the MIM corner takes the DC stack at ff_hot to 3.15 LSB.
     - medium
     - One unit less of termination (6 units, about 0.19% of gain) pre-compensates the drop.
     - cp_units at every corner (make review-cp); adc_dc at every corner with levels at +-0.95 of full scale (make review-dc).
     - cp_units (schematic): total top-plate capacitance 526.98, 526.55 and 527.29 units at tt, ss_cold and ff_hot. adc_dc (schematic, 34,000 um2 of decoupling): largest error 1 LSB at tt, 1 LSB at ss_cold and 2 LSB at ff_hot, met; -0.95 V reads 25, 26 and 25 and +0.95 V reads 998, 997 and 998, against 25 and 998.
   * - D
     - Revision reading: sampling injection, turned into common mode by the cross-coupled capacitors, and the step-6 takeover leave the top plates below the input common mode, and the comparator slows as its inputs fall.
     - medium
     - The comparator benches run at the lowest top-plate common mode that the converter delivers at their corner.
     - adc_timing prints the top-plate common mode (TOP_P + TOP_N) / 2 at each decision's CLKC rising edge and its lowest value, at ss_cold, tt and ff_hot (make review-timing).
     - adc_timing (schematic, 6 termination units, shorts in their own well): lowest 0.5824 V at ss_cold, 0.5791 V at tt and 0.5737 V at ff_hot, each at decision 11, where the single step-10 unit has switched down on one side; decisions 2 to 10 sit about 1 mV higher. The comparator benches still run at 0.6 V (signoff/pending, comparator-common-mode).

Design review
=============

The plan was read before design work, by reading and arithmetic with no circuit simulation, to find faults that a concrete failing case shows. Each fault is listed below with its failing case, severity, the fix taken and the test or run that covers it. Rows A and B come from a second reading of the plan. The result column gives what that run printed, with the bench, the corner and whether it is a schematic or a model figure. A run that misses its aim is written down as missed, and a run not made yet says so.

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
     - vref_decap holds four PMOS capacitors of 34,000 um2 with the gate on VSS, since an NMOS bank leaked 31 uA at ff_hot. The model's reference network (50 ohm, decoupling, charge per step) is still to be built.
     - vref_decap at every corner (make review-decap); adc_timing prints VREF at each decision (make review-timing); linearity at every corner with the reference network in the model.
     - vref_decap (schematic): 415 pF at tt, 409 pF at ss_cold and 421 pF at ff_hot, with 1.3 uA, 0.3 uA and 5.1 uA of leakage. adc_timing (schematic): largest drop of VREF over decisions 5 to 11 against the sampling instant is 1.12 mV at ss_cold and 0.96 mV at tt, both in the first conversion after reset, and 0.39 mV to 0.46 mV at the other levels. Linearity has not been run, because the model is not built.
   * - 2
     - Sampling switch and step-6 drivers released on one edge. The input would supply the step-6 charge, the gain would become 528/528 and codes would clip above 0.969 V.
     - high
     - sar_logic.sv drops SAMPLE on the cycle-4 rising edge and TRACK on the cycle-4 falling edge.
     - adc_dc levels at -0.9 V and +0.9 V, codes 51 and 972 (make review-dc); adc_timing prints the time from the switch gate crossing VIN + 0.4 V to the step-6 drivers moving.
     - adc_timing (schematic): the step-6 halves start to move apart 1.63 ns after the sampling instant at ss_cold and 1.72 ns at tt. Both halves first follow the top plate by about 10 mV together through their shorts when the switch turns off, 0.2 ns before the sampling instant, so the figure times the difference of the halves. adc_dc (schematic): -0.9 V reads 50 at tt and ss_cold and 49 at ff_hot, and +0.9 V reads 973 at every corner, against 51 and 972.
   * - 3
     - Step-6 short as a transmission gate has a dead zone near 0.6 V at ss_cold, with a time constant of about 10 ns against the tracking time.
     - high
     - The short is an NMOS on the boosted gate of the same side's switch. It was 1 um wide and left 26 mV on the plate, so it is 0.3 um wide.
     - step6_short at ss_cold, 0.1 V to 1.1 V, from both previous states, aim 10 mV (make review-step6).
     - step6_short (schematic): 6.6 mV at ss_cold, 7.9 mV at tt and 9.5 mV at ff_hot, met. Its gate sees 2.25 V to its body (VSS) at ff_hot, which misses the 1.5 V device rule of fault 11 and is listed in signoff/pending.
   * - 4
     - Switch turn-off injection acts as a gain error of -2.3 LSB at full scale, -3.5 LSB with the MIM corner.
     - high
     - R_on is about 80 ohm at ss_cold with a 12 um switch in an isolated p-well whose body follows the input while tracking. A 2.4 um x 2.4 um cap_cmim (9 fF) from each boosted gate to the opposite top plate cancels the overlap injection.
     - bootswitch_gain with 2.2 pF loads at +-0.95 of full scale, ss_cold and ff_hot, aim within 0.1% (make review-bootswitch); adc_dc levels at +-0.95 of full scale (make review-dc).
     - bootswitch_gain (schematic): +0.047% at ss_cold, -0.052% at ff_hot and +0.022% at tt, met. adc_dc (schematic): -0.9 V reads 50 at tt and ss_cold and 49 at ff_hot, and +0.9 V reads 973 at every corner, against 51 and 972.5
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
     - One conversion costs about 37 CPU-s at tt. adc_sine (17 conversions and 160 ns of reset) took 654 s of one core and adc_dc (12 conversions) 463 s. The whole signoff run took 16 minutes on 8 cores, 769 s for the spec check and 194 s for the planted fault, so no bench was slimmed.
   * - 7
     - Gain error at the MIM corners, since C_term scales with the MIM corner and C_p does not.
     - medium
     - The termination is 7 units, so that top-plate-sampled capacitance plus C_p is 512 units at tt.
     - cp_units prints the total top-plate capacitance and C_p in units at each corner (make review-cp); adc_dc at ff_hot with levels at +0.95 of full scale (make review-dc).
     - cp_units (schematic): total top-plate capacitance 527.9, 527.5 and 528.3 units at tt, ss_cold and ff_hot against 528, with C_p of 9.9, 9.5 and 10.3 units. The gain moves by less than 0.1% over the corners.
   * - 8
     - Trim span has no margin at the end codes when the steps are at their lower bound and the span is taken from code 32.
     - medium
     - The bank centre is the mean of the shifts at codes 0 and 63, and the step aims at 0.66 mV.
     - trim_range prints the shifts at codes 0, 31, 32 and 63 and the centre it used (make review-trim).
     - trim_range walk (schematic, tt, bank rebuilt from unit capacitors): -21.16 mV, -0.36 mV, +0.34 mV and +21.16 mV, centre -0.06 mV, mean step 0.672 mV. The steps spread from 0.59 mV to 0.74 mV, so the largest step is not met against 0.7 mV.
   * - 9
     - The ideal code of the sine bench taken at the clock edge while sampling happens about 0.45 ns later costs 1.4 LSB of the 2 LSB limit.
     - medium
     - adc_sine takes the ideal at the measured sampling instant, where the boosted gate falls through VIN + 0.4 V, from the 100 ohm source's own voltage.
     - adc_sine prints the aperture delay and the code error with the ideal taken both ways (make review-sine).
     - adc_sine (schematic, tt): aperture delay 0.70 ns, largest error 2 LSB with the ideal at the sampling instant and 2 LSB at the clock edge, met with no margin. The errors follow the slope of the input (up to +2 LSB on the falling half, -2 LSB on the rising half), which is the tracking lag of the 100 ohm source and the switch on 2.2 pF.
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
     - adc_dc counts its first conversion after power-up; bootswitch_stress prints the largest terminal voltage of each device at ff_hot (make review-bootswitch).
     - bootswitch_stress (schematic): 1.42 V at ff_hot (M4), 1.27 V at tt and 1.15 V at ss_cold, met. adc_dc's first conversion after power-up reads 24 for -0.95 V against 25 at every corner.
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

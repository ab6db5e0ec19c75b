Design review
=============

The plan was read before design work, by reading and arithmetic with no circuit simulation, to find faults that a concrete failing case shows. Each fault is listed below with its failing case, severity, the fix taken and the test or run that covers it. Rows A and B come from a second reading of the plan, rows C, D and R1 to R5 from the reading of its revision after the first converter, rows E to I from a review of the first converter's runs, and rows R6 to R8 from the runs of the model and the flow. The result column gives what that run printed, with the bench, the corner and whether it is a schematic or a model figure. A run that misses its aim is written down as missed, and a run not made yet says so.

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
     - vref_decap holds four PMOS capacitors of 36,000 um2 in all with the gate on VSS, since an NMOS bank leaked 31 uA at ff_hot. The model carries the same reference network (50 ohm, decoupling, the charge of each step and of the return to tracking).
     - vref_decap at every corner (make review-decap); adc_timing prints VREF at each decision (make review-timing); linearity at every corner with the reference network in the model.
     - vref_decap (schematic): 439 pF at tt, 433 pF at ss_cold and 446 pF at ff_hot, with 1.3 uA, 0.3 uA and 5.4 uA of leakage, and 421 pF at ss and 105 C, where 34,000 um2 gave 397.6 pF (doc/corners.md). adc_timing (schematic, termination 6 units, 34,000 um2 of decoupling): largest drop of VREF over decisions 5 to 11 against the sampling instant is 1.11 mV at ss_cold, 0.96 mV at tt and 0.80 mV at ff_hot, each in the first conversion after reset, and 0.35 mV to 0.46 mV at the other levels. Linearity on the model (CI run of revision 31092a9, 20 mismatch seeds with their simulated array capacitances, 439 pF, 433 pF and 446 pF from vref_decap, and the drivers' own loads on VREF and the decoupling's leakage from block runs): largest DNL 0.58 LSB (ss_cold, sample 7) against 0.6 LSB and largest INL 0.64 LSB against 1.0 LSB, met; without the drivers' loads the CI run of revision d695a2c gave 0.53 LSB and 0.62 LSB.
   * - 2
     - Sampling switch and step-6 drivers released on one edge. The input would supply the step-6 charge, the gain would become 528/528 and codes would clip above 0.969 V.
     - high
     - sar_logic.sv drops SAMPLE on the cycle-4 rising edge and TRACK on the cycle-4 falling edge.
     - adc_dc levels at -0.9 V and +0.9 V, codes 51 and 972 (make review-dc); adc_timing prints the time from the switch gate crossing VIN + 0.4 V to the step-6 drivers moving.
     - adc_timing (schematic, termination 6 units): the step-6 halves start to move apart 1.62 ns after the sampling instant at ss_cold, 1.72 ns at tt and 1.65 ns at ff_hot. Both halves first follow the top plate by about 10 mV together through their shorts when the switch turns off, 0.2 ns before the sampling instant, so the figure times the difference of the halves. adc_dc (schematic, termination 4 units, CI run of this revision): -0.9 V reads 50 at tt and ff_hot and 51 at ss_cold, and +0.9 V reads 973 at tt and ff_hot and 972 at ss_cold, against 51 and 972.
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
     - bootswitch_gain (schematic): +0.083% at ss_cold, -0.006% at ff_hot and +0.057% at tt, met, against +0.047%, -0.052% and +0.022% with the earlier 1 um shorts and one 2.2 pF load. adc_dc (schematic, termination 4 units, CI run of this revision): -0.95 V reads 25 at tt and ss_cold and 24 at ff_hot, and +0.95 V reads 998 at every corner, against 25 and 998, met.
   * - 5
     - The cycle frame did not close at the slow corner: 3.90 ns of 3.906 ns were spent, and clock skew was not counted.
     - medium
     - CLKC and the logic's capture clock both come from one buffered clock net (clk_buf). The d_cosim bridges carry the clock-to-output delay of the kit's dfrbp_1 at the corner's supply. The DAC controls and the running sum come from one registered decision bit.
     - adc_timing at ss_cold (make review-timing) prints, per decision, the SR latch to falling edge margin, the falling edge to bottom plate delay and the plate error at the next rising edge. The flow script will constrain COMP_P and COMP_N with the comparator's arrival.
     - adc_timing (schematic, 20 um input pair, SR latch that holds through reset, 4 termination units) at ss_cold: smallest latch margin 0.75 ns, regeneration margin 0.95 ns, falling edge to bottom plate at most 0.87 ns, which misses the 0.7 ns budget, plate error at the next edge at most 0.006 LSB against 0.1 LSB, so settling absorbs the late driver. Before the comparator was rebuilt the latch margin was 0.42 ns. The input bridges add no setup time, so the register's setup must come out of the latch margin. The routed logic is too slow for this frame (row R8).
   * - 6
     - Sign-off CPU time: a whole-converter conversion costs about a CPU-minute, and the first plan needed 75 to 140 minutes.
     - high
     - model_agreement is taken from the 12 conversions of adc_dc. The planted fault aims at trim_step. The converter benches run their transient once.
     - The CPU time of one conversion at tt and the wall time of each check from report.json.
     - CI run of revision 8013fe6 (.ci/run on a clean clone, 8 cores, both configurations at once): 26.9 minutes of wall time, within the 30-minute aim. signoff/agasar.toml took 1044 s for the spec check and 527 s for its three planted faults, and signoff/comparator.toml 425 s for its spec check beside it. The converter decks set xtrtol, which ngspice otherwise drops from 7 to 1 for a circuit with d_cosim logic, and take 50 ps steps, so adc_dc's converter run took 402 s to 415 s against 838 s to 899 s with the same transistor codes, beside 236 s to 251 s for its block characterisation. Each trim decision is a fresh transient from the operating point at the first clock edge, which halves trim_range and trim_search, and cdac_settle takes 5 ps steps. A conversion costs about 33 CPU-s on the schematic (adc_sine at tt, 559 CPU-s for 17 conversions and the power-up) and at most 41 CPU-s with the extracted comparator at ss_cold (make extracted-converter, doc/corners.md). The CI run of revision d695a2c took 46.5 minutes and 278 CPU-minutes.
   * - 7
     - Gain error at the MIM corners, since C_term scales with the MIM corner and C_p does not.
     - medium
     - The termination is 4 units, one unit below the balance of the top-plate-sampled capacitance plus C_p at tt (row C), which pre-compensates the +0.17% gain that the reference's 1.7 mV drop across its 50 ohm source gives.
     - cp_units prints the total top-plate capacitance and C_p in units at each corner (make review-cp); adc_dc at ff_hot with levels at +0.95 of full scale (make review-dc).
     - cp_units (schematic, termination 6 units, 8 um pair): total top-plate capacitance 526.98, 526.55 and 527.29 units at tt, ss_cold and ff_hot, with C_p of 9.98, 9.55 and 10.29 units, so the gain moves by less than 0.1% over the corners. adc_dc (schematic, 4 units, CI run of this revision): largest error 1 LSB at tt and ss_cold and 2 LSB at ff_hot (the code 160/161 transition), met.
   * - 8
     - Trim span has no margin at the end codes when the steps are at their lower bound and the span is taken from code 32.
     - medium
     - The bank centre is the mean of the shifts at codes 0 and 63, and the step aims at 0.66 mV.
     - trim_range prints the shifts at codes 0, 31, 32 and 63 and the centre it used (make review-trim).
     - trim_range (schematic, tt, CI run of this revision, 0.17 um units and a 1.3 um base load): -20.43 mV, -0.32 mV, +0.32 mV and +20.43 mV from a centre of -0.001 mV, mean step 0.649 mV, steps from 0.642 mV to 0.657 mV, met, each decision a fresh transient from the operating point at the first clock edge. On the extracted layout (make extracted-trim) the same bank spans only ±16.48 mV (row R4).
   * - 9
     - The ideal code of the sine bench taken at the clock edge while sampling happens about 0.45 ns later costs 1.4 LSB of the 2 LSB limit.
     - medium
     - adc_sine takes the ideal from the 100 ohm source's own voltage at the converter's effective sampling instant, 0.3125 ns after the cycle-4 clock edge. adc_aperture measures that instant apart from the codes: it matches the held top-plate difference at decision 1 to input ramps of both signs, after the gain and offset of two DC levels.
     - adc_aperture at tt (make review-aperture); adc_sine prints the clock-to-gate delay, the tracking lag of the top plates, and the code error with the ideal at the effective instant, at the gate and at the clock edge (make review-sine).
     - adc_aperture (schematic, tt): effective instant 0.3135 ns on the rising ramp and 0.3115 ns on the falling one. adc_sine (schematic, tt, termination 6 units): clock-to-gate delay 0.70 ns, tracking lag 0.25 ns, largest error 1 LSB with the ideal at the effective instant, 2 LSB at the gate and 1 LSB at the clock edge, met. Before, with 7 units and the ideal at the gate, it read 2 LSB with the errors following the slope (up to +2 LSB on the falling half, -2 LSB on the rising half).
   * - 10
     - Comparator noise of 0.65 mV to 0.7 mV at ff_hot and an offset sigma of 6.5 mV to 7 mV with a 10 fF input pair.
     - medium
     - The input pair is 20 um (ng=10), chosen for speed at the lowest common mode (row D), and noise is estimated at every corner. Its input is about 24 fF a side in evaluation, and it adds about 10 units to C_p in reset.
     - comp_noise at every corner (stretch row); offset_untrimmed and trim_residual over 20 seeds.
     - CI run of this revision (schematic): comp_noise 0.125 mV rms to 0.248 mV rms (ff_hot), met. trim_search on 20 seeds at tt: offset sigma before trim 3.51 mV, residual -0.668 mV to -0.012 mV against +-1.2 mV, every search within one code of the best, and the step at the landing code 0.586 mV to 0.711 mV, three seeds above 0.7 mV on the stretch row trim_landing_step. The residual is nearly one-sided, because the search keeps the highest code whose trip point lies below zero.
   * - 11
     - Start-up and device stress: the boosted node reaches about 2.3 V against a 2.0 V minimum drain breakdown.
     - medium
     - Reset holds SAMPLE low while the bootstrap capacitors charge. The discharge path is cascoded, with a second device gated from the capacitor top, and the capacitor bottom is released 0.3 ns late.
     - adc_dc counts its first conversion after power-up; bootswitch_stress prints the largest terminal voltage of each device of the switch and of the step-6 shorts and their well devices at every corner (make review-bootswitch).
     - bootswitch_stress (schematic, loaded by both arrays and drivers): 1.42 V at ff_hot (M4), 1.27 V at tt (M4) and 1.16 V at ss_cold (the well clear device), met. The step-6 shorts, which saw 2.25 V at ff_hot with their body on VSS, now see 1.28 V, 1.20 V and 1.14 V. adc_dc's first conversion after power-up reads 25 for -0.95 V at tt and ff_hot and 26 at ss_cold, against 25 (termination 6 units).
   * - A
     - Second review, case 1: a residue below 1 mV decided after the falling edge leaves the SR latch holding the previous decision, which gives a dead band and missing codes at ss_cold. A later run showed that the latch of the first converter did not hold either: with a residue on the trip point at tt both SET lines rose, both outputs sat near 0.6 V, both buffered outputs read high for about 0.4 ns, and the previous decision was lost 0.6 ns after CLKC.
     - high
     - Each output is driven by a series stack that conducts only while its own SET line is high and the other is low, so with both SET lines up, or both down in reset, the keeper holds the last decision. The losing output is cleared one inverter before the winner rises. The model returns the latch's previous decision whenever the regeneration is not visible at the capture edge.
     - comp_delay at every corner (make review-comparator): 1 mV and 0.1 mV from the comparator's own trip point, back to back after the opposite decision, timed to the buffered output, the time both buffered outputs stand above VDD/2 (both_high_ns), and the latch read at the capture edge after a residue on the trip point. make logic-bench converts levels on the array's transitions with the model, and the conversions whose decision stayed open must be within 1 LSB of the ideal code.
     - comp_delay (schematic, lowest top-plate common mode, CI run of this revision): 0.1 mV in 1.45 ns at ss_cold, 0.54 ns at tt and 0.30 ns at ff_hot, and a residue on the trip point reads a valid level at the capture edge at every corner, met. both_high_ns is 0 at every corner on the schematic and at the five corner crossings, but on the extracted layout with the shared-drain pair a residue on the trip point whose regeneration ran past CLKC's fall left both outputs high for 0.22 ns at ss_cold (signoff/comparator.toml), which is listed in signoff/pending (comparator-late-overlap).
   * - B
     - Second review, case 2: no row checks the routed logic's half-cycle paths from the comparator and to the DAC, and the bridges carry no clock-tree latency.
     - medium
     - flow/sar_logic.sdc constrains COMP_P and COMP_N to arrive 1.5 ns after the CLK pin rises, and the DAC controls, TRACK, CONV and SAMPLE to leave within the 0.45 ns that the d_cosim bridges carry at the slow supply, from the CLK pin with the clock tree propagated. The routed delays are printed, but they are not back in the bridges, because the frame does not hold them (signoff/pending, logic-frame).
     - flow (make flow; the flow bench of signoff/agasar.toml).
     - flow (routed, kit Liberty, 5% derate): setup slack -1.34 ns at the slow corner and -0.31 ns at the fast one, missed, from the DAC controls, which leave 0.94 ns to 1.79 ns after the falling edge at slow and 0.40 ns to 0.76 ns at fast; hold slack +0.29 ns and +0.12 ns, and no routing violation, met. The model puts the limit from clock edge to plate near 0.72 ns for 0.1 LSB at decision 5 (doc/corners.md, Model records).
   * - C
     - Revision reading: the average reference current drops about 1.7 mV across the 50 ohm reference source, a +0.17% gain error, 0.83 LSB at 0.95 of full scale, which with the MIM corner takes the DC stack at ff_hot to 3.15 LSB.
     - medium
     - The termination stays one unit below the balance (about 0.19% of gain), which pre-compensates the drop. It was 6 units with the 8 um comparator input pair and is 4 units with the 20 um pair, whose input capacitance added about 2.2 units to C_p.
     - cp_units at every corner (make review-cp); adc_dc at every corner with levels at +-0.95 of full scale (make review-dc).
     - cp_units (schematic, 4 units): total top-plate capacitance 527.22 units at tt, C_p 12.22 units. With 6 units and the 20 um pair it read 529.22, 528.58 and 529.51 units at tt, ss_cold and ff_hot, and with the 8 um pair 526.98, 526.55 and 527.29 units. adc_dc (schematic, 4 units): largest error 1 LSB at ss_cold and 2 LSB at ff_hot, met; the run at tt is in the README results.
   * - D
     - Revision reading: sampling injection, turned into common mode by the cross-coupled capacitors, and the step-6 takeover leave the top plates below the input common mode, and the comparator slows as its inputs fall: at 0.58 V and ss_cold the first comparator took 1.26 ns for 1 mV and 1.61 ns for 0.1 mV.
     - medium
     - The comparator benches run at the lowest top-plate common mode that the converter delivers at their corner (0.580 V at ss_cold, 0.575 V at tt, 0.570 V at ff_hot), with 1 mV and 0.1 mV taken from the comparator's own trip point, back to back after the opposite decision, and timed to the buffered output. The input pair went from 8 um to 20 um and the tail from 12 um to 30 um, which took 1 mV at ss_cold and 0.575 V from 1.63 ns to 1.09 ns on the first bank.
     - adc_timing prints the top-plate common mode (TOP_P + TOP_N) / 2 at each decision's CLKC rising edge and its lowest value, at ss_cold, tt and ff_hot (make review-timing); comp_delay and comp_noise at every corner.
     - adc_timing (schematic, 20 um pair, 4 termination units): lowest 0.582 V at ss_cold. With the 8 um pair and 6 units: 0.5824 V at ss_cold, 0.5791 V at tt and 0.5737 V at ff_hot, each at decision 11. comp_delay (schematic, rebuilt bank, CI run of this revision): 1 mV in 1.15 ns and 0.1 mV in 1.45 ns at ss_cold, met; on the extracted layout 1.27 ns and 1.63 ns, which meets comp_resolve but not the 1.5 ns of comp_small_residue, so the converter still simulates the schematic (signoff/pending, comparator-in-converter). The README gives the common-mode range.
   * - E
     - Trim steps under mismatch: each bit of the first bank was one device, so the 31-to-32 step spread from 0.21 mV to 1.83 mV over 20 seeds, 17 of 20 seeds exceeded 0.7 mV at a carry, and the worst residual (-1.10 mV) came from that step.
     - high
     - The bank holds 63 unit capacitors a side, each its own instance. Line 0 carries one unit and lines 1 to 31 two units each, switched as a thermometer code from TRIM5 to TRIM1, so a carry switches at most three units. The SAR logic decodes the pins and drives one line a side for each of the 32 lines, because a decoder inside the comparator made its simulations eight times slower (doc/failures.md). The mean step aims at the lower half of the window from 0.645 mV to 0.7 mV, since the largest nominal step sits about 0.03 mV above the mean.
     - trim_range at tt; trim_search on 20 seeds prints the step at each landing code (own stretch row trim_landing_step); make trim-seeds measures the largest step over 20 seeds (record, outside CI).
     - trim_range and trim_search: see the README results. make trim-seeds (schematic, tt, doc/corners.md): the largest step over 20 seeds is 0.750 mV, and 12 seeds have a step above 0.7 mV, so the stretch row trim_step_seeds is missed (signoff/pending, trim-seeds); every seed spans at least ±20.09 mV.
   * - F
     - Residual: the search keeps the last code whose trip lies on one side of zero, so the residual lies within one local step for offsets of both signs, and a fixed bias would not change that.
     - medium
     - No bias. The residual is budgeted as one local step, and trim_search prints the step at its landing code. Trip points are bisected from a decision that starts from reset, because back to back the kickback of the previous decision moved them by up to 50 uV.
     - trim_search on 20 seeds (trim_residual, trim_search_steps, trim_landing_step); short tests of report_range, largest_step and landing_step.
     - trim_search: see the README results.
   * - G
     - Corner crossings: each block's shortest bench had not been run at ss 105 C, ff 1.08 V, ff -40 C and the MIM and resistor corners against the MOS ones, and the bootswitch, step-6 and settling benches were loaded with idealised neighbours.
     - medium
     - make crossings runs them (signoff/records/crossings.toml). The benches now load each block with the real short, switch, array, drivers and decoupling.
     - make crossings, table in doc/corners.md.
     - doc/corners.md, all met. comp_delay at the five crossings (schematic, rebuilt bank, 20 um pair): 1 mV in 0.28 ns to 1.13 ns and 0.1 mV in 0.31 ns to 1.43 ns (ss with the bcs passives at -40 C), no overlap of the buffered outputs.
   * - H
     - Converter mismatch: no run had trimmed the whole converter by the production procedure and then converted on mismatched devices.
     - medium
     - make mismatch trims three seeds in the converter (inputs shorted, one conversion a step) and converts the 12 DC levels (signoff/records/mismatch.toml).
     - make mismatch, record in doc/corners.md.
     - make mismatch (schematic, tt, rebuilt bank, 4 termination units): trim codes 29, 23 and 41, the shorted inputs read 512 in each sample, and the largest error of the 12 levels is 1, 1 and 2 LSB against 3 LSB, met (doc/corners.md).
   * - I
     - Generated array: scripts/gen_cdac.py defaulted to 6 termination units while the committed cdac.sch had 7, and cp_units said it matched the script.
     - low
     - The generator's default is the committed termination, and a test compares its output with the committed schematics; the same holds for gen_trim_bank.py and gen_comparator.py.
     - tests/test_gen_cdac.py, tests/test_gen_trim_bank.py, tests/test_gen_comparator.py in CI.
     - Pass.
   * - R1
     - Revision review: a late decision sampled by several flops makes the DAC and the sum disagree by 32 LSB or more.
     - high
     - sar_logic.sv captures each decision in exactly one flop on the inverted CLK, through a latch clock gate of its own. The step's four controls take the flop's Q and QN behind a step enable that is set on the same gated clock and reaches them through a kit delay cell (sg13g2_dlygate4sd2_1, kept through timing repair), and the code is summed from the same flops.
     - The flow's count of D pins that COMP_P and COMP_N reach and its enable-after-decision margin at the control ports (rows decision_capture_p, decision_capture_n, enable_order_slow, enable_order_fast); logic_bench on the model with late decisions.
     - flow (routed): COMP_P and COMP_N each reach 11 D pins, met; each enable rises 0.036 ns after its decision's latest edge at the slow corner and 0.023 ns at the fast one, met, where an enable on the ungated clock led by 0.22 ns (doc/failures.md). logic_bench (model, nominal set, noise off): 1124 conversions, 0 failures, 358 with a decision still open at the capture edge, none more than 1 LSB off. adc_dc at tt with this logic (schematic) gives the same 12 codes as the previous logic, largest error 1 LSB, and adc_sine at tt reads within 1 LSB with the ideal at the effective instant.
   * - R2
     - Revision review: the logic no longer fits the half-cycle frame with hold multiplexers, and the inverted capture clock's skew was not counted.
     - medium
     - One D pin and one clock gate per decision, with no hold multiplexer. The DAC returns and TRACK rises on the cycle-15 falling edge with SAMPLE low.
     - Flow rows with COMP_P and COMP_N arrival from the CLK pin; adc_timing at ss_cold.
     - adc_timing: row 5. At tt with the one-flop capture (schematic) the smallest latch margin is 1.39 ns and the falling edge to bottom plate at most 0.56 ns; ss_cold has not been run with it. flow: row B.
   * - R3
     - Revision review: a half-step bias centres nothing, and three thermometer bits still leave carries of 15 units.
     - medium
     - Row E and F: no bias, five thermometer bits and an LSB, a carry switches at most three units.
     - trim_search and make trim-seeds.
     - Row E.
   * - R4
     - Revision review: the rebuilt bank loads the integration nodes; 60 um to 80 um of INT wire adds 5 fF to 7 fF a node and slows the comparator by half.
     - medium
     - The schematic carries 6 fF a node for the bank's wiring, and comp_delay at ss_cold at the lowest common mode runs with it (1.17 ns for 1 mV). The drawn bank stacks its units in one column a side, mirrored about the substrate ties, so that their gates join into poly lines, and adds 2.7 fF a node, within the estimate. The input pair's units share their drains and take their sources to TAIL between the rows, and the extracted INT carries 9.8 fF in all, 2.4 fF of it to TAIL.
     - comp_delay at ss_cold on the schematic and on the extracted layout (signoff/comparator.toml).
     - Extracted (signoff/comparator.toml): 1 mV in 1.27 ns at ss_cold, met against 1.7 ns and within the 1.5 ns of the plan's frame, and 0.1 mV in 1.63 ns, which misses comp_small_residue. The extracted bank spans ±16.48 mV in steps of 0.52 mV to 0.53 mV at tt (make extracted-trim), against ±20 mV. A 30 um input pair would close the delay but adds 4.8 units to C_p, more than the termination can absorb (doc/failures.md). Listed in signoff/pending (comparator-in-converter, comparator-layout-int).
   * - R5
     - Revision review: the reference drop breaks the DC budget, and the climb over decisions 5 to 11 needs five times the decoupling.
     - medium
     - Row C for the drop. The climb target comes from the model's DNL at the near-full-scale transitions decided at decision 5 (make reference), which favours holding the decoupling off the VREF pin during decisions 5 to 11 over a larger capacitor. The switch is not built yet (signoff/pending, reference-hold).
     - adc_dc at every corner; linearity on the model; make reference.
     - Row C. make reference (model, nominal set, 0.87 ns clock to plate, four mismatch seeds and the ideal array): decision-5 DNL 0.58/0.67 LSB with 415 pF, 0.48/0.58 LSB with 800 pF, 0.42/0.50 LSB with 1.8 nF and 0.41/0.48 LSB with 415 pF held off the pin from decision 5 (ideal array/worst seed), VREF climb 1.14, 0.68, 0.33 and -0.50 mV at most (doc/corners.md).
   * - R6
     - Revision review note: the trim bench is noiseless, while the comparator noise is about 0.75 of a trim step, so a search of one conversion a step may land further than one step from the best code.
     - medium
     - The production procedure takes nine conversions a step and keeps the bit of the majority (trim.majority, trim.PRODUCTION_VOTES). What it leaves comes from the late plates (signoff/pending, trim-noise and logic-frame).
     - make trim-noise (model), with one and with nine conversions a step.
     - make trim-noise (model, nominal set, 2000 searches over 20 offsets, 0.87 ns from clock to plate): one conversion a step lands 78.9% within one step of the best code and leaves 199 residuals outside ±1.2 mV; nine land 94.7% and leave 14, still missed. Without noise 19 of 20 land within one step (20 of 20 with settled plates, earlier record).
   * - R7
     - Redundancy at work: no bench showed an MSB decision made before the DAC settled and absorbed by the correction.
     - medium
     - Decisions 1 to 4 taken with half of their settling time on the model.
     - make redundancy (model).
     - make redundancy (model, nominal set, noise off, 16384 samples): with settled plates from decision 5 on, 116 early decisions go wrong and every one is corrected, with the codes, DNL and INL unchanged; with 0.87 ns from clock to plate 1054 go wrong and 8 codes move by 1 LSB, through the decision-5 settling error, not through the redundancy.
   * - R8
     - The routed logic switches the DAC controls up to 1.79 ns after the CLK pin's falling edge at the slow corner, where the frame gives about 0.72 ns from the edge to the start of a plate's settling.
     - high
     - Not fixed (signoff/pending, logic-frame). The bridges keep the flop's delay. Two routed trials took CLKC from the logic's clock tree with a decision gate per flop and a shorter delay cell; the sum of the path at the slow Liberty (2.69 ns against 2.403 ns from CLKC's rise to the controls) shows that the delayed step enable itself must go.
     - flow; model with control_delay_s; adc_timing with a longer bridge delay.
     - flow (routed, slow Liberty): 0.94 ns to 1.79 ns, setup slack -1.34 ns, missed; the trials -0.60 ns and -0.66 ns at slow, 0.00 ns and -0.01 ns at fast (doc/failures.md). Model (nominal set): 0.1 LSB of plate error at decision 5 at 0.72 ns, 38 dB of SNDR at 1.7 ns. adc_timing at ss_cold with 1.14 ns of bridge delay (schematic, a scratch change): 0.96 LSB of plate error from decision 5 on, against 0.0036 LSB with 0.45 ns.

# agasar datasheet

agasar is a 10-bit, 16 MS/s differential successive-approximation ADC hard macro for IHP SG13G2. It runs from one 1.2 V supply on sg13_lv devices and converts a ±1.0 V differential input around a 0.6 V common mode against a 1.0 V reference, so one LSB is 1.953 mV. Its capacitor DAC is an integer-split nonbinary array: the 256-unit MSB of a binary array is cut into 192 + 64 units, and three of the pieces join the next steps, so eleven decisions carry ±128, ±64, ±32 and ±16 LSB of redundancy in the first four steps. The code is the plain sum of the weights of the decisions that found VINP above VINN, so the correction needs additions only. A six-bit capacitive bank trims the comparator offset once at production test.

```
             VREF (1.0 V)                  CLK (256 MHz)
                 |                              |
              vref_decap                   clock buffer ----------------------+
                 |                              |                             |
VINP --+-- bootswitch --+-- TOP_P --+       CLKC gate (CONV)                  |
       |                |   cdac P  |           |                             |
       |        cdac_driver P       +--> comparator (StrongARM, trim_bank,    |
       |                |           |      sr_latch) --> COMP_P, COMP_N --> sar_logic
VINN --+-- bootswitch --+-- TOP_N --+                                         |   DOUT[9:0], VALID
                  cdac N, cdac_driver N  <---------- DAC controls ------------+
                                      trim_bank  <--- 64 trim lines --- sar_logic <--- TRIM[5:0] static pins
```

## Operating conditions

| Condition | Value |
|---|---|
| Supply, VDDA and VDDD | 1.08 V to 1.32 V, 1.2 V typical |
| Temperature | -40 C to 105 C |
| Reference | 1.0 V at VREF, through a source of up to 50 ohm |
| Clock | 256 MHz at CLK, 16 cycles a conversion, 16 MS/s |
| Input | ±1.0 V differential full scale around 0.6 V, from a 100 ohm differential source |

The sign-off corners are tt (1.2 V, 27 C), ss_cold (slow MOS, 1.08 V, -40 C, MIM and resistors at their worst case) and ff_hot (fast MOS, 1.32 V, 105 C, MIM and resistors at their best case).

## Ports

| Pin | Direction | Description |
|---|---|---|
| VINP, VINN | input | differential input, ±1.0 V full scale around 0.6 V |
| VREF | input | 1.0 V reference, decoupled on the macro by at least 400 pF |
| VDDA | supply | comparator and sampling switches |
| VDDD | supply | logic, clock buffer and control inverters |
| VSS | ground | |
| CLK | input | 256 MHz clock, 16 cycles a conversion |
| RST_N | input | reset, active low, asserted at once and released through a two-flop synchronizer on CLK |
| TRIM5 to TRIM0 | input | static comparator trim code, set at production test |
| DOUT9 to DOUT0 | output | corrected code, updated with VALID |
| VALID | output | high for one cycle when DOUT holds a new code |

The comparator sees the top plates, which sit a few millivolts to about 25 mV below the input common mode during a conversion (adc_timing, schematic): at lowest 0.580 V at ss_cold, 0.575 V at tt and 0.570 V at ff_hot. On the schematic it resolves 1 mV from its own trip point within the 1.5 ns budget for top-plate common modes from 0.55 V (1.38 ns at ss_cold) to at least 0.65 V (0.84 ns), and 0.1 mV within 1.5 ns from about 0.57 V up (comp_delay's procedure at ss_cold and ff_hot, with the first bank's wiring estimate). Below 0.55 V at ss_cold it slows quickly (1.93 ns for 1 mV at 0.525 V). With the top plates up to 25 mV below the input, the comparator's budget therefore holds for input common modes from about 0.595 V to at least 0.665 V.

## Conversion cycle

| Cycle | Event |
|---|---|
| 0, rising edge | DOUT and VALID update, SAMPLE rises and the switches track |
| 4, rising edge | SAMPLE falls, the sampling instant |
| 4, falling edge | TRACK falls, the step-6 drivers take their halves to the tracking state, CONV rises |
| 5 to 15, rising edge | CLKC rises and the comparator makes decisions 1 to 11 |
| 5 to 14, falling edge | the logic captures the decision and switches the next step |
| 15, falling edge | decision 11 is captured, the code is summed and the DAC returns to its tracking state |

The DAC returns to its tracking state half a cycle before SAMPLE rises, and the top plates float during that half cycle. After RST_N rises, SAMPLE stays low until the third rising edge of CLK, which starts cycle 0 of the first conversion. Hold RST_N low after power-up until VREF has settled on its decoupling (eight time constants of the source resistance and 415 pF, 160 ns with 50 ohm), because the first conversion counts.

The converter's sign-off benches run the logic through d_cosim with the clock-to-output delay of the kit's flop (0.45 ns at 1.08 V, 0.30 ns at 1.2 V, 0.21 ns at 1.32 V). The routed logic is slower than that (section Logic), which is an open item.

## Offset trim

The comparator offset is trimmed once on the production tester, at 1.2 V and 27 C. Hold both inputs at the 0.6 V common mode and set the trim code one bit at a time from TRIM5 down, with nine conversions a step: keep a bit when most of the nine codes read 512 or more, that is when the converter still finds VINP above VINN with the bit set. The code found is the highest one whose trip point lies below zero. Hold it on the TRIM pins, so at 1.2 V and 27 C the residual offset lies within one local step, the step from the code found to the next. The offset moves with supply and temperature after trim. python/agasar/trim.py holds the procedure (search, majority, PRODUCTION_VOTES).

The bank moves unit MOS capacitors (0.15 um by 0.17 um) from one integration node of the StrongARM to the other, one unit for each code, so the shift is monotonic in the code. The SAR logic decodes the pins into 32 lines a side: line 0 carries TRIM0 and one unit, and line s carries two units and moves to INTP while TRIM5 to TRIM1 read s or more, so a carry switches at most three units.

With the comparator's noise (0.5 mV rms, about 0.75 of a step), one conversion a step lands within one step of the best code in 78.9% of searches and leaves 10% of the residuals outside ±1.2 mV; nine conversions a step land 94.7% within one step and leave 0.7% outside (make trim-noise, model on its nominal set, doc/corners.md). The rest comes from the converter's own offset while the plates still settle late in the cycle (section Logic), which the votes do not remove. The transistor-level trim rows below are noiseless.

## Performance

The tables below are spec/table.md of `signoff run signoff/agasar.toml` and `signoff run signoff/comparator.toml` in the CI run named under the tables, pasted by scripts/datasheet_tables.py. In the agasar table the converter simulates the comparator's schematic. With the drawn comparator the converter fails dc_levels and sine_codes (section Comparator layout). In that table the rows marked "transistors" are transistor figures of schematic netlists with estimated wire loads, and the rows marked "model" are figures of the real-number model whose block parameters come from schematic runs at the same corner, although the status column says "on the schematic" for both. The comparator table is judged on the netlist extracted from the drawn layout.

<!-- rows of agasar, written by scripts/datasheet_tables.py -->
| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Comparator resolves 1 mV differential, from its clock edge, transistors (extracted once drawn) | at most 1.7 | 1.1482 | ns | ss_cold | 0.26998 | 1.1482 | met on the schematic |
| Comparator input-referred noise, estimated from .noise | at most 0.6 | 0.24849 | mV rms | ff_hot | 0.12461 | 0.24849 | met on the schematic (stretch) |
| Trim bank, most negative offset shift from the bank centre, transistors | at most -20 | -20.433 | mV | tt | -20.433 | -20.433 | met on the schematic |
| Trim bank, most positive offset shift from the bank centre, transistors | at least 20 | 20.433 | mV | tt | 20.433 | 20.433 | met on the schematic |
| Trim bank, largest offset step between adjacent codes, transistors | at most 0.7 | 0.65703 | mV | tt | 0.65703 | 0.65703 | met on the schematic |
| Comparator offset after the trim search, slow-ramp residual, 20 mismatch seeds, transistors | at least -1.2, at most 1.2 | -0.66797 | mV | tt sample 13 | -0.66797 | -0.011719 | met on the schematic |
| Trim search result against the best code, 20 mismatch seeds, transistors | at most 1 | 1 | codes | tt sample 2 | 0 | 1 | met on the schematic |
| Comparator offset before trim, sigma over 20 mismatch seeds, transistors | no limit | 3.5149 | mV | tt, sigma of 20 samples | 3.5149 | 3.5149 | measured on the schematic (stretch) |
| 16 conversions of a sine near 1 MHz, corrected code against ideal, transistors | at most 2 | 1 | LSB | tt | 1 | 1 | met on the schematic |
| 12 DC levels across full scale, corrected code against ideal, nominal devices, transistors | at most 3 | 2 | LSB | ff_hot | 1 | 2 | met on the schematic |
| Analog supply current at 16 MS/s over 16 conversions, logic and reference excluded, transistors | at most 0.3 | 0.042391 | mA | tt | 0.042391 | 0.042391 | met on the schematic |
| SNDR, input near 7.8 MHz, 4096 coherent samples, model with this corner's block parameters | at least 55 | 60.389 | dB | ff_hot | 60.389 | 60.746 | met on the schematic |
| SNDR goal, input near 7.8 MHz, 4096 coherent samples, model | at least 58 | 60.389 | dB | ff_hot | 60.389 | 60.746 | met on the schematic (stretch) |
| Model against transistors, corrected codes of the same 12 DC conversions, model noise off | at most 1 | 1 | LSB | tt | 0 | 1 | met on the schematic |
| Code-density DNL after correction, 20 sets of mismatch weights, model | at most 0.6 | 0.5803 | LSB | ss_cold sample 7 | 0.3711 | 0.5803 | met on the schematic |
| Code-density INL after correction, 20 sets of mismatch weights, model | at most 1 | 0.6443 | LSB | ss_cold sample 10 | 0.3693 | 0.6443 | met on the schematic |
| Self-checking bench of the SAR logic around the model, mismatched codes | at most 0 | 0 |  | tt | 0 | 0 | met |
| Self-checking bench of the SAR logic around the model, conversions compared | at least 1000 | 1124 |  | tt | 1124 | 1124 | met |
| Reset test in Icarus, outputs unknown after reset | at most 0 | 0 |  | tt | 0 | 0 | met |
| SAR logic after the stock OpenROAD flow, setup slack, slow corner, 5% derate | at least 0 | -1.3375 | ns | tt | -1.3375 | -1.3375 | missed |
| SAR logic after the stock OpenROAD flow, hold slack, slow corner, 5% derate | at least 0 | 0.2906 | ns | tt | 0.2906 | 0.2906 | met |
| SAR logic after the stock OpenROAD flow, setup slack, fast corner, 5% derate | at least 0 | -0.3076 | ns | tt | -0.3076 | -0.3076 | missed |
| SAR logic after the stock OpenROAD flow, hold slack, fast corner, 5% derate | at least 0 | 0.1229 | ns | tt | 0.1229 | 0.1229 | met |
| SAR logic after the stock OpenROAD flow, detailed-routing violations | at most 0 | 0 |  | tt | 0 | 0 | met |
| Comparator resolves 0.1 mV referred to its own trip point, at the lowest top-plate common mode, CLKC edge to the buffered output, transistors | at most 1.5 | 1.4463 | ns | ss_cold | 0.30127 | 1.4463 | met on the schematic |
| Trim bank, step from each seed's landing code to the next, 20 mismatch seeds, transistors | at most 0.7 | 0.71094 | mV | tt sample 3 | 0.58594 | 0.71094 | missed on the schematic (stretch) |
| Reference decoupling capacitance at 1 MHz, transistors | at least 400 | 432.8 | pF | ss_cold | 432.8 | 445.96 | met on the schematic |
| Reference decoupling capacitance at 1 MHz, slow MOS at 105 C (corner crossing), transistors | at least 400 | 420.96 | pF | ss_cold temp=105 | 420.96 | 420.96 | met on the schematic |
| Flip-flop D pins that COMP_P reaches in the routed logic, one per decision | at least 11, at most 11 | 11 |  | tt | 11 | 11 | met |
| Flip-flop D pins that COMP_N reaches in the routed logic, one per decision | at least 11, at most 11 | 11 |  | tt | 11 | 11 | met |
| Earliest step-enable edge after the latest edge of its decision at the DAC control ports, routed logic, slow corner, 5% derate on data | at least 0 | 0.0362 | ns | tt | 0.0362 | 0.0362 | met |
| Earliest step-enable edge after the latest edge of its decision at the DAC control ports, routed logic, fast corner, 5% derate on data | at least 0 | 0.0231 | ns | tt | 0.0231 | 0.0231 | met |
<!-- end of rows -->

<!-- rows of comparator, written by scripts/datasheet_tables.py -->
| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Comparator resolves 1 mV differential, from its clock edge, extracted layout | at most 1.7 | 1.2734 | ns | ss_cold | 0.32991 | 1.2734 | met |
| Comparator trip point at trim code 32, nominal devices, 0.6 V common mode, extracted layout | no limit | 0.39551 | mV | tt | 0.39551 | 0.39551 | measured (stretch) |
<!-- end of rows -->

The tables come from .ci/run on a clean clone of revision 8013fe6 (8 cores), and the plots from the records of the same run. Rows flow_setup_slow and flow_setup_fast are open in signoff/pending, because the routed logic switches the DAC controls later than the cycle frame allows (section Logic). model_agreement reads 1 LSB at tt and ff_hot, one conversion one code apart, and 0 LSB at ss_cold (doc/corners.md, Model against transistors), and DNL reads 0.5803 LSB at ss_cold against 0.6 LSB, with the drivers' own loads on VREF in the model (signoff/pending, reference-hold).

## Power, current and area

| Figure | Value | Run and source |
|---|---|---|
| VDDA current at 16 MS/s, logic and reference excluded | 0.0424 mA at tt | adc_sine, row supply_current, schematic |
| Average reference current at 16 MS/s | 35.9 uA at tt, 37.9 uA at ss_cold, 37.0 uA at ff_hot | model bench, block parameters from schematic runs |
| Logic power | 893 uW at the typical Liberty corner (1.2 V, 25 C) | flow, routed sar_logic, OpenSTA's default switching activity on the inputs |
| Comparator area | 2102 um2 (45.5 um by 46.2 um) | drawn layout, signoff/comparator.toml |
| Capacitor arrays | 2 x 1318 um2 of MIM (515 units of 1.6 um by 1.6 um a side) | device area of the schematic (scripts/device_area.py), not placed |
| Sampling switches | 2 x (800 um2 of MIM and 9.4 um2 of gate) | device area of the schematic, not placed |
| DAC drivers | 2 x 12.9 um2 of gate | device area of the schematic, not placed |
| Reference decoupling | 36,000 um2 of PMOS gate | device area of the schematic, not placed |
| SAR logic | 6779 um2 of standard cells in a 12,470 um2 core (22,249 um2 die) | flow, as placed and routed |

The figures come from the same CI run as the tables above, except the device areas, which `python3 scripts/device_area.py build/netlist/*.spice` reads from the netlists that `make all` writes. The reference current is a model figure, on the sine of the model bench: no CI bench measures it on transistors. On the inputs of adc_dc the model draws 35.0 uA at tt, 36.9 uA at ss_cold and 36.2 uA at ff_hot, where the mean VREF drop of the same transistor runs across the 50 ohm source gives 33.8 uA, 35.7 uA and 35.3 uA (runs outside CI, doc/corners.md). The logic power is an estimate, because no switching activity from a simulation was annotated. The macro has not been assembled, so the sum of these areas is a lower bound of its area.

## Plots

`make plots RUN=FOLDER` draws these from the records of a sign-off run of signoff/agasar.toml, and `make layout-png` draws the layout from the GDS.

![SNDR spectrum at the worst corner](spectrum.png)

![DNL and INL of the worst mismatch sample](linearity.png)

![Trim transfer](trim_transfer.png)

![Comparator layout](comparator_layout.png)

## Logic

rtl/sar_logic.sv captures each decision in exactly one flop. The flop is clocked by the inverted CLK through its own latch-based clock gate, which opens only in that decision's cycle, so the comparator output reaches it through one gate and the flop's setup, with no hold multiplexer. The step's enable is set on the same gated clock and reaches the step's four DAC controls through a kit delay cell, so it rises after the decision has settled and each control changes once. The code is summed from the same flops, so the DAC and the code always read a late decision the same way.

`make flow` runs the kit's stock OpenROAD flow on sar_logic (flow/config.mk, flow/sar_logic.sdc) and times the routed block at the slow and fast Liberty corners with a 5% derate. The SDC gives COMP_P and COMP_N 1.5 ns after the CLK pin rises and holds the DAC controls, TRACK, CONV and SAMPLE to the 0.45 ns from the CLK pin that the converter's benches assume. The routed controls leave later than that (rows flow_setup_slow and flow_setup_fast), which the cycle frame does not absorb: the model loses 0.1 LSB of settling at decision 5 once a plate starts more than about 0.72 ns after the clock edge (doc/corners.md, Model records). The flow also counts the D pins that COMP_P and COMP_N reach, one a decision, and the margin by which each step enable follows its decision at the control ports.

`make reset-test` runs the reset test in Icarus (benches/reset_test.sv): reset at power-up and in the middle of conversions, released from 300 ps before to 300 ps after each clock edge, with every output bit checked for X and Z over three conversions. `make logic-bench` checks the logic around the model on 1124 levels against the ideal code of each input.

## Comparator layout

The comparator (StrongARM, trim bank and SR latch) is drawn by layout/comparator.tcl with the kit's devices, and `make layout` writes build/layout/comparator.gds. The input pair is split into two-finger units of 2.5 um fingers that share their drain, in two rows, ABBA over BAAB with a dummy at each end, so both inputs share one centroid. The latch and reset pairs are mirrored about the cell's axis. The trim units stand in one column a side above the StrongARM, stacked so that their gates join into the two poly lines that carry the integration nodes, with a substrate tie column between the INTP and INTN columns. The cell measures 45.5 um by 46.2 um (2102 um2), and Magic finds 9.8 fF of wiring on each integration node, where the schematic estimates 6.5 fF.

The drawn comparator passes the kit's DRC deck and LVS, and its extracted netlist meets comp_resolve at every corner, but it misses two rows that the converter holds: 0.1 mV takes 1.63 ns at ss_cold against the 1.5 ns of comp_small_residue, and the bank spans ±16.48 mV in steps of 0.52 mV to 0.53 mV at tt against ±20 mV (make extracted-trim). It also adds 2.45 units of top-plate capacitance, which raises the converter's gain by about 0.5% until the termination loses two units (make extracted-converter). With it the converter fails dc_levels and sine_codes. The converter's sign-off therefore still simulates the comparator's schematic.

## Model

model/agasar_model.sv is a real-number model of the converter around the same rtl/sar_logic.sv, for Icarus. `make all` also compiles it with Verilator, which converts the linearity bench's 32768-sample record to the same codes in about 1 CPU-s against 70 CPU-s to 90 CPU-s in Icarus. It holds the sampler (tracking lag, gain and offset, kT/C noise), the array (each half-group's capacitance on both sides with C_p and the termination, so a mismatch draw moves the weights), the drivers (exponential settling that starts a clock-to-plate delay after the edge), the comparator (offset, a trip point that moves with the difference between the two arrays' capacitance at VREF, as the comparator's kick on the floating top plates moves it, noise as the .noise run estimates it, one Gaussian draw a decision, and a regeneration delay t(v) = t_1mV + tau ln(1 mV / |v|), with the SR latch holding its previous decision when the regeneration has not finished at the capture edge) and the reference network (an ideal source behind its resistance into the decoupling, from which every switching event draws its charge, carried from one conversion to the next).

python/agasar/characterise.py writes the model's parameter file from block runs at the corner: the arrays in hold (group capacitances, termination, C_p), bootswitch_gain and bootswitch_ron (sampled gain and offset, tracking time constant), cdac_settle (driver time constant and delay, with the bridges' logic delay), the comparator's trip point and delays at the lowest top-plate common mode, the shift of its trip point on floating top plates with the arrays' bottom plates all at one rail or the other (comp_skew_v), comp_noise, and vref_decap with the decoupling's leakage and the charge that each step's driver draws from VREF beyond its array coupling. The array run also gives the capacitance between the two top plates, which the model counts twice, because the plates move apart. The model bench characterises every block and converts 4096 samples near 7.8 MHz. The linearity bench characterises the arrays, drivers and reference of each mismatch sample and takes the code density of 32768 samples with noise off, leaving the comparator ideal, because its delay run costs about five times the arrays' while its offset acts as an input offset.

## Open items

signoff/pending lists every row that is not met and every part not built, with its best figure. The main ones: the routed logic's DAC controls are too slow for the cycle frame (logic-frame), the drawn comparator is not yet in the converter (comparator-in-converter), and holding the decoupling off VREF during the late decisions, which the model favours over a larger capacitor, is not designed (reference-hold).

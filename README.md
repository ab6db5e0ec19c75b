# agasar

agasar is a 10-bit, 16 MS/s differential successive-approximation ADC hard macro for IHP SG13G2. It runs from one 1.2 V supply (1.08 V to 1.32 V, -40 C to 105 C) on sg13_lv devices, converts a ±1.0 V differential input around a 0.6 V common mode against a 1.0 V reference, and serves the analog front end of a motor-control microcontroller. One LSB is 1.953 mV.

Its capacitor DAC is an integer-split nonbinary array. The 256-unit MSB of a binary array is cut into 192 + 64 units, and three of the pieces join the next steps, so eleven decisions carry ±128, ±64, ±32 and ±16 LSB of redundancy in the first four steps. The code is the plain sum of the weights of the decisions that found VINP above VINN, so correction needs additions only. A six-bit capacitive bank trims the comparator offset once at production test.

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

## Results

The table is spec/table.md of `signoff run signoff/agasar.toml` in the CI run of this revision, on schematic netlists with nominal devices except the 20 mismatch seeds of the trim rows. The converter still simulates the comparator's schematic, because the drawn comparator misses comp_small_residue and the trim span on its extracted netlist (see Comparator layout), so every figure here is a schematic figure. The model that carries the SNDR, linearity and agreement rows is not built yet, so those rows are not measured and stand in signoff/pending with the logic rows.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Comparator resolves 1 mV differential, from its clock edge, transistors (extracted once drawn) | at most 1.7 | 1.1482 | ns | ss_cold | 0.26998 | 1.1482 | met on the schematic |
| Comparator input-referred noise, estimated from .noise | at most 0.6 | 0.24849 | mV rms | ff_hot | 0.12461 | 0.24849 | met on the schematic (stretch) |
| Trim bank, most negative offset shift from the bank centre, transistors | at most -20 | -20.432 | mV | tt | -20.432 | -20.432 | met on the schematic |
| Trim bank, most positive offset shift from the bank centre, transistors | at least 20 | 20.432 | mV | tt | 20.432 | 20.432 | met on the schematic |
| Trim bank, largest offset step between adjacent codes, transistors | at most 0.7 | 0.67346 | mV | tt | 0.67346 | 0.67346 | met on the schematic |
| Comparator offset after the trim search, slow-ramp residual, 20 mismatch seeds, transistors | at least -1.2, at most 1.2 | -0.66797 | mV | tt sample 13 | -0.66797 | -0.011719 | met on the schematic |
| Trim search result against the best code, 20 mismatch seeds, transistors | at most 1 | 1 | codes | tt sample 2 | 0 | 1 | met on the schematic |
| Comparator offset before trim, sigma over 20 mismatch seeds, transistors | no limit | 3.5146 | mV | tt, sigma of 20 samples | 3.5146 | 3.5146 | measured on the schematic (stretch) |
| 16 conversions of a sine near 1 MHz, corrected code against ideal, transistors | at most 2 | 1 | LSB | tt | 1 | 1 | met on the schematic |
| 12 DC levels across full scale, corrected code against ideal, nominal devices, transistors | at most 3 | 2 | LSB | ff_hot | 1 | 2 | met on the schematic |
| Analog supply current at 16 MS/s over 16 conversions, logic and reference excluded, transistors | at most 0.3 | 0.042529 | mA | tt | 0.042529 | 0.042529 | met on the schematic |
| SNDR, input near 7.8 MHz, 4096 coherent samples, model with this corner's block parameters | at least 55 |  | dB |  |  |  | not measured |
| SNDR goal, input near 7.8 MHz, 4096 coherent samples, model | at least 58 |  | dB |  |  |  | not measured (stretch) |
| Model against transistors, corrected codes of the same 12 DC conversions, model noise off | at most 1 |  | LSB |  |  |  | not measured |
| Code-density DNL after correction, 20 sets of mismatch weights, model | at most 0.6 |  | LSB |  |  |  | not measured |
| Code-density INL after correction, 20 sets of mismatch weights, model | at most 1 |  | LSB |  |  |  | not measured |
| Self-checking bench of the SAR logic around the model, mismatched codes | at most 0 |  |  |  |  |  | not measured |
| Self-checking bench of the SAR logic around the model, conversions compared | at least 1000 |  |  |  |  |  | not measured |
| Reset test in Icarus, outputs unknown after reset | at most 0 |  |  |  |  |  | not measured |
| SAR logic after the stock OpenROAD flow, setup slack, slow corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| SAR logic after the stock OpenROAD flow, hold slack, slow corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| SAR logic after the stock OpenROAD flow, setup slack, fast corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| SAR logic after the stock OpenROAD flow, hold slack, fast corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| SAR logic after the stock OpenROAD flow, detailed-routing violations | at most 0 |  |  |  |  |  | not measured |
| Comparator resolves 0.1 mV referred to its own trip point, at the lowest top-plate common mode, CLKC edge to the buffered output, transistors | at most 1.5 | 1.4463 | ns | ss_cold | 0.30127 | 1.4463 | met on the schematic |
| Trim bank, step from each seed's landing code to the next, 20 mismatch seeds, transistors | at most 0.7 | 0.70312 | mV | tt sample 3 | 0.58594 | 0.70312 | missed on the schematic (stretch) |
| Reference decoupling capacitance at 1 MHz, transistors | at least 400 | 432.8 | pF | ss_cold | 432.8 | 445.96 | met on the schematic |
| Reference decoupling capacitance at 1 MHz, slow MOS at 105 C (corner crossing), transistors | at least 400 | 420.96 | pF | ss_cold temp=105 | 420.96 | 420.96 | met on the schematic |

## Ports

| Pin | Direction | Description |
|---|---|---|
| VINP, VINN | input | differential input, ±1.0 V full scale around 0.6 V; the comparator's own input range is given below |
| VREF | input | 1.0 V reference, decoupled on the macro by at least 400 pF |
| VDDA | supply | comparator and sampling switches |
| VDDD | supply | logic, clock buffer and control inverters |
| VSS | ground | |
| CLK | input | 256 MHz clock, 16 cycles a conversion |
| RST_N | input | reset, active low, asserted at once and released through a two-flop synchronizer on CLK |
| TRIM5 to TRIM0 | input | static comparator trim code, set at production test, decoded by the SAR logic |
| DOUT9 to DOUT0 | output | corrected code, updated with VALID |
| VALID | output | high for one cycle when DOUT holds a new code |

## Conversion cycle

| Cycle | Event |
|---|---|
| 0, rising edge | DOUT and VALID update, SAMPLE rises and the switches track |
| 4, rising edge | SAMPLE falls, the sampling instant |
| 4, falling edge | TRACK falls, the step-6 drivers take their halves to the tracking state, CONV rises |
| 5 to 15, rising edge | CLKC rises and the comparator makes decisions 1 to 11 |
| 5 to 14, falling edge | the logic registers the decision and switches the next step |
| 15, falling edge | decision 11 is registered, the code is summed and the DAC returns to its tracking state |

Note that the DAC returns to its tracking state half a cycle before SAMPLE rises. The top plates float during that half cycle and return to the sampled input level.

## SAR logic

rtl/sar_logic.sv captures each decision in exactly one flop. The flop is clocked by the inverted CLK through its own latch-based clock gate, which opens only in that decision's cycle, so the comparator output reaches it through one gate and the flop's setup, with no hold multiplexer. A step enable, registered on the same edge, switches the step's four DAC controls from their tracking state to the flop's output and its inverse. In the netlist a delay cell follows the enable, so it arrives after the decision and each control changes once, with no glitch. The code is summed from the same flops, so the DAC and the code always read a late decision the same way.

RST_N clears the logic at once, and its release passes through two flops on CLK. SAMPLE therefore stays low until the third rising edge of CLK after RST_N rises, which starts cycle 0 of the first conversion, and the converter benches release RST_N two cycles ahead of their first frame.

`make reset-test` runs the reset test in Icarus (benches/reset_test.sv). It asserts reset at power-up and again in the middle of conversions, releases it from 300 ps before to 300 ps after each rising and each falling clock edge, and checks every output bit shortly after and shortly before each clock edge over three conversions. It prints unknown_outputs, the number of output bits that were ever X or Z, and signoff/benches/logic.toml holds it as a command bench.

## Offset trim

The comparator offset is trimmed once on the production tester, at 1.2 V and 27 C. Hold both inputs at the 0.6 V common mode and set the trim code one bit at a time from TRIM5 down, with one conversion a step: keep a bit when the comparator still finds VINP above VINN with it set. The code found is the highest one whose trip point lies below zero, and it is then held on the TRIM pins, so the residual offset lies within one local step, the step from the code found to the next. `python/agasar/trim.py` holds the procedure, and the trim_search bench runs it on 20 mismatch seeds and prints that step for each.

The bank moves unit MOS capacitors (0.15 um by 0.17 um) from one integration node of the StrongARM to the other, one unit for each code. Every unit is its own instance, and a low line puts its units in inversion. The SAR logic decodes the pins into 32 lines a side: line 0 carries TRIM0 and one unit, and line s carries two units and moves to INTP while TRIM5 to TRIM1 read s or more, so that a carry switches at most three units. The decoder sits in the logic because the lines are static, and 450 transistors of decoder in the comparator made each of its simulations eight times slower. Each code moves the offset by about 0.65 mV over ±20.4 mV about the bank centre (codes 0 and 63 bisected with the trim benches' procedure at tt, schematic, with an estimated 6 fF of INT wiring on each node). `scripts/gen_trim_bank.py` writes the bank's schematic, and `scripts/gen_comparator.py` the comparator's schematic and the symbols that carry the lines.

The comparator's inputs are the top plates, which sit a few millivolts to about 25 mV below the 0.6 V input common mode during a conversion (adc_timing, schematic). Its benches run at the lowest top-plate common mode of each corner: 0.580 V at ss_cold, 0.575 V at tt and 0.570 V at ff_hot. It resolves 1 mV from its own trip point within the 1.5 ns budget for top-plate common modes from 0.55 V (1.38 ns at ss_cold) to at least 0.65 V (0.84 ns at ss_cold), and 0.1 mV within 1.5 ns from about 0.57 V up (comp_delay's procedure at ss_cold and ff_hot, schematic with the first bank wiring estimate). Below 0.55 V at ss_cold it slows quickly (1.93 ns for 1 mV at 0.525 V).

## Comparator layout

The comparator (StrongARM, trim bank and SR latch) is drawn by layout/comparator.tcl with the kit's devices, and `make layout` writes build/layout/comparator.gds. The input pair is split into two-finger units of 2.5 um fingers that share their drain, in two rows, ABBA over BAAB with a dummy at each end, so both inputs share one centroid. The sources reach into the gap between the rows, where one Metal1 bar takes them to TAIL, and only the middle half of each strip is contacted, so little metal of TAIL runs beside the integration nodes. The latch and reset pairs are mirrored about the cell's axis, and INTP and INTN run as mirror images with the same neighbours. The trim units stand in one column a side above the StrongARM, stacked at the height of their own poly so that their gates join into two poly lines that carry the integration node, with a substrate tie column on the axis between the INTP and INTN columns. The 64 trim lines leave on Metal3 tracks down both sides to pins at the bottom edge. `make layout-png` draws doc/comparator_layout.png from the GDS.

![Comparator layout](doc/comparator_layout.png)

`signoff run signoff/comparator.toml` checks the drawn cell: the kit's DRC deck, LVS against the schematic, extraction (capacitance), comp_delay on the extracted netlist at every corner, the nominal offset, and a planted layout fault (a missing via between the INTN riser and its bank column) that LVS must catch. The figures below come from that run on the extracted layout.

| Figure, extracted layout | tt | ss_cold | ff_hot |
|---|---|---|---|
| 1 mV from the trip point, CLKC edge to the buffered output | 0.576 ns | 1.273 ns | 0.337 ns |
| 0.1 mV from the trip point | 0.655 ns | 1.631 ns | 0.375 ns |
| trip point at trim code 32, lowest top-plate common mode | +0.393 mV | +0.237 mV | +0.552 mV |
| time both buffered outputs stand above VDD/2 | 0 ns | 0.22 ns | 0 ns |

The cell measures 45.5 um by 46.2 um (2102 um2). Magic finds 9.8 fF of wiring on each integration node, where the schematic estimates 6.5 fF: 3.2 fF to VSS, 2.4 fF to TAIL, 1.2 fF to the node's own input and 0.8 fF to the trim lines. The nominal offset at trim code 32 is +0.40 mV at tt and 0.6 V common mode (comp_offset). Each poly line of the bank is about 0.7 kOhm, and an extraction with resistance as well took the 0.1 mV decision at ss_cold 0.03 ns later on the previous input pair. The 0.1 mV decision still misses the 1.5 ns of comp_small_residue at ss_cold, and the bank's span on the extracted netlist is given by `make extracted-trim` (doc/corners.md). A residue on the trip point whose regeneration runs past CLKC's fall leaves both outputs high for 0.22 ns at ss_cold (signoff/pending, comparator-late-overlap). The converter's sign-off therefore still simulates the comparator's schematic (signoff/pending, comparator-in-converter).

## Setup and test

The project needs the EDA tools of this machine image on PATH: ngspice 45 with d_cosim, xschem, Verilator, Icarus Verilog 13 and the sign-off command `signoff`. `signoff` is the project's sign-off: its last line is the verdict, and only SIGNOFF PASS is signed off. The IHP SG13G2 PDK must be under `$PDK_ROOT`.

Set up a fresh machine and run the tests with:

```
python3 -m pip install numpy scipy pytest
bash .ci/run
```

`.ci/run` builds the netlists from the xschem schematics and the SAR logic for d_cosim, runs the unit tests (pytest), runs `signoff run` on every configuration in `signoff/`, and prints `signoff/pending`, the list of what is not met or not built yet.

While designing, run one bench at one corner:

```
make all
signoff sim signoff/agasar.toml adc_dc --corner ss_cold
```

`make review` runs the design-review benches at the corners that doc/design_review.rst names, one target for each (for example `make review-timing`). They are outside CI because the converter benches take several CPU-minutes each. The converter has no feedback amplifier and no self-biased block, so no stability or start-up row applies.

Records are kept outside CI as well, with their results in doc/corners.md. `make crossings` runs each block's shortest benches at the corner crossings of signoff/records/crossings.toml (slow and hot, fast at 1.08 V, fast and cold, and the MIM and resistor corners against the MOS ones), one target for each block (for example `make crossings-bootswitch`). `make mismatch` trims the whole converter on three mismatch seeds at tt by the production procedure and then converts the twelve DC levels (signoff/records/mismatch.toml, about 19 conversions a seed). `make extracted-trim` walks the trim codes on the extracted comparator (signoff/records/extracted_trim.toml), and `make trim-seeds` walks them on 20 mismatch seeds of the schematic (signoff/records/trim_seeds.toml).

## Real-number model

`model/agasar_model.sv` is a real-number model of the converter around the same `rtl/sar_logic.sv`, for Icarus (`iverilog -g2012`). It holds these blocks:

- the sampler, whose top plates follow their inputs with a first-order lag until SAMPLE falls, with a differential gain and offset and the kT/C noise of each top plate's tracking capacitance at the given temperature,
- the array, each half-group's capacitance on both sides with C_p and the termination, from which the top plates follow by charge conservation, with the step-6 pair shorted to the top plate while tracking and driven from the falling edge of TRACK,
- the drivers, whose bottom plates settle exponentially from each falling edge, so that a decision taken early sees the unsettled residue,
- the comparator, with its offset, its noise as the .noise run estimates it (one Gaussian draw a decision) and a regeneration delay t(v) = t_1mV + tau ln(1 mV / |v|); a decision that is not visible at the capture edge leaves the SR latch on the previous decision, as the latch holds it through reset,
- the reference network, an ideal VREF behind its source resistance into the decoupling, from which every switching event draws the charge that the array's capacitances take, including the return to tracking, carried from one conversion to the next.

The model reads its parameters from a file of `name = value` lines in SI units, with `#` comments. An unknown or missing name, a repeated name or a line of any other form stops the run. `tests/cases/model_params_nominal.txt` is a hand-typed nominal set for tests.

| Parameter | Meaning |
|---|---|
| cap_p_1a_f to cap_p_9b_f, cap_p_10_f | halves a and b of steps 1 to 9 and the step-10 unit, P side (cap_n_ for the N side) |
| cap_p_term_f, cap_n_term_f, cp_p_f, cp_n_f | termination and top-plate parasitic C_p |
| sampler_gain, sampler_offset_v, track_tau_s | sampled differential gain and offset, tracking time constant |
| driver_tau_s | bottom-plate settling time constant |
| comp_offset_v, comp_noise_v | comparator trip point and rms noise, referred to the top plates |
| comp_t1mv_s, comp_tau_s | regeneration delay at 1 mV and its time constant |
| capture_budget_s | SR latch, register setup and skew before the capture edge |
| vref_v, vref_source_ohm, vref_decap_f | reference source, its resistance and the decoupling (0 ohm gives an ideal reference) |
| clock_period_s, temp_c | clock period and temperature |

| Run argument | Meaning |
|---|---|
| +params=PATH, +out=PATH | parameter file and record |
| +input=sine +amplitude_v=A +frequency_hz=F +samples=N | differential sine of peak A around 0.6 V |
| +input=file +levels=PATH | one differential input voltage a line, one conversion each |
| +seed=NAME-NUMBER, +noise=0 or 1 | seed of the kT/C and comparator noise, noise off or on (on by default, and then a seed is required) |
| +settle_fraction=X | decisions 1 to 4 taken after only X of their settling time |

The record has one line a conversion: the code, the input at the sampling instant, the eleven decisions that the latch showed at the capture edges, the ideal code (the same sampled charge converted with settled plates, the ideal VREF and an ideal comparator), the number of decisions left open at their capture edge, and the number of decisions 1 to 4 that went against their settled residue.

`python3 -m agasar.model_run --params FILE --out FOLDER` builds the model into the run folder and prints `sndr_db` from 4096 coherent samples at -0.5 dBFS on the prime bin nearest 7.8 MHz, then `dnl_max_lsb` and `inl_max_lsb` from the code density of 32768 coherent samples of a sine 2% beyond full scale (`python/agasar/spectrum.py` and `python/agasar/linearity.py`). DNL leaves out the end codes, and INL is taken against the endpoint line. `make model-check` converts a short sine on the nominal set.

`make logic-bench` checks sar_logic around the model. It converts 1124 levels (spread over full scale, on and beside the transitions of the array that the parameters give, and beyond full scale) with noise off, no offsets and an ideal reference, and compares each code with the ideal code of its own sampled input. A conversion with a decision left open at its capture edge may be 1 LSB off, and every code must be the sum of the weights of the decisions that the latch showed. It prints `failures` and `conversions_checked`, and fails if no open decision moved a code.

Icarus 13 does not compile the weight table of `rtl/sar_logic.sv` in this revision (an unpacked array parameter), so both targets stop at the build until the table is written in a form that Icarus takes. The figures below were taken with the table written as a case statement and the logic otherwise unchanged, on the hand-typed nominal set.

| Figure, nominal set | Value |
|---|---|
| SNDR at -0.5 dBFS near 7.8 MHz, noise on (seed nominal-1) | 58.76 dB |
| SNDR, noise off | 61.25 dB |
| SNDR, noise off, ideal reference | 61.36 dB |
| DNL and INL, 32768 samples, noise on (seed nominal-1) | 0.43 LSB, 0.38 LSB |
| DNL and INL, 32768 samples, noise off | 0.33 LSB, 0.36 LSB |
| DNL and INL, 32768 samples, noise off, ideal reference | 0.12 LSB, 0.09 LSB |
| SNDR with decisions 1 to 4 after 0.3 and 0.1 of their settling time, noise off | 61.26 dB (236 decisions corrected), 40.08 dB |
| Logic bench | 0 failures in 1124 conversions, 358 with an open decision, 175 of them 1 LSB off |
| Average reference current | 27.8 uA |
| CPU time of 4096 samples | 8 s to 11 s |

With the 50 ohm source and 415 pF, the largest DNL with noise off falls on codes 800, 223, 960 and 63, which the reference's recovery during a conversion moves. With noise on, the code density of 32768 samples still carries a statistical spread (0.50 LSB DNL with seed nominal-2 against 0.43 LSB with nominal-1).

## Block parameters

`python/agasar/characterise.py` writes the model's parameter file from block runs at one corner. It runs inside a sign-off command bench, where it includes `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST` in its own decks, and it leaves every deck, its log and `block_parameters.txt` in the run folder. It exits non-zero when a simulation stops, prints an error or leaves a figure unparsed. In the file, each group of figures stands under a comment that names the deck that made it.

| Group | Deck | Method |
|---|---|---|
| array | array.sp | both arrays in hold, every bottom plate, termination and top plate on its own source; one AC run a side gives each half-group, the termination and C_p (the rest of the top plate's capacitance, including the array's own TOP wire estimate, as cp_units counts it) |
| sampler | bootswitch_gain.sp, bootswitch_ron.sp | held differential values after the step-6 takeover at ±0.95 V and 0 V, referred back through the gain of an ideal array with the measured capacitances; track_tau_s is (50 ohm + R_on at 0.6 V) times a side's total capacitance |
| driver | cdac_settle.sp | the largest bottom-plate settling time constant |
| comparator | comp_delay.sp, comp_noise.sp | trip point at trim code 32 at the corner's lowest top-plate common mode, bracketed by decisions from reset and bisected back to back after the opposite decision; delays at 1 mV and 0.1 mV of both signs, the worst taken, with tau = (t(0.1 mV) - t(1 mV)) / ln 10; noise from .noise |
| reference | vref_decap.sp | decoupling capacitance at 1 MHz |

The decks of bootswitch_gain, bootswitch_ron, cdac_settle, comp_noise and vref_decap are the benches' own, with sign-off's models and cells in place of the project's netlists and the corner's supply in place of their own. The comparator runs through `agasar.comparator_bench`. With `--array-only` only the arrays, drivers and reference are simulated, and the sampler and comparator are written as ideal with the reason in the file.

`signoff/benches/model.toml` holds two command benches. `model` characterises the corner and prints `sndr_db` from the model's 4096-sample sine. `linearity` runs once for each corner and mismatch sample, so the arrays carry the kit's capacitor mismatch of that sample, and prints `dnl_max_lsb` and `inl_max_lsb` from the model's code density with noise off. It leaves the comparator out, because its delay run costs about five times the array's, while its offset acts as an input offset and its noise is off in the record.

| Run (schematic, one run at a time) | tt | ss_cold | ff_hot |
|---|---|---|---|
| full characterisation, CPU | 182 s | 194 s | 180 s |
| of which the comparator | 105 s | 109 s | 100 s |
| array-only characterisation, CPU | 22 s |  |  |
| C_p a side | 50.1 fF | 51.9 fF | 46.5 fF |
| sampler_gain | 1.00052 | 1.00083 | 0.99988 |
| track_tau_s | 0.242 ns | 0.300 ns | 0.223 ns |
| driver_tau_s | 0.117 ns | 0.145 ns | 0.091 ns |
| comp_offset_v at trim code 32 | 0.305 mV | 0.152 mV | 0.484 mV |
| comp_t1mv_s, comp_tau_s | 0.479 ns, 28.7 ps | 1.149 ns, 131 ps | 0.270 ns, 14.0 ps |
| comp_noise_v | 0.172 mV | 0.125 mV | 0.248 mV |
| vref_decap_f | 439 pF | 433 pF | 446 pF |
| model sndr_db (seed sndr-1) | 60.74 dB | 61.00 dB | 60.50 dB |

The model figures were taken with the weight table of `rtl/sar_logic.sv` written as a case statement, as in the section above, because Icarus 13 does not compile the table of this revision. The linearity bench was run on mismatch samples 1 and 2 at each corner. Its array-only characterisation took 20 s to 32 s of CPU a run, the model's SNDR record 10 s to 14 s and the code-density record of 32768 samples 73 s to 104 s, so a run costs about 2 CPU-minutes, most of it in the model. CPU times grow by up to a quarter when other simulations share the machine.

| Linearity, samples 1 and 2 | tt | ss_cold | ff_hot |
|---|---|---|---|
| dnl_max_lsb | 0.378, 0.367 | 0.423, 0.398 | 0.356, 0.302 |
| inl_max_lsb | 0.440, 0.370 | 0.532, 0.410 | 0.444, 0.346 |

`python3 -m agasar.model_agreement adc_dc.txt`, run as a post step after `agasar.converter_bench` in the adc_dc folder, characterises the corner (about 3 CPU-minutes), converts the same inputs on the model with noise off and prints `model_diff_lsb`, the largest difference between model and transistor codes. A post step gets `$SIGNOFF_HEADER` named but not written, so it takes the header from the lines of sign-off's `run.sp` ahead of `.include cells.spice`. It is not yet in adc_dc's post, because the model does not build from this revision's `rtl/sar_logic.sv` and the failed post would take dc_levels down with it. A trial at tt with the case-statement table gave dc_levels 1 LSB, unchanged, and model_diff_lsb 1 LSB (codes 50, 306, 434, 640 and 973 one apart).

## Files

| Folder | Contents |
|---|---|
| xschem | leaf cells as xschem schematics (bootswitch, cdac, cdac_driver, strongarm, trim_bank, sr_latch, comparator, vref_decap) |
| spice | agasar.spice, the hand-written top level |
| layout | comparator.tcl, the Magic script that draws the comparator (`make layout` writes build/layout/comparator.gds) |
| rtl | sar_logic.sv and its d_cosim wrapper sar_cosim.sv |
| model | agasar_model.sv, the real-number model around sar_logic.sv |
| benches | ngspice testbenches, the logic's Icarus reset test, and logic_bench.sv around the model |
| python/agasar | measurements and the production trim procedure |
| scripts | generators of the capacitor array, its drivers, the trim bank and the comparator schematics (their schematics say so), the layout picture and the comparator's offset bench |
| signoff | sign-off configuration, the locked limits, the pending list, and in records/ the configurations of the records made outside CI |
| doc | design review table, design failures, the corner and mismatch records and the comparator's layout picture |

# agasar

agasar is a 10-bit, 16 MS/s differential successive-approximation ADC hard macro for IHP SG13G2, with an integer-split nonbinary capacitor DAC, addition-only correction and a six-bit comparator offset trim. It runs from one 1.2 V supply (1.08 V to 1.32 V, -40 C to 105 C) on sg13_lv devices and converts a ±1.0 V differential input around a 0.6 V common mode against a 1.0 V reference. doc/datasheet.md describes its ports, conversion cycle, trim procedure and every figure of its specification with the run that made it.

## Quick start

Set up a fresh machine and convert twelve DC levels across full scale on transistors at the typical corner, then the same inputs on the model with block parameters from this corner (about 10 CPU-minutes on one core, 395 s of it the converter and 186 s the block runs, in a run of `signoff sim` at tt; each code is printed against its ideal and the model's):

```
python3 -m pip install numpy scipy pytest matplotlib
make all && signoff sim signoff/agasar.toml adc_dc --corner tt
```

Run the tests and the sign-off of every configuration, as CI does:

```
bash .ci/run
```

## Tools and targets

The project needs the EDA tools of this machine image on PATH: ngspice 45 with d_cosim, xschem, Verilator, Icarus Verilog 13, Magic, Yosys, OpenROAD with the stock OpenROAD flow scripts in `$FLOW_HOME`, and the sign-off command `signoff`. `signoff` is the project's sign-off: its last line is the verdict, and only SIGNOFF PASS is signed off. The IHP SG13G2 PDK must be under `$PDK_ROOT`.

`.ci/run` builds the netlists from the xschem schematics, the SAR logic for d_cosim and the model for Verilator, runs the unit tests (pytest), runs `signoff run` on every configuration in `signoff/`, and prints `signoff/pending`, the list of what is not met or not built yet.

While designing, run one bench at one corner:

```
make all
signoff sim signoff/agasar.toml adc_dc --corner ss_cold
```

`make review` runs the design-review benches at the corners that doc/design_review.rst names, one target for each (for example `make review-timing`). They are outside CI because the converter benches take several CPU-minutes each. The converter has no feedback amplifier and no self-biased block, so no stability or start-up row applies.

Records are kept outside CI as well, with their results in doc/corners.md. `make crossings` runs each block's shortest benches at the corner crossings of signoff/records/crossings.toml (slow and hot, fast at 1.08 V, fast and cold, and the MIM and resistor corners against the MOS ones), one target for each block (for example `make crossings-bootswitch`). `make mismatch` trims the whole converter on three mismatch seeds at tt by the production procedure and then converts the twelve DC levels (signoff/records/mismatch.toml, about 19 conversions a seed). `make extracted-trim` walks the trim codes on the extracted comparator (signoff/records/extracted_trim.toml), `make extracted-converter` runs the converter with it (signoff/records/extracted_converter.toml), and `make trim-seeds` walks the codes on 20 mismatch seeds of the schematic (signoff/records/trim_seeds.toml). The model records `make redundancy`, `make trim-noise` and `make reference` run on the model's nominal set (doc/corners.md, Model records). `make flow` runs the stock OpenROAD flow on sar_logic, `make model-check`, `make logic-bench` and `make reset-test` run the model and the logic's benches, and `make plots RUN=FOLDER` draws the datasheet's plots from a sign-off run's records.

## Files

| Folder | Contents |
|---|---|
| xschem | leaf cells as xschem schematics (bootswitch, cdac, cdac_driver, strongarm, trim_bank, sr_latch, comparator, vref_decap) |
| spice | agasar.spice, the hand-written top level |
| layout | comparator.tcl, the Magic script that draws the comparator (`make layout` writes build/layout/comparator.gds) |
| rtl | sar_logic.sv and its d_cosim wrapper sar_cosim.sv |
| flow | the stock OpenROAD flow's configuration, SDC and timing scripts for sar_logic |
| model | agasar_model.sv, the real-number model around sar_logic.sv |
| benches | ngspice testbenches, the logic's Icarus reset test, and logic_bench.sv around the model |
| python/agasar | measurements, the production trim procedure, the model's runner and block characterisation, and the flow's runner |
| scripts | generators of the capacitor array, its drivers, the trim bank and the comparator schematics (their schematics say so), the layout picture, the datasheet's plots and tables, the blocks' device area and the comparator's offset bench |
| signoff | sign-off configuration, the locked limits, the pending list, and in records/ the configurations of the records made outside CI |
| doc | datasheet and its plots, design review table, design failures, and the corner, mismatch and model records |

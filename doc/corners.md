# Corners and mismatch

The sign-off corners pair slow MOS with a cold die and the low supply (ss_cold) and fast MOS with a hot die and the high supply (ff_hot), with the resistor and MIM corners following the MOS. The specification's ranges allow other combinations, and this record holds the runs made at them outside CI. Every figure below comes from the schematic netlists, except in the last section, which runs on the extracted comparator.

## Corner crossings

`make crossings` runs each block's shortest benches once at five crossings, one target a block (`make crossings-bootswitch`, `crossings-cdac`, `crossings-driver`, `crossings-decap` and `crossings-comparator`). `signoff sim --at` moves only the supply, the temperature and parameters, so the crossings are the corners of an own configuration, signoff/records/crossings.toml, which includes the bench files of the sign-off configuration and lies outside the folder that CI signs off.

| Crossing | MOS | Supply | Temperature | Resistors and MIM |
|---|---|---|---|---|
| ss_hot | ss | 1.08 V | 105 C | wcs |
| ff_low | ff | 1.08 V | 105 C | bcs |
| ff_cold | ff | 1.32 V | -40 C | bcs |
| ss_cold_passives_bcs | ss | 1.08 V | -40 C | bcs |
| ff_hot_passives_wcs | ff | 1.32 V | 105 C | wcs |

The runs below were made on the revision with the step-6 shorts in their own p-well and 6 termination units. The reference decoupling missed 400 pF at ss_hot with 34,000 um2 of PMOS and was mended to 36,000 um2 (doc/failures.md). Its rows and the own sign-off rows decap and decap_slow_hot come from the mended cell, and the other blocks' runs were made with the 34,000 um2 decoupling, which holds VREF steady in those benches either way. The comparator's rows were run later, on the revision with the rebuilt trim bank, the 20 um input pair and 4 termination units, on the comparator's schematic with its estimated wire loads. comp_delay runs at the lowest top-plate common mode that the converter shows at the sign-off corner of the same supply (0.580 V at 1.08 V, 0.570 V at 1.32 V), back to back after the opposite decision, and times both decisions to the buffered output.

| Block | Crossing | Figure | Aim | Result | Status | Command |
|---|---|---|---|---|---|---|
| bootswitch | ss_hot | largest R_on, 0.1 V to 1.1 V | at most 100 ohm | 94.9 ohm | met | `signoff sim signoff/records/crossings.toml bootswitch_ron --corner ss_hot` |
| bootswitch | ss_hot | held-value gain error at +-0.95 of full scale | within 0.1% | +0.074% | met | `signoff sim signoff/records/crossings.toml bootswitch_gain --corner ss_hot` |
| bootswitch | ss_hot | largest voltage across two terminals of any device of the switch and the step-6 shorts | at most 1.5 V | 1.178 V (M10) | met | `signoff sim signoff/records/crossings.toml bootswitch_stress --corner ss_hot` |
| bootswitch | ff_low | largest R_on, 0.1 V to 1.1 V | at most 100 ohm | 85.8 ohm | met | `signoff sim signoff/records/crossings.toml bootswitch_ron --corner ff_low` |
| bootswitch | ff_low | held-value gain error at +-0.95 of full scale | within 0.1% | +0.011% | met | `signoff sim signoff/records/crossings.toml bootswitch_gain --corner ff_low` |
| bootswitch | ff_low | largest voltage across two terminals of any device of the switch and the step-6 shorts | at most 1.5 V | 1.197 V (M10) | met | `signoff sim signoff/records/crossings.toml bootswitch_stress --corner ff_low` |
| bootswitch | ff_cold | largest R_on, 0.1 V to 1.1 V | at most 100 ohm | 49.3 ohm | met | `signoff sim signoff/records/crossings.toml bootswitch_ron --corner ff_cold` |
| bootswitch | ff_cold | held-value gain error at +-0.95 of full scale | within 0.1% | +0.063% | met | `signoff sim signoff/records/crossings.toml bootswitch_gain --corner ff_cold` |
| bootswitch | ff_cold | largest voltage across two terminals of any device of the switch and the step-6 shorts | at most 1.5 V | 1.413 V (M4) | met | `signoff sim signoff/records/crossings.toml bootswitch_stress --corner ff_cold` |
| bootswitch | ss_cold_passives_bcs | largest R_on, 0.1 V to 1.1 V | at most 100 ohm | 83.1 ohm | met | `signoff sim signoff/records/crossings.toml bootswitch_ron --corner ss_cold_passives_bcs` |
| bootswitch | ss_cold_passives_bcs | held-value gain error at +-0.95 of full scale | within 0.1% | +0.011% | met | `signoff sim signoff/records/crossings.toml bootswitch_gain --corner ss_cold_passives_bcs` |
| bootswitch | ss_cold_passives_bcs | largest voltage across two terminals of any device of the switch and the step-6 shorts | at most 1.5 V | 1.162 V (M18) | met | `signoff sim signoff/records/crossings.toml bootswitch_stress --corner ss_cold_passives_bcs` |
| bootswitch | ff_hot_passives_wcs | largest R_on, 0.1 V to 1.1 V | at most 100 ohm | 64.1 ohm | met | `signoff sim signoff/records/crossings.toml bootswitch_ron --corner ff_hot_passives_wcs` |
| bootswitch | ff_hot_passives_wcs | held-value gain error at +-0.95 of full scale | within 0.1% | +0.087% | met | `signoff sim signoff/records/crossings.toml bootswitch_gain --corner ff_hot_passives_wcs` |
| bootswitch | ff_hot_passives_wcs | largest voltage across two terminals of any device of the switch and the step-6 shorts | at most 1.5 V | 1.424 V (M4) | met | `signoff sim signoff/records/crossings.toml bootswitch_stress --corner ff_hot_passives_wcs` |
| cdac | ss_hot | largest deviation of a step from its integer ratio to the last step | below 0.1% | 0.0000% | met | `signoff sim signoff/records/crossings.toml cdac_units --corner ss_hot` |
| cdac | ff_low | largest deviation of a step from its integer ratio to the last step | below 0.1% | 0.0003% | met | `signoff sim signoff/records/crossings.toml cdac_units --corner ff_low` |
| cdac | ff_cold | largest deviation of a step from its integer ratio to the last step | below 0.1% | 0.0001% | met | `signoff sim signoff/records/crossings.toml cdac_units --corner ff_cold` |
| cdac | ss_cold_passives_bcs | largest deviation of a step from its integer ratio to the last step | below 0.1% | 0.0001% | met | `signoff sim signoff/records/crossings.toml cdac_units --corner ss_cold_passives_bcs` |
| cdac | ff_hot_passives_wcs | largest deviation of a step from its integer ratio to the last step | below 0.1% | 0.0000% | met | `signoff sim signoff/records/crossings.toml cdac_units --corner ff_hot_passives_wcs` |
| cdac_driver | ss_hot | largest bottom-plate time constant | at most 0.2 ns | 0.162 ns | met | `signoff sim signoff/records/crossings.toml cdac_settle --corner ss_hot` |
| cdac_driver | ss_hot | largest bottom-plate residual 1.25 ns after the edge | below 0.1 LSB | 0.0383 LSB | met | `signoff sim signoff/records/crossings.toml cdac_settle --corner ss_hot` |
| cdac_driver | ss_hot | largest step-6 bottom-plate error in hold | at most 10 mV | 5.14 mV | met | `signoff sim signoff/records/crossings.toml step6_short --corner ss_hot` |
| cdac_driver | ff_low | largest bottom-plate time constant | at most 0.2 ns | 0.101 ns | met | `signoff sim signoff/records/crossings.toml cdac_settle --corner ff_low` |
| cdac_driver | ff_low | largest bottom-plate residual 1.25 ns after the edge | below 0.1 LSB | 0.0008 LSB | met | `signoff sim signoff/records/crossings.toml cdac_settle --corner ff_low` |
| cdac_driver | ff_low | largest step-6 bottom-plate error in hold | at most 10 mV | 7.33 mV | met | `signoff sim signoff/records/crossings.toml step6_short --corner ff_low` |
| cdac_driver | ff_cold | largest bottom-plate time constant | at most 0.2 ns | 0.080 ns | met | `signoff sim signoff/records/crossings.toml cdac_settle --corner ff_cold` |
| cdac_driver | ff_cold | largest bottom-plate residual 1.25 ns after the edge | below 0.1 LSB | 0.0001 LSB | met | `signoff sim signoff/records/crossings.toml cdac_settle --corner ff_cold` |
| cdac_driver | ff_cold | largest step-6 bottom-plate error in hold | at most 10 mV | 8.22 mV | met | `signoff sim signoff/records/crossings.toml step6_short --corner ff_cold` |
| cdac_driver | ss_cold_passives_bcs | largest bottom-plate time constant | at most 0.2 ns | 0.123 ns | met | `signoff sim signoff/records/crossings.toml cdac_settle --corner ss_cold_passives_bcs` |
| cdac_driver | ss_cold_passives_bcs | largest bottom-plate residual 1.25 ns after the edge | below 0.1 LSB | 0.0024 LSB | met | `signoff sim signoff/records/crossings.toml cdac_settle --corner ss_cold_passives_bcs` |
| cdac_driver | ss_cold_passives_bcs | largest step-6 bottom-plate error in hold | at most 10 mV | 6.26 mV | met | `signoff sim signoff/records/crossings.toml step6_short --corner ss_cold_passives_bcs` |
| cdac_driver | ff_hot_passives_wcs | largest bottom-plate time constant | at most 0.2 ns | 0.108 ns | met | `signoff sim signoff/records/crossings.toml cdac_settle --corner ff_hot_passives_wcs` |
| cdac_driver | ff_hot_passives_wcs | largest bottom-plate residual 1.25 ns after the edge | below 0.1 LSB | 0.0006 LSB | met | `signoff sim signoff/records/crossings.toml cdac_settle --corner ff_hot_passives_wcs` |
| cdac_driver | ff_hot_passives_wcs | largest step-6 bottom-plate error in hold | at most 10 mV | 6.56 mV | met | `signoff sim signoff/records/crossings.toml step6_short --corner ff_hot_passives_wcs` |
| vref_decap | ss_hot | capacitance at 1 MHz, 34,000 um2 before the mend | at least 400 pF | 397.6 pF (0.55 uA leakage) | missed | `signoff sim signoff/records/crossings.toml vref_decap --corner ss_hot` |
| vref_decap | ss_hot | capacitance at 1 MHz | at least 400 pF | 421.0 pF (0.58 uA leakage) | met | `signoff sim signoff/records/crossings.toml vref_decap --corner ss_hot` |
| vref_decap | ff_low | capacitance at 1 MHz | at least 400 pF | 446.0 pF (5.39 uA leakage) | met | `signoff sim signoff/records/crossings.toml vref_decap --corner ff_low` |
| vref_decap | ff_cold | capacitance at 1 MHz | at least 400 pF | 457.7 pF (2.53 uA leakage) | met | `signoff sim signoff/records/crossings.toml vref_decap --corner ff_cold` |
| vref_decap | ss_cold_passives_bcs | capacitance at 1 MHz | at least 400 pF | 432.8 pF (0.33 uA leakage) | met | `signoff sim signoff/records/crossings.toml vref_decap --corner ss_cold_passives_bcs` |
| vref_decap | ff_hot_passives_wcs | capacitance at 1 MHz | at least 400 pF | 446.0 pF (5.39 uA leakage) | met | `signoff sim signoff/records/crossings.toml vref_decap --corner ff_hot_passives_wcs` |
| comparator | ss_hot | 1 mV from its own trip point (+0.248 mV), CLKC edge to the buffered output, slower of the two signs | at most 1.7 ns | 0.724 ns | met | `signoff sim signoff/records/crossings.toml comp_delay --corner ss_hot` |
| comparator | ff_low | 1 mV from its own trip point (+0.421 mV), CLKC edge to the buffered output, slower of the two signs | at most 1.7 ns | 0.368 ns | met | `signoff sim signoff/records/crossings.toml comp_delay --corner ff_low` |
| comparator | ff_cold | 1 mV from its own trip point (+0.365 mV), CLKC edge to the buffered output, slower of the two signs | at most 1.7 ns | 0.338 ns | met | `signoff sim signoff/records/crossings.toml comp_delay --corner ff_cold` |
| comparator | ss_cold_passives_bcs | 1 mV from its own trip point (+0.154 mV), CLKC edge to the buffered output, slower of the two signs | at most 1.7 ns | 1.132 ns | met | `signoff sim signoff/records/crossings.toml comp_delay --corner ss_cold_passives_bcs` |
| comparator | ff_hot_passives_wcs | 1 mV from its own trip point (+0.471 mV), CLKC edge to the buffered output, slower of the two signs | at most 1.7 ns | 0.275 ns | met | `signoff sim signoff/records/crossings.toml comp_delay --corner ff_hot_passives_wcs` |
| comparator | ss_hot | 0.1 mV from its own trip point, CLKC edge to the buffered output, slower of the two signs | at most 1.5 ns | 0.854 ns | met | `signoff sim signoff/records/crossings.toml comp_delay --corner ss_hot` |
| comparator | ff_low | 0.1 mV from its own trip point, CLKC edge to the buffered output, slower of the two signs | at most 1.5 ns | 0.421 ns | met | `signoff sim signoff/records/crossings.toml comp_delay --corner ff_low` |
| comparator | ff_cold | 0.1 mV from its own trip point, CLKC edge to the buffered output, slower of the two signs | at most 1.5 ns | 0.375 ns | met | `signoff sim signoff/records/crossings.toml comp_delay --corner ff_cold` |
| comparator | ss_cold_passives_bcs | 0.1 mV from its own trip point, CLKC edge to the buffered output, slower of the two signs | at most 1.5 ns | 1.432 ns | met | `signoff sim signoff/records/crossings.toml comp_delay --corner ss_cold_passives_bcs` |
| comparator | ff_hot_passives_wcs | 0.1 mV from its own trip point, CLKC edge to the buffered output, slower of the two signs | at most 1.5 ns | 0.307 ns | met | `signoff sim signoff/records/crossings.toml comp_delay --corner ff_hot_passives_wcs` |
| comparator | ss_hot | time both buffered outputs stand above VDD/2 | 0 ns | 0 ns | met | `signoff sim signoff/records/crossings.toml comp_delay --corner ss_hot` |
| comparator | ff_low | time both buffered outputs stand above VDD/2 | 0 ns | 0 ns | met | `signoff sim signoff/records/crossings.toml comp_delay --corner ff_low` |
| comparator | ff_cold | time both buffered outputs stand above VDD/2 | 0 ns | 0 ns | met | `signoff sim signoff/records/crossings.toml comp_delay --corner ff_cold` |
| comparator | ss_cold_passives_bcs | time both buffered outputs stand above VDD/2 | 0 ns | 0 ns | met | `signoff sim signoff/records/crossings.toml comp_delay --corner ss_cold_passives_bcs` |
| comparator | ff_hot_passives_wcs | time both buffered outputs stand above VDD/2 | 0 ns | 0 ns | met | `signoff sim signoff/records/crossings.toml comp_delay --corner ff_hot_passives_wcs` |

## Converter mismatch

`make mismatch` runs the whole converter at tt on three mismatch samples (signoff/records/mismatch.toml, samples 1 to 3, whose model seeds are 1, 2 and 3). Each sample is first trimmed in the converter by the production procedure of python/agasar/trim.py: both inputs at the 0.6 V common mode, the trim bits set from TRIM5 down with one conversion a step, and a bit kept when the code says VINP is above VINN (code 512 or more). One more conversion with the inputs shorted checks the code found, and the twelve DC levels of adc_dc follow. The shorted code and the mean error of the levels give the residual offset to within the converter's own resolution of one LSB (1.95 mV), which is coarser than a trim step (about 0.66 mV).

The record below was made with `make mismatch` on the revision with the rebuilt trim bank (63 unit capacitors a side), the 20 um input pair, 4 termination units and 36,000 um2 of reference decoupling, all on schematic netlists. The three samples ran side by side in about 16 minutes of wall time each, on a machine shared with other simulations. Each search used six conversions.

| Sample | Seed | Search (trial code, bit) | Trim code | Shorted code | Codes of the 12 levels | Errors (LSB) | Largest error (LSB) | Mean error (LSB) |
|---|---|---|---|---|---|---|---|---|
| 1 | 1 | 32 dropped, 16 kept, 24 kept, 28 kept, 30 dropped, 29 kept | 29 | 512 | 25 50 160 307 435 512 640 769 865 922 973 999 | +0 -1 -1 +0 +0 +0 +0 +1 +1 +1 +1 +1 | 1 | +0.25 |
| 2 | 2 | 32 dropped, 16 kept, 24 dropped, 20 kept, 22 kept, 23 kept | 23 | 512 | 25 51 161 307 435 512 640 769 865 922 973 999 | +0 +0 +0 +0 +0 +0 +0 +1 +1 +1 +1 +1 | 1 | +0.42 |
| 3 | 3 | 32 kept, 48 dropped, 40 kept, 44 dropped, 42 dropped, 41 kept | 41 | 512 | 25 50 159 306 435 512 640 768 865 922 973 998 | +0 -1 -2 -1 +0 +0 +0 +0 +1 +1 +1 +0 | 2 | -0.08 |

The ideal codes are 25, 51, 161, 307, 435, 512, 640, 768, 864, 921, 972 and 998. Every level lies within the 3 LSB of dc_levels (row mismatch_dc_levels of the record, met at every sample). The errors follow the level's sign, about +1 LSB above mid-scale and up to -2 LSB at the code 160/161 transition of sample 3, which reads as gain and array error rather than offset. In every sample the search had dropped the code just above the one it found (30, 24 and 42), so the 511/512 transition lies between those two codes, within one trim step (about 0.65 mV on the comparator bench at tt) of zero input. The codes of the levels cannot resolve the residual more finely than one LSB (1.95 mV). The trim codes found, 29, 23 and 41, lie 2.5, 8.5 and 9.5 steps from the bank centre near 31.5, so these samples needed about 1.6 mV, 5.5 mV and 6.2 mV of correction.


## Trim steps over mismatch

`make trim-seeds` walks all 64 trim codes on 20 mismatch samples of the comparator's schematic at tt (signoff/records/trim_seeds.toml, samples 1 to 20, five at a time). Each sample's span and steps are taken about its own centre, the mean of its offsets at codes 0 and 63. The record below was made on the revision with 0.17 um units and a 1.3 um base load; the 20 samples took about 33 minutes of wall time at five cores, on a machine shared with other simulations.

| Sample | Centre (mV) | Span (mV) | Mean step (mV) | Smallest step (mV) | Largest step (mV) | At code | Status |
|---|---|---|---|---|---|---|---|
| 1 | +1.28 | -20.40 / +20.40 | 0.648 | 0.604 | 0.706 | 45 to 46 | missed |
| 2 | -3.28 | -20.44 / +20.44 | 0.649 | 0.561 | 0.680 | 2 to 3 | met |
| 3 | +4.95 | -20.35 / +20.35 | 0.646 | 0.592 | 0.750 | 9 to 10 | missed |
| 4 | +6.21 | -20.46 / +20.46 | 0.650 | 0.606 | 0.709 | 11 to 12 | missed |
| 5 | +6.07 | -20.50 / +20.50 | 0.651 | 0.588 | 0.713 | 19 to 20 | missed |
| 6 | -0.91 | -20.23 / +20.23 | 0.642 | 0.557 | 0.680 | 2 to 3 | met |
| 7 | +6.96 | -20.43 / +20.43 | 0.649 | 0.601 | 0.716 | 45 to 46 | missed |
| 8 | +3.38 | -20.51 / +20.51 | 0.651 | 0.536 | 0.715 | 0 to 1 | missed |
| 9 | +2.97 | -20.49 / +20.49 | 0.650 | 0.587 | 0.724 | 41 to 42 | missed |
| 10 | +7.95 | -20.39 / +20.39 | 0.647 | 0.548 | 0.701 | 55 to 56 | missed |
| 11 | +2.38 | -20.49 / +20.49 | 0.651 | 0.566 | 0.691 | 8 to 9 | met |
| 12 | -0.16 | -20.44 / +20.44 | 0.649 | 0.585 | 0.696 | 57 to 58 | met |
| 13 | -0.39 | -20.09 / +20.09 | 0.638 | 0.602 | 0.710 | 11 to 12 | missed |
| 14 | +0.04 | -20.69 / +20.69 | 0.657 | 0.569 | 0.711 | 31 to 32 | missed |
| 15 | +1.95 | -20.56 / +20.56 | 0.653 | 0.608 | 0.715 | 1 to 2 | missed |
| 16 | -2.07 | -20.69 / +20.69 | 0.657 | 0.613 | 0.750 | 55 to 56 | missed |
| 17 | -1.84 | -20.50 / +20.50 | 0.651 | 0.584 | 0.694 | 47 to 48 | met |
| 18 | +7.79 | -20.61 / +20.61 | 0.654 | 0.578 | 0.691 | 0 to 1 | met |
| 19 | +1.03 | -20.41 / +20.41 | 0.648 | 0.566 | 0.679 | 35 to 36 | met |
| 20 | +6.16 | -20.50 / +20.50 | 0.651 | 0.566 | 0.682 | 14 to 15 | met |

The largest step over the 20 samples is 0.750 mV (sample 3, codes 9 to 10), and 12 samples have a step above 0.7 mV, so the stretch row trim_step_seeds is missed (signoff/pending, trim-seeds). Every sample spans at least ±20.09 mV. The mean steps lie between 0.638 mV and 0.657 mV and the steps of a sample spread about ±0.1 mV around them, because each step is the difference of up to three units, each with its own mismatch. A mean of at least 0.645 mV, which the ±20 mV span needs, then leaves the largest of 63 steps near 0.7 mV.

## Trim bank on the extracted comparator

`make extracted-trim` walks the 64 codes at tt on the netlist that Magic extracts from the drawn comparator (signoff/records/extracted_trim.toml). With the stacked bank and the shared-drain input pair, the bank spans ±16.48 mV about a centre of +0.13 mV in steps of 0.517 mV to 0.532 mV, against ±20.43 mV and 0.624 mV to 0.673 mV on the schematic, because each integration node carries 9.8 fF of wiring where the schematic estimates 6.5 fF. Before, with the units in facing rows and single-finger pair devices, it spanned ±12.45 mV in steps of 0.390 mV to 0.402 mV, and with the stacked bank alone ±14.75 mV in steps of 0.462 mV to 0.476 mV.

## Converter with the extracted comparator

`make extracted-converter` runs adc_timing at ss_cold with the netlist that Magic extracts from the drawn comparator (signoff/records/extracted_converter.toml), and the same bench on the schematic comparator (signoff/records/review.toml) gives the comparison. Both convert the bench's three inputs with the trim code at 32.

| Figure at ss_cold | Schematic comparator | Extracted comparator |
|---|---|---|
| Comparator delay in the converter, CLKC rising to the SR latch output, largest over the decisions that toggled the latch | 0.966 ns | 1.190 ns |
| SR latch margin to the capture edge, smallest | 0.772 ns | 0.526 ns |
| Lowest top-plate common mode | 0.5820 V | 0.5818 V |
| Largest code error, ideal at the effective sampling instant | 1 LSB | 3 LSB |
| CPU time of the run, three conversions and the first tracking phase | 246 s | 264 s |

The table's runs were made at trtol 1 with 20 ps steps. With the converter decks at trtol 7 and 50 ps steps, the extracted run (make extracted-converter) took 123 CPU-s, at most 41 CPU-s a conversion, and read a delay of at most 1.162 ns, a smallest latch margin of 0.553 ns, a lowest common mode of 0.5817 V and the same largest error of 3 LSB.

The delay stays inside the plan's 1.5 ns for the decisions this bench makes, but these three inputs leave no residue near 0.1 mV, so it does not replace comp_small_residue, which the extracted comparator misses at 1.63 ns (signoff/comparator.toml). With the extracted comparator the errors follow the input (-3 LSB at -0.900 V, -2 LSB at -0.686 V, +2 LSB at +0.688 V, against 0, -1 and 0 LSB on the schematic), which is a gain of about +0.5%. cp_units at tt reads C_p as 14.67 units with the extracted comparator against 12.22 units with the schematic (the same record, and signoff/agasar.toml). C_p samples the input with the top plates, so 2.45 units more raise the gain by about 2.45/512, or 0.48%, and the termination, set for the schematic's C_p, would need about two units less. A conversion costs about 88 CPU-seconds with the extracted comparator and 82 CPU-seconds with the schematic, each run on one thread.

## Model records

These runs use the real-number model (model/agasar_model.sv) outside CI. Unless a row says otherwise, they take the hand-typed nominal set tests/cases/model_params_nominal.txt, whose driver time constant is 0.2 ns, where the block runs at the three corners give 0.09 ns to 0.15 ns (cdac_settle through python/agasar/characterise.py).

### Clock edge to plate

`model_run --set control_delay_s=D` on the nominal set, 4096 samples near 7.8 MHz at -0.5 dBFS, seed delay-1. The plate error is what is left of the driver settling at decisions 5 to 11, in top-plate LSB, and it is always largest at decision 5, which sees step 4 settle.

| control_delay_s | SNDR, noise off / on | Plate error at decisions 5 to 11, largest / rms |
|---|---|---|
| 0 | 61.23 dB / 58.51 dB | 0.0028 LSB / 0.0013 LSB |
| 0.72 ns | 61.16 dB / 58.47 dB | 0.101 LSB / 0.048 LSB |
| 0.87 ns | 61.02 dB / 58.41 dB | 0.213 LSB / 0.102 LSB |
| 1.3 ns | 57.44 dB / 56.10 dB | 1.83 LSB / 0.87 LSB |
| 1.7 ns | 38.09 dB / 38.08 dB | 13.5 LSB / 6.45 LSB |

With a 0.2 ns driver the 0.1 LSB budget allows about 0.72 ns from the CLK pin to the start of the plate's settling. The routed logic alone takes up to 1.79 ns to its control ports at the slow Liberty corner (make flow), and adc_timing at ss_cold with 1.14 ns of bridge delay (a scratch change of spice/agasar.spice, schematic) gave a largest plate error of 1.74 LSB and 0.96 LSB from decision 5 on, against 0.006 LSB and 0.0036 LSB with the present 0.45 ns.

### Redundancy at work

`make redundancy`: 16384 samples of a sine slightly beyond full scale, noise off, seed redundancy-1, decisions 1 to 4 taken with half of their settling time against a run with full settling.

| control_delay_s | Wrong decisions among 1 to 4, early (settled) | Codes changed | Largest DNL, settled | Largest DNL change |
|---|---|---|---|---|
| 0 | 116 (0) | 0 | 0.351 LSB | 0 |
| 0.72 ns | 724 (34) | 2, each by 1 LSB | 0.500 LSB | 0.065 LSB |
| 0.87 ns | 1054 (70) | 8, each by 1 LSB | 0.583 LSB | 0.096 LSB |

With settled plates from decision 5 on, every wrong early decision is corrected and the codes, DNL and INL are the same. The few codes that change at 0.72 ns and 0.87 ns come from the decision-5 settling error, whose sign follows the path the search took.

### Trim landing with noise

`make trim-noise`: the production search (python/agasar/trim.py) on the model's comparator with its noise, 100 searches for each of 20 offsets drawn with the 3.51 mV spread that trim_search measures before trim (tests/cases/trim_noise_offsets.txt, written by agasar.trim_noise.draw_offsets), steps of 0.649 mV, the nominal parameter set with control_delay_s at 0.87 ns. Each step keeps its bit when most of its conversions read 512 or more.

| Conversions a step | Within one step of the best code | Worst offset within one step | Residual, min / max | Outside ±1.2 mV | Model CPU time |
|---|---|---|---|---|---|
| 1, noiseless | 19 of 20 | (4.536 mV lands 2 steps low) | -0.98 / +0.32 mV | 0 | 0.7 s |
| 1 | 78.9% | 59% | -2.24 / +1.91 mV | 199 of 2000 | 31 s |
| 3 | 89.1% | 65% | -1.85 / +1.21 mV | 66 of 2000 | 101 s |
| 5 | 92.1% | 72% | -1.63 / +1.01 mV | 30 of 2000 | 163 s |
| 9 | 94.7% | 78% | -1.67 / +0.75 mV | 14 of 2000 | 277 s |

The rows for 3 and 5 conversions come from one run with --votes 1 --votes 3 --votes 5 --votes 9; `make trim-noise` runs 1 and 9. The majority of nine is the production procedure (trim.PRODUCTION_VOTES), 54 conversions or 3.4 us at 16 MS/s. What the votes leave is not noise: without noise the offset of 4.536 mV already lands two steps low, because the search finds the converter's own 511/512 transition, and the plates that still settle 0.87 ns after the edge move that transition by about a step against the comparator's trip point (with control_delay_s at 0 all 20 land within one step, in the earlier record of one conversion a step). The same 4.536 mV offset is the worst one in every noisy run, so the rest of the remedy lies in the frame (signoff/pending, logic-frame) more than in more votes.

### Reference decoupling

`make reference`: an ideal array and four MIM mismatch seeds, 16384 samples each, noise off, control_delay_s 0.87 ns. The decision-5 transitions near full scale are codes 64, 160, 224, 800, 864 and 960. Area is taken at 82 um2 a pF (vref_decap at tt).

| Option | Area | VREF climb over decisions 5 to 11, mean / largest | DNL at the decision-5 transitions, ideal array / worst seed | Largest DNL / INL | Reference share of the gain |
|---|---|---|---|---|---|
| 415 pF | 34,000 um2 | 0.86 mV / 1.14 mV | 0.58 LSB / 0.67 LSB | 0.67 / 0.68 LSB | +0.064% |
| 800 pF | 65,600 um2 | 0.55 mV / 0.68 mV | 0.48 LSB / 0.58 LSB | 0.58 / 0.57 LSB | +0.090% |
| 1.8 nF | 147,600 um2 | 0.28 mV / 0.33 mV | 0.42 LSB / 0.50 LSB | 0.50 / 0.48 LSB | +0.111% |
| 415 pF, off the VREF pin from decision 5 | 34,000 um2 and a switch | -0.24 mV / -0.50 mV | 0.41 LSB / 0.48 LSB | 0.48 / 0.47 LSB | +0.172% |

At 0.87 ns these DNL figures carry about 0.25 LSB of step-4 settling error. With control_delay_s at 0 on the ideal array, the decision-5 DNL is 0.33, 0.23, 0.18 and 0.18 LSB for the four options. Holding the 415 pF off the pin during decisions 5 to 11 does as well as 1.8 nF at a quarter of the area, and its larger DC share of the gain (+0.17%, 0.84 LSB at 0.95 of full scale) is what one termination unit (0.19%) carries. The switch is not designed yet, and the model's nominal set draws 27.2 uA from VREF where architecture.md estimates 35 uA, because it leaves out the drivers' own loads on VREF and the decoupling's leakage, which the block runs add (section Model against transistors).

### Model on block runs

`signoff sim signoff/agasar.toml model` characterises the blocks at the corner (python/agasar/characterise.py, about 3 CPU-minutes) and converts 4096 samples near 7.8 MHz. Before control_delay_s was a parameter, it gave 60.74 dB at tt, 61.00 dB at ss_cold and 60.50 dB at ff_hot, and linearity on two mismatch seeds a corner gave DNL 0.30 LSB to 0.42 LSB and INL 0.35 LSB to 0.53 LSB.

### Model against transistors

adc_dc is a command bench (python/agasar/adc_dc.py). It runs benches/adc_dc.sp on sign-off's models and cells, prints the DC-level figures, characterises the blocks at the same corner as the model bench does, and converts the 12 sampled inputs on the model with noise off. The transistor codes are schematic-level (schematic netlists with estimated wire loads and the comparator's schematic), and the model takes its block parameters from schematic runs at the same corner. These runs were made with `signoff sim signoff/agasar.toml adc_dc --corner CORNER -j 1 --out build/adcdc/CORNER`, two at a time.

| Corner | Transistor codes | Model codes | model_diff_lsb | CPU time, converter and characterisation |
|---|---|---|---|---|
| tt | 25 50 160 306 434 512 640 768 864 921 973 998 | 25 50 160 306 434 512 640 768 864 921 972 998 | 1 | 854 s and 214 s |
| ss_cold | 25 51 160 307 435 512 640 768 864 921 972 998 | 25 51 161 307 435 512 640 768 864 921 972 998 | 1 | 838 s and 228 s |
| ff_hot | 24 50 159 306 434 512 640 768 865 922 973 998 | 24 50 159 306 434 512 640 768 864 922 973 998 | 1 | 899 s and 242 s |

The converter decks now set xtrtol, which ngspice otherwise drops from 7 to 1 for a circuit with d_cosim logic, and take 50 ps steps (benches/adc_sine.sp). The same run at tt then gave the same transistor and model codes in 395 s and 186 s (`signoff sim signoff/agasar.toml adc_dc --corner tt -j 1`).

The transistor codes and the DC-level figures are the same as those of the former deck bench and its post step (max_code_error_lsb = 1 and clock_to_gate_ns = 0.7017 at tt). The first model on the same block runs also gave model_diff_lsb = 1, but with 5 conversions one apart at tt (50, 306, 434, 640 and 973), 5 at ss_cold and 9 at ff_hot. The transistors read about 0.13% more gain than the model, 0.6 LSB at 0.9 V. A probe run at tt that saved both top plates, every bottom plate and VREF at each decision showed why: the residue at decision 1 agreed within 0.13 LSB, but every DAC step was 0.13% smaller on the transistors than in the model, so the difference grew with each step. Three effects were missing from the model, and the model and characterise.py now hold them.

- **Coupling between the top plates.** The array run measures each side's C_p with the other top plate held at AC ground, so C_p holds the capacitance between the plates (mostly the comparator's input pair through its shared tail) once. The plates move apart in the converter, so that capacitance charges twice. It is 1.72 fF at tt, 1.63 fF at ss_cold and 3.63 fF at ff_hot (cp_pn_f, the current that the held plate takes), 0.08% of the 2160 fF top plate at tt. The model solves both top plates together with it.
- **The drivers' own loads on VREF.** The model drew 26.9 uA from VREF at tt, where the mean VREF drop of the transistor run through 50 ohm gives 33.8 uA, and VREF stood 0.41 mV higher in the model at the decisions (0.04% of gain). Each rising bottom plate also charges its wiring estimate (46.4 fF for a step-1 half), the drain junctions of its driver and the crossover current. A transient run of one half of each step (bottom.sp) gives 73.2 fF per volt of swing for a rising step-1 half at tt and -7.2 fF for a falling one, whose PMOS gate overlap gives charge back, down to 6.1 fF and -0.2 fF for step 10.
- **Leakage of the decoupling.** The PMOS decoupling leaks 1.35 uA at tt, 0.33 uA at ss_cold and 5.40 uA at ff_hot at 1.0 V (vref_leak.sp), a steady drop of 0.07 mV, 0.02 mV and 0.27 mV behind 50 ohm.

With them, the model draws 35.0 uA, 36.9 uA and 36.2 uA at tt, ss_cold and ff_hot, against 33.8 uA, 35.7 uA and 35.3 uA on the transistors, and VREF at the decisions agrees within 0.04 mV on average at tt (0.32 mV at the first conversion, where the decoupling is still charging from power-up). The residues at tt then agree within 0.13 LSB from decision 1 to decision 11. The tracking lag and the sampling instant play no part here, because the levels settle for about 60 time constants, and the 50 ohm input source is in both runs.

One conversion a corner still differs by one code. At ss_cold (-0.6856 V) and ff_hot (+0.6885 V) the level lies on an ideal transition (160/161 and 864/865), and moving the model's input by -0.02 LSB and +0.08 LSB makes it agree. At tt (+0.9 V) the model needs +0.08 LSB. There, decision 11 saw a steady residue of +0.067 mV on the transistors and gave a 1 after a 0, while the model takes the trip point from comp_delay, +0.305 mV after the opposite decision. Over the decisions of the tt probe with residues within 0.6 mV, the comparator in the converter trips between -0.130 mV and +0.067 mV after a 0 and between +0.225 mV and +0.529 mV after a 1, which looked like a memory of its last decision that the comparator bench, whose inputs come through 500 ohm, does not show. The second probe below shows that the trip point follows the code instead. The remaining sampled-gain difference at decision 1 is at most 0.13 LSB at 0.95 of full scale.

A second probe of that run, saving the top plates through each decision, shows no memory of the last decision. The comparator's kick moves the floating plates' difference within 100 ps of CLKC's rise by up to 0.5 mV with a sign that follows the code (about +0.5 mV near code 1000 and -0.5 mV near code 25), and the probe's decisions after a 0 happened to lie at high codes. The comparator on bare 2.2 pF floating plates trips at +0.304 mV after a 0 and after a 1 alike. Over both arrays with their drivers and the decoupled reference (comp_skew.sp, written by characterise.py at the corner's lowest top-plate common mode and trim code 32), it trips at +0.306 mV with the bottom plates as at reset, -0.246 mV with every plate of side P at VSS and of side N at VREF, and +0.855 mV the other way round, linearly between (the step-1 halves alone move it by 0.205 mV against 0.208 mV predicted). The model's trip point is now comp_offset_v plus comp_skew_v, half that span, times the difference in capacitance at VREF between side P and side N over the mean array. comp_skew_v is 0.551 mV at tt, 0.184 mV at ss_cold and 0.066 mV at ff_hot, its bisection adds about 50 CPU-s, and its trip points move by about 20 uV between time steps of 10 ps and 5 ps. With it, adc_dc gave model_diff_lsb = 0 at ss_cold (160 on both), 1 at ff_hot (still 865 against 864, too far for the small skew there) and 1 at tt (`signoff sim signoff/agasar.toml adc_dc --corner CORNER -j 1`), where 0.9 V now reads 973 on both but 0.8 V reads 922 against 921, because the model's residue at decision 10 lies 10 uV above its trip point and about 0.15 mV above the transistors' (-0.274 mV), the sampled-gain difference above.

The drivers' loads on VREF also raise the model's VREF climb over decisions 5 to 11, and with it the DNL at the decision-5 transitions. On the same block runs of linearity samples 1 and 2 at tt (`signoff sim signoff/agasar.toml linearity --corner tt --samples 2`), the mean climb rose from 0.82 mV to 1.01 mV, the reference current from 27.2 uA to 35.4 uA, DNL from 0.38 LSB and 0.33 LSB to 0.45 LSB and 0.44 LSB, and INL from 0.47 LSB and 0.40 LSB to 0.54 LSB and 0.48 LSB. Over the 20 samples a corner of the CI run of revision 8013fe6, DNL reaches 0.5803 LSB (ss_cold, sample 7) against the 0.6 LSB row and INL 0.6443 LSB (ss_cold, sample 10), where the CI run of revision d695a2c gave 0.5322 LSB and 0.615 LSB. The model bench, with comp_skew_v, gave 60.73 dB at tt, 60.75 dB at ss_cold and 60.39 dB at ff_hot in the same run.

# Design failures

Each failure met while the converter was built, with its cause and the fix. Figures are from schematic simulations at the corner named.

## Step-6 short error on the floating bottom plate

A 1 um step-6 short left -22 mV to -38 mV on its bottom plate at ss_cold, against an aim of 10 mV (step6_short). The channel and overlap charge of the short is dumped onto a floating plate of about 48 fF when BOOST falls. The short is now 0.3 um wide, which gives 6.6 mV at ss_cold and 9.5 mV at ff_hot, and its tracking time constant is still far inside the 15.6 ns tracking phase.

## Whole converter without an operating point

The first whole-converter run stopped with 'Transient op failed, timestep too small'. In DC the top plates float between capacitors and the switch junctions, and the isolated p-well of the sampling switch has no defined bias, so no operating point exists. The converter benches start from power-up with `uic`, which is also the case the specification asks for: the bootstrap capacitors start empty.

## First conversion after power-up off by 18 LSB

With reset released 10 ns after power-up, the first conversion read 7 for an ideal 25 (adc_dc at tt). The 400 pF reference decoupling charges through the 50 ohm source with a 20 ns time constant, so VREF stood at 40% of its value. The benches now hold RST_N low for 160 ns (eight time constants), and the first conversion then reads within the error of the others.

## Gain error from the top-plate parasitic

With the termination at 6 units, every level read short of full scale by about 0.65% (adc_dc at tt, +3 LSB at -0.95 V and +1 LSB at -0.4 V). The input gain is (C_total - 16)/512, and the top plate carried less parasitic capacitance than the 11 units the termination assumes, so C_total was near 525 units instead of 528.

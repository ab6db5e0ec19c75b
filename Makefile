# agasar build

SHELL := /bin/bash
export PDK := ihp-sg13g2
PYTHON ?= python3
BUILD := build
CELLS := bootswitch cdac cdac_driver comparator vref_decap

XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory'

.PHONY: all netlists cosim model-verilator layout layout-png reset-test test clean model-check logic-bench

all: netlists cosim model-verilator

netlists: $(CELLS:%=$(BUILD)/netlist/%.spice) $(BUILD)/netlist/comparator_lvs.spice

# Netlist one leaf cell and the subcells under it
# xschem comments out the top cell's .subckt and .ends on the command line, so they are
# restored here and the netlist can be included as it is.
$(BUILD)/netlist/%.spice: xschem/%.sch $(wildcard xschem/*.sch xschem/*.sym)
	@mkdir -p $(@D) $(HOME)/.xschem
	$(XSCHEM) -o $(abspath $(@D)) -N $(@F) $<
	sed -i -e '/^\*\*\.subckt /,/^[^*]/s/^\*+/+/' -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' $@
	@grep -q '^\.subckt $*\b' $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }

# Drop the estimated wire loads for LVS, since the layout draws the wires itself
$(BUILD)/netlist/comparator_lvs.spice: $(BUILD)/netlist/comparator.spice
	sed '/cparasitic/d' $< > $@

cosim: $(BUILD)/cosim/sar_cosim.so

# Compile the SAR logic for d_cosim
# vlnggen names its library after a .v source, so the .sv build comes out as '.so'.
$(BUILD)/cosim/sar_cosim.so: rtl/sar_cosim.sv rtl/sar_logic.sv
	@rm -rf $(@D) && mkdir -p $(@D)
	cd $(@D) && ngspice vlnggen -- --top-module sar_cosim $(abspath $^) > vlnggen.log 2>&1 \
	  || { tail -20 vlnggen.log; exit 1; }
	mv $(@D)/.so $@

# Verilator build of the model for the long code-density records
# Its delays may be zero and its decision vectors count from 1, so those two warnings
# are off.
MODEL_VERILATED := $(BUILD)/model/verilator/agasar_model
model-verilator: $(MODEL_VERILATED)

$(MODEL_VERILATED): model/agasar_model.sv rtl/sar_logic.sv
	@rm -rf $(@D) && mkdir -p $(@D)
	verilator --binary --timing -j 1 -Wno-ZERODLY -Wno-ASCRANGE --top-module agasar_model --Mdir $(@D) \
	  -o $(@F) $(abspath $^) > $(@D)/verilator.log 2>&1 || { tail -20 $(@D)/verilator.log; exit 1; }
	@test -x $@ || { tail -20 $(@D)/verilator.log; exit 1; }

layout: $(BUILD)/layout/comparator.gds

# Draw the comparator with the kit's device generators
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
$(BUILD)/layout/comparator.gds: layout/comparator.tcl
	@mkdir -p $(@D) && rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/comparator.tcl $@ > $(@D)/comparator.log 2>&1 \
	  || { tail -20 $(@D)/comparator.log; exit 1; }
	@test -s $@ || { tail -20 $(@D)/comparator.log; exit 1; }

# Picture of the drawn comparator for the documents, from KLayout's Python module
PYTHON_EXE ?= python3
layout-png: doc/comparator_layout.png

doc/comparator_layout.png: $(BUILD)/layout/comparator.gds scripts/layout_png.py
	$(PYTHON_EXE) scripts/layout_png.py $< $@ 900

# Reset test of the SAR logic in Icarus
reset-test:
	PYTHONPATH=python $(PYTHON) -m agasar.reset_test --folder $(BUILD)/reset_test

test:
	$(PYTHON) -m pytest -q tests

# Real-number model in Icarus
# model-check builds the model on the hand-typed nominal set and converts a short sine;
# logic-bench checks sar_logic around the model against the ideal code of each input.
MODEL_BUILD := $(BUILD)/model
MODEL_PARAMS ?= tests/cases/model_params_nominal.txt
MODEL_LOGIC ?= rtl/sar_logic.sv
RUN_PYTHON := PYTHONPATH=python $(PYTHON)

model-check:
	$(RUN_PYTHON) -m agasar.model_run --params $(MODEL_PARAMS) --out $(MODEL_BUILD)/check --seed check-1 \
	  --samples 512 --linearity-samples 0 --logic $(MODEL_LOGIC)

logic-bench:
	$(RUN_PYTHON) -m agasar.logic_bench --params $(MODEL_PARAMS) --out $(MODEL_BUILD)/logic_bench --seed logic-1 \
	  --logic $(MODEL_LOGIC)

# Model studies, outside CI
# redundancy takes decisions 1 to 4 on half-settled plates against a settled run;
# trim-noise runs the production trim search on the model's noisy comparator;
# reference compares decoupling sizes and a held decoupling over mismatch seeds.
.PHONY: redundancy trim-noise reference

redundancy:
	$(RUN_PYTHON) -m agasar.redundancy --params $(MODEL_PARAMS) --out $(MODEL_BUILD)/redundancy --seed redundancy-1 \
	  --samples 16384 --settle-fraction 0.5 --logic $(MODEL_LOGIC)

trim-noise:
	$(RUN_PYTHON) -m agasar.trim_noise --params $(MODEL_PARAMS) --offsets tests/cases/trim_noise_offsets.txt \
	  --out $(MODEL_BUILD)/trim_noise --seed trim-1 --step 0.649e-3 --repeats 100 --votes 1 --votes 9 \
	  --logic $(MODEL_LOGIC)

reference:
	$(RUN_PYTHON) -m agasar.reference_study --params $(MODEL_PARAMS) --out $(MODEL_BUILD)/reference --seeds 4 \
	  --samples 16384 --jobs 2 --logic $(MODEL_LOGIC)

clean:
	rm -rf $(BUILD)

# Design-review runs, one bench at the corners its fault names
# A loop's status is that of its last run, so each run stops the target when it fails.
SIM := signoff sim signoff/agasar.toml
REVIEW_SIM := signoff sim signoff/records/review.toml
at_corners = for corner in $(2); do $(SIM) $(1) --corner $$corner || exit 1; done
review_at_corners = for corner in $(2); do $(REVIEW_SIM) $(1) --corner $$corner || exit 1; done
REVIEW := review-comparator review-decap review-timing review-step6 review-bootswitch review-cp review-trim review-dc review-aperture review-sine
.PHONY: review $(REVIEW)

review: $(REVIEW)

review-decap: all
	$(call at_corners,vref_decap,tt ss_cold ff_hot)

review-timing: all
	$(call review_at_corners,adc_timing,ss_cold tt ff_hot)

review-step6: all
	$(call at_corners,step6_short,ss_cold tt ff_hot)

review-bootswitch: all
	$(call at_corners,bootswitch_gain,ss_cold ff_hot tt)
	$(call at_corners,bootswitch_stress,ff_hot tt ss_cold)
	$(SIM) bootswitch_ron --corner ss_cold

review-cp: all
	$(call at_corners,cp_units,tt ss_cold ff_hot)

review-trim: all
	$(SIM) trim_range --corner tt

review-dc: all
	$(call at_corners,adc_dc,tt ss_cold ff_hot)

review-aperture: all
	$(REVIEW_SIM) adc_aperture --corner tt

review-sine: all
	$(SIM) adc_sine --corner tt

review-comparator: all
	$(call at_corners,comp_delay,ss_cold tt ff_hot)

# Trim bank over 20 mismatch seeds, outside CI
# Each seed walks all 64 codes, about 20 CPU-minutes a seed at tt.
JOBS ?= 4
.PHONY: trim-seeds
trim-seeds: all
	signoff sim signoff/records/trim_seeds.toml trim_range --samples 20 -j $(JOBS) --out $(BUILD)/signoff/trim_seeds

# Trim bank on the extracted comparator, outside CI
# All 64 codes at tt on the netlist extracted from the drawn comparator.
.PHONY: extracted-trim
extracted-trim: all layout
	signoff sim signoff/records/extracted_trim.toml trim_range --corner tt -j 1 --out $(BUILD)/signoff/extracted_trim

# Converter with the extracted comparator, outside CI
# adc_timing at ss_cold and cp_units at tt on the netlist extracted from the drawn comparator.
.PHONY: extracted-converter
extracted-converter: all layout
	/usr/bin/time -v signoff sim signoff/records/extracted_converter.toml adc_timing --corner ss_cold -j 1 --out $(BUILD)/signoff/extracted_converter
	signoff sim signoff/records/extracted_converter.toml cp_units --corner tt -j 1 --out $(BUILD)/signoff/extracted_cp

# Corner crossings, outside CI
# Each block's shortest benches run once at every corner of signoff/records/crossings.toml,
# one run folder each under build/signoff/crossings.
CROSSINGS := ss_hot ff_low ff_cold ss_cold_passives_bcs ff_hot_passives_wcs
cross = for corner in $(CROSSINGS); do for bench in $(1); do \
	signoff sim signoff/records/crossings.toml $$bench --corner $$corner -j 1 --out $(BUILD)/signoff/crossings/$${bench}_$$corner \
	  || exit 1; done; done
CROSSING_BLOCKS := crossings-bootswitch crossings-cdac crossings-driver crossings-decap crossings-comparator
.PHONY: crossings $(CROSSING_BLOCKS)

crossings: $(CROSSING_BLOCKS)

crossings-bootswitch: all
	$(call cross,bootswitch_ron bootswitch_gain bootswitch_stress)

crossings-cdac: all
	$(call cross,cdac_units)

crossings-driver: all
	$(call cross,cdac_settle step6_short)

crossings-decap: all
	$(call cross,vref_decap)

crossings-comparator: all
	$(call cross,comp_delay)

# Converter mismatch, outside CI
# Three mismatch samples at tt, each trimmed in the converter and then converting the
# DC levels, one core a sample.
MISMATCH_JOBS ?= 3
.PHONY: mismatch

mismatch: all
	signoff sim signoff/records/mismatch.toml adc_trimmed --samples 3 -j $(MISMATCH_JOBS) --out $(BUILD)/signoff/mismatch

# SAR logic through the stock OpenROAD flow, into build/flow
.PHONY: flow
flow:
	rm -rf $(BUILD)/flow
	PYTHONPATH=python $(PYTHON) -m agasar.flow --work $(BUILD)/flow

# Datasheet plots from a sign-off run's records
# RUN is the run folder of `signoff run signoff/agasar.toml`, build/signoff/agasar by default.
RUN ?= $(BUILD)/signoff/agasar
.PHONY: plots
plots:
	$(PYTHON) scripts/plot_records.py $(RUN) --out doc

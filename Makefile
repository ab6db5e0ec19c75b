# agasar build

SHELL := /bin/bash
export PDK := ihp-sg13g2
PYTHON ?= python3
BUILD := build
CELLS := bootswitch cdac cdac_driver comparator vref_decap

XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory'

.PHONY: all netlists cosim test clean

all: netlists cosim

netlists: $(CELLS:%=$(BUILD)/netlist/%.spice)

# Netlist one leaf cell and the subcells under it
# xschem comments out the top cell's .subckt and .ends on the command line, so they are
# restored here and the netlist can be included as it is.
$(BUILD)/netlist/%.spice: xschem/%.sch $(wildcard xschem/*.sch xschem/*.sym)
	@mkdir -p $(@D) $(HOME)/.xschem
	$(XSCHEM) -o $(abspath $(@D)) -N $(@F) $<
	sed -i -e '/^\*\*\.subckt /,/^[^*]/s/^\*+/+/' -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' $@
	@grep -q '^\.subckt $*\b' $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }

cosim: $(BUILD)/cosim/sar_cosim.so

# Compile the SAR logic for d_cosim
# vlnggen names its library after a .v source, so the .sv build comes out as '.so'.
$(BUILD)/cosim/sar_cosim.so: rtl/sar_cosim.sv rtl/sar_logic.sv
	@rm -rf $(@D) && mkdir -p $(@D)
	cd $(@D) && ngspice vlnggen -- --top-module sar_cosim $(abspath $^) > vlnggen.log 2>&1 \
	  || { tail -20 vlnggen.log; exit 1; }
	mv $(@D)/.so $@

test:
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf $(BUILD)

# Design-review runs, one bench at the corners its fault names
SIM := signoff sim signoff/agasar.toml
REVIEW := review-comparator review-decap review-timing review-step6 review-bootswitch review-cp review-trim review-dc review-sine
.PHONY: review $(REVIEW)

review: $(REVIEW)

review-decap: all
	for corner in tt ss_cold ff_hot; do $(SIM) vref_decap --corner $$corner; done

review-timing: all
	for corner in ss_cold tt; do $(SIM) adc_timing --corner $$corner; done

review-step6: all
	for corner in ss_cold tt ff_hot; do $(SIM) step6_short --corner $$corner; done

review-bootswitch: all
	for corner in ss_cold ff_hot tt; do $(SIM) bootswitch_gain --corner $$corner; done
	for corner in ff_hot tt ss_cold; do $(SIM) bootswitch_stress --corner $$corner; done
	$(SIM) bootswitch_ron --corner ss_cold

review-cp: all
	for corner in tt ss_cold ff_hot; do $(SIM) cp_units --corner $$corner; done

review-trim: all
	$(SIM) trim_range --corner tt

review-dc: all
	for corner in tt ss_cold ff_hot; do $(SIM) adc_dc --corner $$corner; done

review-sine: all
	$(SIM) adc_sine --corner tt

review-comparator: all
	for corner in ss_cold tt ff_hot; do $(SIM) comp_residue --corner $$corner; done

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

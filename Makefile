# agasar build

SHELL := /bin/bash
export PDK ?= ihp-sg13g2
PYTHON ?= python3
BUILD := build
CELLS := bootswitch cdac cdac_driver comparator vref_decap

XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory'

.PHONY: all netlists test clean

all: netlists

netlists: $(CELLS:%=$(BUILD)/netlist/%.spice)

# Netlist one leaf cell and the subcells under it
$(BUILD)/netlist/%.spice: xschem/%.sch $(wildcard xschem/*.sch xschem/*.sym)
	@mkdir -p $(@D) $(HOME)/.xschem
	$(XSCHEM) -o $(abspath $(@D)) -N $(@F) $<
	@grep -q '^\.subckt $*\b' $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }

test:
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf $(BUILD)

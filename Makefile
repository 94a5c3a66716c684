PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/netlist/%.spice)
export PDK_ROOT

.PHONY: all deps netlist main test pytest guards check-clockgen signoff clean

all: main

netlist: $(NETLISTS)

# xschem comments out the top .subckt unless top_is_subckt is set, and exits 0 on a missing symbol
build/netlist/%.spice: cells/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -o $(@D) -N $(@F) $<
	@grep -qi '^\.subckt $*\b' $@ || { echo "$@: no .subckt $*"; rm -f $@; exit 1; }
	@! grep -n 'IS MISSING' $@ || { rm -f $@; exit 1; }

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy scipy matplotlib pytest

main: deps netlist
	$(PYTHON) -m hokfilt.run response thd --corner tt
	$(PYTHON) -m hokfilt.plot

test: deps netlist pytest guards signoff

pytest:
	$(PYTHON) -m pytest -q tests

guards: netlist
	$(PYTHON) -m hokfilt.guards

check-clockgen: netlist
	$(PYTHON) -m hokfilt.guards clockgen

signoff: netlist
	signoff run signoff/hokfilt.toml
	@echo "open items (signoff/pending):"
	@grep -v '^\s*#' signoff/pending

clean:
	rm -rf build

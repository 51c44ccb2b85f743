# hyaxbandpa build and checks

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
LEAF_CELLS := driver_core power_core detector threshold_select comparator
NETLISTS := $(LEAF_CELLS:%=build/netlist/%.spice)
CONFIG := signoff/hyaxbandpa.toml

.PHONY: all netlist test signoff pending check main plots clean

all: netlist

netlist: $(NETLISTS)

# xschem needs its user folder, and undo in memory when several start at once
build/netlist/%.spice: design/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) -o $(abspath $(@D)) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' $<
	@grep -q '^\.subckt $*' $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }

test:
	python3 -m pytest -q tests

signoff: netlist
	signoff run $(CONFIG)

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# whole circuit at typical: 0 dBm tone, enables, clock and comparator
main: netlist
	signoff sim $(CONFIG) top --corner tt

check: netlist test
	signoff run $(CONFIG); status=$$?; $(MAKE) --no-print-directory pending; exit $$status

# README plots from the last signoff run; RUN names that run in the titles
plots:
	python3 doc/plots.py build/signoff/hyaxbandpa "$(RUN)"

clean:
	rm -rf build

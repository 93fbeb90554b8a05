# Mikstak build, benches and tests

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/mikstak.toml
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc

CELLS := tx_series_arm tx_shunt_arm rx_series_arm rx_shunt_arm dc_block \
         mid_divider level_shifter supply_good
NETLISTS := $(CELLS:%=build/netlist/%.spice) build/netlist/seq_bbm.spice
BENCHES := sp_tx sp_rx p1db harm stress deadtime settle power mismatch seq_sim

.PHONY: all netlist bench test clean
all: netlist bench

include logic/seq.mk

# LEAF CELLS
netlist: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist
	xschem -q -x -n -s --rcfile $(XSCHEMRC) --tcl "set top_is_subckt 1" \
	  -o build/netlist -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "netlist: $@ holds no subckt $*" >&2; rm -f $@; exit 1; }

# EACH BENCH AT TT
bench: netlist seq
	@set -e; for b in $(BENCHES); do \
	  echo "== $$b"; $(SIGNOFF) sim $(CONFIG) $$b --corner tt; done

# TESTS AND THE WHOLE SIGN-OFF
test: netlist seq
	$(PYTHON) -m pytest -q tests
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build

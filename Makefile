#-----------------------------------------------------------------------
# Makefile  Nesqo build, benches and checks
#-----------------------------------------------------------------------

CELLS     := nesqo_pair nesqo_follower nesqo_var nesqo_band nesqo_tail nesqo_buf
XSCHEMRC  := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
NETLISTS  := $(CELLS:%=build/xschem/%.spice)
CONFIG    := signoff/nesqo.toml
PYTHON    ?= python3
CORNER    ?= tt

.PHONY: all netlist osc tune startup push pn stress test check clean

all: netlist

#-----------------------------------------------------------------------
# Netlists of the xschem leaf cells
#-----------------------------------------------------------------------
# Each run gets its own undo buffer in memory, because xschem runs that
# start within one second can otherwise exit with no netlist.
netlist: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1' \
	  --rcfile $(XSCHEMRC) -o build/xschem $< >build/xschem/$*.log 2>&1
	@grep -q "^.subckt $* " $@ || { echo "netlist of $* is missing or cut off"; exit 1; }

#-----------------------------------------------------------------------
# One bench at one corner
#-----------------------------------------------------------------------
osc tune startup push pn stress: netlist
	signoff sim $(CONFIG) $@ --corner $(CORNER)

#-----------------------------------------------------------------------
# Tests and sign-off
#-----------------------------------------------------------------------
test:
	$(PYTHON) -m pytest -q tests

check: netlist test
	@status=0; for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	  signoff run $$config || status=1; \
	done; \
	echo; echo "Pending rows (signoff/pending):"; cat signoff/pending; exit $$status

clean:
	rm -rf build

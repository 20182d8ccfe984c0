#-----------------------------------------------------------------------
# Makefile  Nesqo build, benches and checks
#-----------------------------------------------------------------------

CELLS     := nesqo_pair nesqo_follower nesqo_var nesqo_band nesqo_tail nesqo_buf
XSCHEMRC  := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
NETLISTS  := $(CELLS:%=build/xschem/%.spice)
CONFIG    := signoff/nesqo.toml
PYTHON    ?= python3
CORNER    ?= tt
SAMPLES   ?= 0

# bench scripts import the measurement package from this tree
export PYTHONPATH := $(CURDIR)$(if $(PYTHONPATH),:$(PYTHONPATH))

.PHONY: all pydeps netlist osc tune startup startup_edge skew push pn stress power_sch model cosim logic blocks crossings layout layout-plot datasheet-plots flow test check clean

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
# Python packages of the bench scripts
#-----------------------------------------------------------------------
pydeps:
	@$(PYTHON) -c 'import numpy' 2>/dev/null || { \
	  echo "$(PYTHON) lacks numpy: pip install numpy pytest (or run .ci/run)"; exit 1; }

#-----------------------------------------------------------------------
# One bench at one corner
#-----------------------------------------------------------------------
# The core is simulated from its extraction, so every bench needs the layout.
osc tune startup startup_edge skew push pn stress power_sch model cosim: pydeps netlist layout
	signoff sim $(CONFIG) $@ --corner $(CORNER) --samples $(SAMPLES)

# control logic testbenches in Icarus, which need no netlist or layout
logic:
	signoff sim $(CONFIG) $@ --corner tt

# block benches at tt, each in its own run folder two levels down, with
# the models of $(PDK_ROOT) written into the folder's corner.spice
BLOCKS := $(basename $(notdir $(wildcard benches/blocks/*.sp)))

blocks: netlist
	@for bench in $(BLOCKS); do \
	  mkdir -p build/block_$$bench; \
	  $(PYTHON) benches/crossings.py corner tt >build/block_$$bench/corner.spice || exit 1; \
	  (cd build/block_$$bench && ngspice -b ../../benches/blocks/$$bench.sp >$$bench.log 2>&1) \
	    || { echo "$$bench failed, see build/block_$$bench/$$bench.log"; exit 1; }; \
	  echo "$$bench: build/block_$$bench/$$bench.log"; \
	done

# Block benches and osc where the corner ranges cross, outside CI; the
# table goes to build/crossings/table.txt.
crossings: pydeps netlist
	$(PYTHON) benches/crossings.py run

#-----------------------------------------------------------------------
# Drawn core
#-----------------------------------------------------------------------
# The schematic that LVS reads is the core's SPICE over its leaf cells;
# the project's extraction is Magic's netlist with each device's fingers
# merged back into one instance and the capacitors of the .ext files.
MAGICRC    := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CORE_CELLS := nesqo_pair nesqo_follower nesqo_var nesqo_band nesqo_tail
MAGIC      := magic -dnull -noconsole -rcfile $(MAGICRC)

layout: build/layout/nesqo_core.gds build/layout/nesqo_core.spice build/layout/nesqo_core_merged.spice

build/layout/nesqo_core.gds: layout/nesqo_core.tcl
	@mkdir -p build/layout
	cd build/layout && rm -f *.mag *.ext && $(MAGIC) ../../layout/nesqo_core.tcl >magic.log 2>&1
	@test -s $@ || { echo "Magic wrote no GDS, see build/layout/magic.log"; exit 1; }

build/layout/nesqo_core.spice: $(CORE_CELLS:%=build/xschem/%.spice) spice/nesqo_core.spice
	cat $^ >$@

build/layout/nesqo_core_magic.spice: build/layout/nesqo_core.gds layout/extract.tcl
	cd build/layout && $(MAGIC) ../../layout/extract.tcl >extract.log 2>&1
	@test -s $@ || { echo "Magic wrote no netlist, see build/layout/extract.log"; exit 1; }

# doc/layout.png is committed; this target is its generator
layout-plot: build/layout/nesqo_core.gds layout/plot.py
	$${PYTHON_EXE:-$(PYTHON)} layout/plot.py $< doc/layout.png

# The merged netlist is kept only if every net's capacitance matches the
# .ext files read by a separate reader.
build/layout/nesqo_core_merged.spice: build/layout/nesqo_core_magic.spice layout/merge_fingers.py layout/ext_totals.py
	$(PYTHON) layout/merge_fingers.py nesqo_core $< build/layout $@
	$(PYTHON) layout/ext_totals.py build/layout nesqo_core $@ || { rm -f $@; exit 1; }

#-----------------------------------------------------------------------
# Control logic through the stock ORFS flow
#-----------------------------------------------------------------------
flow:
	SIGNOFF_DIR=build/flow flow/run.sh

#-----------------------------------------------------------------------
# Tests and sign-off
#-----------------------------------------------------------------------
test: pydeps
	@$(PYTHON) -c 'import pytest' 2>/dev/null || { echo "$(PYTHON) lacks pytest: pip install pytest"; exit 1; }
	$(PYTHON) -m pytest -q tests

check: netlist layout test
	@status=0; for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	  signoff run $$config || status=1; \
	done; \
	echo; echo "Pending rows (signoff/pending):"; cat signoff/pending; exit $$status

# Datasheet curves from the benches of a signoff run (make check), written
# into doc/ beside the datasheet
RUN ?= build/signoff/nesqo/spec

datasheet-plots: pydeps
	$(PYTHON) doc/plots.py $(RUN) doc

clean:
	rm -rf build

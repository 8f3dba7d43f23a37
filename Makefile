PDK_ROOT ?= /opt/pdk
export PDK_ROOT
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
KIT_SPICE := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
PYTHON ?= python3

LEAVES := clkgen doubler reservoir divider comp rowdrv pdsw lsup lsdn lgate
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
SEQ := build/seq/benlift_seq.spice

.PHONY: all deps netlists seq test logic-test top spread clean

all: netlists seq

netlists: $(NETLISTS)

# xschem needs its own folder under HOME, and runs started together need undo in memory
build/xschem/%.spice: xschem/%.sch $(wildcard xschem/*.sym) $(wildcard xschem/*.sch)
	@mkdir -p $(dir $@) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; append XSCHEM_LIBRARY_PATH :$(CURDIR)/xschem' \
	  -o $(CURDIR)/build/xschem $< >build/xschem/$*.log 2>&1
	@test -s $@ || { cat build/xschem/$*.log; echo "xschem wrote no netlist for $*"; exit 1; }

seq: $(SEQ)

$(SEQ): logic/benlift_seq.sv logic/synth.ys logic/map.tcl logic/to_spice.py
	@mkdir -p build/seq
	TMPDIR=/tmp yosys -q -l build/seq/synth.log -s logic/synth.ys
	$(PYTHON) logic/to_spice.py build/seq/benlift_seq.json $(KIT_SPICE) $@

logic-test:
	$(MAKE) -C logic test

deps:
	$(PYTHON) -m pip install -q -r requirements.txt

test: deps all logic-test
	$(PYTHON) -m pytest -q tests

# the main job: the whole macro from power-down at the typical corner, and its plot
top: deps all
	signoff sim signoff/benlift.toml top --corner tt --samples 0
	$(PYTHON) doc/plot_top.py build/signoff/benlift.sim.top/spec/top/tt/top.dat doc/top_tt.png

# trip spread of the divider and comparator, 30 mismatch samples a corner, outside CI
SPREAD_CORNERS := tt ss_cold ff_hot
spread: netlists
	@rm -rf build/spread
	for corner in $(SPREAD_CORNERS); do \
	  signoff sim signoff/benlift.toml spread --corner $$corner --samples 30 || exit 1; \
	  mkdir -p build/spread/$$corner && cp -r build/signoff/benlift.sim.spread/spec/spread build/spread/$$corner/; \
	done
	$(PYTHON) doc/spread.py build/spread doc/regulation-spread.md $(SPREAD_CORNERS)

clean:
	rm -rf build

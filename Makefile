PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
KIT_SPICE := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
PYTHON ?= python3

LEAVES := clkgen doubler reservoir divider comp rowdrv pdsw lsup lsdn lgate
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
SEQ := build/seq/benlift_seq.spice

.PHONY: all netlists seq test logic-test top plots clean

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

$(SEQ): logic/benlift_seq.sv logic/synth.ys logic/to_spice.py
	@mkdir -p build/seq
	TMPDIR=/tmp yosys -q -l build/seq/synth.log -s logic/synth.ys
	$(PYTHON) logic/to_spice.py build/seq/benlift_seq.json $(KIT_SPICE) $@

logic-test:
	$(MAKE) -C logic test

test: all logic-test
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build

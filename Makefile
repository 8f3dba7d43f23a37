PDK_ROOT ?= /opt/pdk
export PDK_ROOT
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
KIT_SPICE := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
PYTHON ?= python3

LEAVES := clkgen doubler reservoir divider comp rowdrv pdsw lsup lsdn lgate
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
SEQ := build/seq/benlift_seq.spice
COSIM := build/seq/benlift_seq_cosim.vvp
KIT_VERILOG := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog

.PHONY: all deps netlists seq layout test logic-test top spread crossings wake-slow-hot clean

all: netlists seq layout build/top_save.spice

# the top bench saves every node of the macro's devices, the doubler's as extracted
build/top_save.spice: benches/save_nodes.py benches/measure_top.py spice/benlift.spice $(NETLISTS) build/extracted/doubler_nf.spice
	$(PYTHON) benches/save_nodes.py $@ spice/benlift.spice $(filter-out build/xschem/doubler.spice,$(NETLISTS)) build/extracted/doubler_nf.spice

netlists: $(NETLISTS)

# xschem needs its own folder under HOME, and runs started together need undo in memory
build/xschem/%.spice: xschem/%.sch $(wildcard xschem/*.sym) $(wildcard xschem/*.sch)
	@mkdir -p $(dir $@) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; append XSCHEM_LIBRARY_PATH :$(CURDIR)/xschem' \
	  -o $(CURDIR)/build/xschem $< >build/xschem/$*.log 2>&1
	@test -s $@ || { cat build/xschem/$*.log; echo "xschem wrote no netlist for $*"; exit 1; }

seq: $(SEQ) $(COSIM)

$(SEQ): logic/benlift_seq.sv logic/synth.ys logic/map.tcl logic/to_spice.py
	@mkdir -p build/seq
	TMPDIR=/tmp yosys -q -l build/seq/synth.log -s logic/synth.ys
	$(PYTHON) logic/to_spice.py build/seq/benlift_seq.json $(KIT_SPICE) $@

# the gate netlist on the kit's cell models, for d_cosim in the long benches
$(COSIM): $(SEQ) logic/benlift_seq_cosim.v
	iverilog -g2012 -Wno-timescale -o $@ -s benlift_seq_cosim \
	  $(KIT_VERILOG)/sg13g2_stdcell.v $(KIT_VERILOG)/sg13g2_udp.v build/seq/benlift_seq.v logic/benlift_seq_cosim.v \
	  >build/seq/cosim.log 2>&1 || { cat build/seq/cosim.log; exit 1; }

layout: build/layout/doubler.gds build/extracted/doubler_nf.spice

# Magic's extraction (signoff extract), with the fingers of each device joined as in the schematic: the netlist that
# the macro's benches simulate for the doubler
build/extracted/doubler_nf.spice: build/layout/doubler.gds layout/merge_fingers.py build/xschem/doubler.spice
	signoff extract signoff/doubler.toml doubler >build/extract.log 2>&1 || { cat build/extract.log; exit 1; }
	$(PYTHON) layout/merge_fingers.py build/extracted/doubler.spice >$@.tmp && mv $@.tmp $@

build/layout/doubler.gds: layout/doubler.tcl
	@rm -rf build/layout && mkdir -p build
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc $< </dev/null >build/layout.log 2>&1
	@test -s $@ -a -s build/layout/doubler.mag || { tail -20 build/layout.log; echo "magic wrote no layout"; exit 1; }

# the logic bench as signoff runs it, both counts zero
logic-test:
	@mkdir -p build
	sh logic/bench.sh >build/logic-test.txt
	@cat build/logic-test.txt
	@grep -qx 'fails = 0' build/logic-test.txt && grep -qx 'x_outputs = 0' build/logic-test.txt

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
SPREAD_JOBS := 3
spread: netlists
	@rm -rf build/spread
	for corner in $(SPREAD_CORNERS); do \
	  signoff sim signoff/benlift.toml spread --corner $$corner --samples 30 -j $(SPREAD_JOBS) || exit 1; \
	  mkdir -p build/spread/$$corner && cp -r build/signoff/benlift.sim.spread/spec/spread build/spread/$$corner/; \
	done
	$(PYTHON) doc/spread.py build/spread doc/regulation-spread.md $(SPREAD_CORNERS)

# block benches once at each crossing of the ranges, outside CI
CROSS_BENCHES := clkgen doubler comp rowdrv pd wake spread top
CROSS_JOBS := 3
CROSS_CORNERS := ss_hivdd_cold ff_lovdd_hot ss_lovdd_hot ff_hivdd_cold ss_bcs ff_wcs
crossings: netlists seq
	@rm -rf build/crossings && mkdir -p build/crossings
	for bench in $(CROSS_BENCHES); do for corner in $(CROSS_CORNERS); do \
	  echo "$$bench $$corner"; done; done | xargs -P $(CROSS_JOBS) -n 2 sh -c \
	  'signoff sim crossings/crossings.toml $$0 --corner $$1 --samples 0 -j 1 --out build/crossings/$$0-$$1 >build/crossings/$$0-$$1.txt 2>&1; true'
	$(PYTHON) doc/crossings.py build/crossings crossings/crossings.toml doc/crossings.md "$(CROSS_BENCHES)" "$(CROSS_CORNERS)"

# wake-up of the whole macro over ten mismatch samples at ss, 1.71 V, 85 C, outside CI
WAKE_CORNER := ss_lovdd_hot
WAKE_SAMPLES := 10
WAKE_JOBS := 3
# the commit is taken before the runs, so a commit made while they run is not credited with them
wake-slow-hot: all
	tree=$$(git rev-parse --short HEAD)$$(git diff --quiet HEAD || echo ' with uncommitted changes'); \
	signoff sim crossings/crossings.toml top --corner $(WAKE_CORNER) --samples $(WAKE_SAMPLES) -j $(WAKE_JOBS) \
	  --out build/wake-slow-hot >build/wake-slow-hot.log 2>&1 || { tail -20 build/wake-slow-hot.log; exit 1; }; \
	$(PYTHON) doc/wake_samples.py build/wake-slow-hot $(WAKE_CORNER) doc/wake-slow-hot.md "make wake-slow-hot" "$$tree"

clean:
	rm -rf build

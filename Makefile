# Sonzero build and sign-off

CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
BENCH ?= loop
CORNER ?= tt
PYTHON_EXE ?= python3
BLOCKS := ota_core trim_dac comparator input_switch feedback bias
# The kit's PCell library writes preprocessed copies of its modules into the temporary folder, under
# fixed names; each checkout gets its own, so that copies drawing at once (the faults) do not collide.
DRAW := TMPDIR=$(CURDIR)/build/tmp KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(PYTHON_EXE)

.PHONY: all build rtl netlist layout test signoff sim clean

all: signoff

build: netlist rtl layout

# regular netlists typed out by their scripts, committed beside them
netlist: netlist/trim_dac.spice netlist/feedback.spice

netlist/%.spice: netlist/%.py
	python3 $<

# every drawn block, from the sizes and devices in its netlist; always redrawn (seconds), so that
# a fault's patched netlist or script reaches the GDS (build = "make layout")
layout: netlist
	mkdir -p build/gds build/tmp
	for block in $(BLOCKS); do $(DRAW) layout/$$block.py || exit 1; done
	$(MAKE) lean

# Each block's extraction from its own configuration, and a copy without its shorted dummies that
# signoff/sonzero.toml simulates (its key extracted); the blocks' own configurations keep Magic's.
.PHONY: lean
lean:
	for block in $(BLOCKS); do signoff extract signoff/$$block.toml $$block || exit 1; done
	python3 layout/lean.py build/extracted build/lean $(BLOCKS)

# picture of the drawn blocks for the documentation, committed; not part of make test
.PHONY: layout-png
layout-png: layout
	$(PYTHON_EXE) doc/plot_layout.py 1100

rtl: build/cal_cosim.so

# The clock gate's model comes from the kit's Verilog library, read with -v so that only the cells
# in use are built. Verilator ignores the cells' specify blocks, and --timescale gives our own
# modules a time unit, as the kit's have one. vlnggen names its output after the first argument
# ending in .v, here the kit's UDP file, and we rename it. ngspice exits 0 even when vlnggen stops
# on an error, so the final mv is what fails the rule then.
KIT_VERILOG := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog

build/cal_cosim.so: rtl/cal_cosim.sv rtl/cal_ctrl.sv
	rm -rf build/vlnggen
	mkdir -p build/vlnggen
	cd build/vlnggen && ngspice -n vlnggen -- --top-module cal_cosim -Wno-SPECIFYIGN --timescale 1ns/1ps \
	  $(abspath $^) -v $(KIT_VERILOG)/sg13g2_udp.v -v $(KIT_VERILOG)/sg13g2_stdcell.v
	mv build/vlnggen/sg13g2_udp.so $@

# Every configuration, whole, in two lanes: the whole circuit on three quarters of the cores in use, and the
# drawn blocks one after another on the rest, so that neither lane's long last runs leave cores idle.
# Each run's output is printed after both lanes have ended; the last line of each is its verdict.
# The open items of signoff/pending follow, whatever the verdicts.
# Three eighths of the cores run at once: with all eight of an 8-core machine busy, a `chopped` run
# took 87 to 110 CPU-seconds against 71 to 83 with four at once and 62 with three.
CORES := $(shell echo $$(( $$(nproc) * 3 / 8 > 1 ? $$(nproc) * 3 / 8 : 1 )))
WHOLE_CORES := $(shell echo $$(( $(CORES) * 3 / 4 > 1 ? $(CORES) * 3 / 4 : 1 )))
BLOCK_CORES := $(shell echo $$(( $(CORES) / 4 > 1 ? $(CORES) / 4 : 1 )))
BLOCK_CONFIGS := $(filter-out signoff/sonzero.toml,$(CONFIGS))

signoff: build
	@mkdir -p build/logs; rm -f build/logs/*.status; \
	run() { name=$$(basename $$1 .toml); signoff run -j $$2 $$1 > build/logs/$$name.log 2>&1; echo $$? > build/logs/$$name.status; }; \
	run signoff/sonzero.toml $(WHOLE_CORES) & \
	for config in $(BLOCK_CONFIGS); do run $$config $(BLOCK_CORES); done; wait; \
	status=0; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  cat build/logs/$$name.log; \
	  test "$$(cat build/logs/$$name.status 2> /dev/null)" = 0 || status=1; \
	  test -f build/signoff/$$name/spec/table.md && cat build/signoff/$$name/spec/table.md; \
	done; \
	echo "Open items (signoff/pending):"; sed '/^#/d; /^[[:space:]]*$$/d' signoff/pending || status=1; \
	exit $$status

# what CI runs; rules and signoff in one make, so that the blocks are drawn once for both
test: build
	python3 -m pytest -q tests
	$(MAKE) rules signoff

# one bench at one corner while designing: make sim BENCH=loop CORNER=tt
sim: build
	signoff sim signoff/sonzero.toml $(BENCH) --corner $(CORNER)

# the crossings of the supply, temperature and process ranges, outside CI. They run in a scratch
# copy of the sonzero configuration whose limits carry the extra corners of benches/crossings.toml.
# The chopped mode runs two mismatch seeds at each crossing, the other benches as their rows ask.
CROSSINGS := slow_cold_hv,fast_hot_lv,sf_cold,sf_hot,fs_cold,fs_hot,fast_mos_slow_passives,fast_hot_hv
CROSSING_BENCHES ?= loop trim closed_loop calibration offset_held power_down
.PHONY: crossings
crossings: build
	mkdir -p build/crossings
	sed 's#^include = .*#include = "build/crossings/crossings.limits.toml"#' signoff/sonzero.toml > build/crossings/crossings.toml
	cat signoff/sonzero.limits.toml benches/crossings.toml > build/crossings/crossings.limits.toml
	status=0; \
	signoff sim build/crossings/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) -j 7 || status=1; \
	signoff sim build/crossings/crossings.toml chopped --corner $(CROSSINGS) --samples 2 -j 7 || status=1; \
	exit $$status

# the calibration logic's testbenches in Icarus, and the stock OpenROAD flow on cal_ctrl
.PHONY: logic flow
logic:
	benches/logic.sh

flow:
	flow/run.sh

# the datasheet's curves from a run of signoff/sonzero.toml, committed; not part of make test
.PHONY: datasheet-png
datasheet-png:
	python3 doc/plot_datasheet.py build/signoff/sonzero $$(git rev-parse --short HEAD)

# the input pair's flicker from seeded sources, one transient per mode on two cores (30 min), outside CI
FLICKER := build/flicker_transient
.PHONY: flicker-transient
flicker-transient:
	rm -rf $(FLICKER)
	python3 benches/flicker_pwl.py $(FLICKER)
	cd $(FLICKER)/straight && ngspice -b run.sp > run.log 2>&1 & straight=$$!; \
	cd $(FLICKER)/chopped && ngspice -b run.sp > run.log 2>&1; chopped=$$?; \
	wait $$straight && test $$chopped = 0
	python3 benches/flicker_spectrum.py $(FLICKER) --plot doc/flicker_transient.png

# the kit's rules LU.b and wide-metal spacing, measured on every drawn block
.PHONY: rules
rules: layout
	for block in $(BLOCKS); do echo "$$block:"; $(PYTHON_EXE) layout/rules.py build/gds/$$block.gds || exit 1; done

clean:
	rm -rf build

# Sonzero build and sign-off

CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
BENCH ?= loop
CORNER ?= tt

.PHONY: all build rtl netlist test signoff sim clean

all: signoff

build: netlist rtl

netlist: netlist/trim_dac.spice

netlist/trim_dac.spice: netlist/trim_dac.py
	python3 $<

rtl: build/cal_cosim.so

# vlnggen names its output after the first argument ending in .v, so with .sv
# sources it writes a bare ".so", which we rename. ngspice exits 0 even when
# vlnggen stops on an error, so the final mv is what fails the rule then.
build/cal_cosim.so: rtl/cal_cosim.sv rtl/cal_ctrl.sv
	rm -rf build/vlnggen
	mkdir -p build/vlnggen
	cd build/vlnggen && ngspice -n vlnggen -- --top-module cal_cosim $(abspath $^)
	mv build/vlnggen/.so $@

# every configuration, whole; the last line of each run is its verdict
signoff: build
	@status=0; for config in $(CONFIGS); do \
	  signoff run $$config || status=1; \
	  test -f build/signoff/$$(basename $$config .toml)/spec/table.md && cat build/signoff/$$(basename $$config .toml)/spec/table.md; \
	done; exit $$status

# what CI runs
test: build
	python3 -m pytest -q tests
	$(MAKE) signoff

# one bench at one corner while designing: make sim BENCH=loop CORNER=tt
sim: build
	signoff sim signoff/sonzero.toml $(BENCH) --corner $(CORNER)

clean:
	rm -rf build

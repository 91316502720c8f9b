# ------------------------------------------------------------------------
# Makefile  build and test targets of the converter
# ------------------------------------------------------------------------

BUILD      := build
RTL        := rtl/jabsar_sar.sv
RTL_COSIM  := rtl/jabsar_sar_cosim.sv
LIBRARY    := $(BUILD)/jabsar_sar.so
RTL_BENCH  := tests/rtl/jabsar_sar_tb.sv
COSIM_DECK := tests/cosim/jabsar_sar_cosim.sp

.PHONY: all cosim layout layout-plot convert crossings test test-python test-rtl test-cosim clean

all: cosim layout

# ------------------------------------------------------------------------
# Main job: the eight held inputs on transistors at typical
# ------------------------------------------------------------------------

convert: cosim
	signoff sim signoff/jabsar.toml converter --corner tt

# Each block's shortest bench at the crossings of the supply, temperature
# and passive ranges, outside CI. Writes doc/crossings.rst, failures too.
crossings: cosim layout
	crossings/run_crossings.sh

# ------------------------------------------------------------------------
# Controller library for d_cosim
# ------------------------------------------------------------------------

cosim: $(LIBRARY)

# vlnggen names its library after the first .v source and finds none among
# .sv files, so whatever .so it leaves is renamed. The work folder starts
# empty because vlnggen refuses to run beside an inputs.h that a failed run
# can leave.
$(LIBRARY): $(RTL_COSIM) $(RTL)
	rm -rf $(BUILD)/cosim
	mkdir -p $(BUILD)/cosim
	cd $(BUILD)/cosim && ngspice vlnggen -- --top-module jabsar_sar_cosim \
	    $(abspath $(RTL_COSIM) $(RTL)) > vlnggen.log 2>&1 < /dev/null
	@library=$$(find $(BUILD)/cosim -maxdepth 1 -name '*.so'); \
	if [ -z "$$library" ]; then cat $(BUILD)/cosim/vlnggen.log; exit 1; fi; \
	mv "$$library" $@

# ------------------------------------------------------------------------
# Comparator core layout
# ------------------------------------------------------------------------

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT  := $(BUILD)/layout/jabsar_comparator.gds

layout: $(LAYOUT)

$(LAYOUT): layout/jabsar_comparator.tcl
	rm -rf $(BUILD)/layout
	mkdir -p $(BUILD)/layout
	cd $(BUILD)/layout && magic -dnull -noconsole -rcfile $(MAGICRC) \
	    $(abspath layout/jabsar_comparator.tcl) > magic.log 2>&1 < /dev/null
	@test -s $@ || { cat $(BUILD)/layout/magic.log; exit 1; }

# The plot is committed, so it is remade by hand after a layout change.
layout-plot: $(LAYOUT)
	klayout -zz -r layout/plot_layout.py -rd gds=$(LAYOUT) \
	    -rd png=doc/jabsar_comparator_layout.png

# ------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------

# read_slang turns an incomplete always_comb into a loop rather than a latch,
# so the synthesis check asserts both a clean check and no latch cell.
test-rtl: $(RTL_BENCH) $(RTL)
	mkdir -p $(BUILD)/rtl
	iverilog -g2012 -Wall -Wno-timescale -o $(BUILD)/rtl/jabsar_sar_tb.vvp $(RTL_BENCH) $(RTL)
	vvp -n $(BUILD)/rtl/jabsar_sar_tb.vvp
	verilator --lint-only -Wall $(RTL)
	verilator --lint-only -Wall --top-module jabsar_sar_cosim $(RTL_COSIM) $(RTL)
	yosys -q -p "read_slang $(RTL); synth -top jabsar_sar; check -assert; select -assert-none t:\$$*latch* t:\$$_DLATCH*"

test: test-python test-rtl test-cosim

test-python:
	python3 -m pytest -q tests

test-cosim: $(LIBRARY)
	tests/cosim/run_cosim.sh $(COSIM_DECK)

clean:
	rm -rf $(BUILD)/layout $(BUILD)/cosim $(BUILD)/rtl $(BUILD)/cosim_test.log $(LIBRARY)

# ------------------------------------------------------------------------
# Makefile  build and test targets of the converter
# ------------------------------------------------------------------------

BUILD      := build
RTL        := rtl/jabsar_sar.sv rtl/jabsar_clock_gate.sv
RTL_COSIM  := rtl/jabsar_sar_cosim.sv
LIBRARY    := $(BUILD)/jabsar_sar.so
RTL_BENCH  := tests/rtl/jabsar_sar_tb.sv
COSIM_DECK := tests/cosim/jabsar_sar_cosim.sp

.PHONY: all cosim layout layout-plot convert convert-split crossings linearity sine datasheet-plots test test-python \
        test-rtl test-cosim clean

all: cosim layout

# ------------------------------------------------------------------------
# Main job: the eight held inputs on transistors at typical, either DAC
# ------------------------------------------------------------------------

convert: cosim
	signoff sim signoff/jabsar.toml converter --corner tt

convert-split: cosim layout
	signoff sim signoff/jabsar_split.toml converter --corner tt

# Each block's shortest bench at the crossings of the supply, temperature
# and passive ranges, outside CI, for both DAC variants. Writes
# doc/crossings.rst and doc/crossings_split.rst, failures too.
crossings: cosim layout
	crossings/run_crossings.sh crossings/crossings.toml doc/crossings.rst
	crossings/run_crossings.sh crossings/crossings_split.toml doc/crossings_split.rst va_leak

# The model's DNL, INL and spectrum at every corner, from block runs at
# that corner, outside CI, for both DAC variants. Writes doc/linearity.rst
# and doc/linearity_split.rst, failures too.
linearity: cosim layout
	python3 model/record_linearity.py
	python3 model/record_linearity.py signoff/jabsar_split.toml doc/linearity_split.rst build/linearity_split

# A coherent sine of 64 words on transistors at tt, each word from reset in
# its own run, eight runs at a time, beside the model on the same words,
# outside CI, for both DAC variants. Writes doc/sine.rst and
# doc/datasheet_sine.png, failures too.
sine: cosim layout
	python3 sine/record_sine.py

# ------------------------------------------------------------------------
# Datasheet curves
# ------------------------------------------------------------------------

DATASHEET := $(BUILD)/datasheet

# The plots are committed, so they are remade by hand after a design change.
datasheet-plots: linearity
	rm -rf $(DATASHEET)
	signoff sim signoff/jabsar.toml preamp --corner tt --out $(DATASHEET)/preamp
	signoff sim signoff/jabsar.toml resolve --corner tt --out $(DATASHEET)/resolve
	seed=$$(sed -n 's/^worst_seed = //p' $(BUILD)/linearity/tt/spec/model/tt/command.log); \
	split=$$(sed -n 's/^worst_seed = //p' $(BUILD)/linearity_split/tt/spec/model/tt/command.log); \
	python3 doc/plot_datasheet.py \
	    --codes $(BUILD)/linearity/tt/spec/model/tt/model/seed$$seed.codes \
	    --linearity $(BUILD)/linearity/tt.linearity.csv \
	    --split-codes $(BUILD)/linearity_split/tt/spec/model/tt/model/seed$$split.codes \
	    --split-linearity $(BUILD)/linearity_split/tt.linearity.csv \
	    --preamp $(DATASHEET)/preamp/spec/preamp/tt/preamp_step_pos.dat \
	    --recovery $(DATASHEET)/resolve/spec/resolve/tt/recovery.dat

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
# Layouts: comparator core and the split variant's cells
# ------------------------------------------------------------------------

MAGICRC     := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT      := $(BUILD)/layout/jabsar_comparator.gds
SPLIT_ARRAY := $(BUILD)/layout/jabsar_split_array.gds
SPLIT_CELLS := $(SPLIT_ARRAY) $(BUILD)/layout/jabsar_split_dac.gds \
               $(BUILD)/layout/jabsar_split_sampler.gds $(BUILD)/layout/jabsar_split_timing.gds

layout: $(LAYOUT) $(SPLIT_CELLS)

# Every layout shares build/layout, so each rule removes only its own files.
$(LAYOUT): layout/jabsar_comparator.tcl layout/draw.tcl
	rm -f $@ $(BUILD)/layout/magic.log
	mkdir -p $(BUILD)/layout
	cd $(BUILD)/layout && magic -dnull -noconsole -rcfile $(MAGICRC) \
	    $(abspath layout/jabsar_comparator.tcl) > magic.log 2>&1 < /dev/null
	@test -s $@ || { cat $(BUILD)/layout/magic.log; exit 1; }

$(BUILD)/layout/jabsar_split_%.gds: layout/jabsar_split_%.tcl layout/draw.tcl
	rm -f $@ $(BUILD)/layout/jabsar_split_$*.log
	mkdir -p $(BUILD)/layout
	cd $(BUILD)/layout && magic -dnull -noconsole -rcfile $(MAGICRC) \
	    $(abspath $<) > jabsar_split_$*.log 2>&1 < /dev/null
	@test -s $@ || { cat $(BUILD)/layout/jabsar_split_$*.log; exit 1; }

# The plots are committed, so they are remade by hand after a layout change.
layout-plot: $(LAYOUT) $(SPLIT_CELLS)
	for gds in $^; do \
	    klayout -zz -r layout/plot_layout.py -rd gds=$$gds \
	        -rd png=doc/$$(basename $$gds .gds)_layout.png || exit 1; \
	done

# ------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------

# read_slang turns an incomplete always_comb into a loop rather than a latch,
# so the synthesis check asserts both a clean check and no latch cell. With
# SYNTHESIS defined the clock gate is the kit's latch cell, which the liberty
# file declares as a blackbox, so it is not counted as an inferred latch.
CELL_LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

test-rtl: $(RTL_BENCH) $(RTL)
	mkdir -p $(BUILD)/rtl
	iverilog -g2012 -Wall -Wno-timescale -o $(BUILD)/rtl/jabsar_sar_tb.vvp $(RTL_BENCH) $(RTL)
	vvp -n $(BUILD)/rtl/jabsar_sar_tb.vvp
	verilator --lint-only -Wall $(RTL)
	verilator --lint-only -Wall --top-module jabsar_sar_cosim $(RTL_COSIM) $(RTL)
	verilator --lint-only -Wall --top-module jabsar_model model/jabsar_model.sv $(RTL)
	yosys -q -p "read_liberty -lib $(CELL_LIBERTY); read_slang -D SYNTHESIS $(RTL); synth -top jabsar_sar; \
	    check -assert; select -assert-none t:\$$*latch* t:\$$_DLATCH*"

test: test-python test-rtl test-cosim

test-python:
	python3 -m pytest -q tests

test-cosim: $(LIBRARY)
	tests/cosim/run_cosim.sh $(COSIM_DECK)

clean:
	rm -rf $(BUILD)/layout $(BUILD)/cosim $(BUILD)/rtl $(BUILD)/cosim_test.log $(LIBRARY) \
	    $(BUILD)/linearity $(BUILD)/linearity_split $(BUILD)/datasheet $(BUILD)/flow

# modrail build

PDK_ROOT ?= /opt/pdk
KIT := $(PDK_ROOT)/ihp-sg13g2
STDCELL_SPICE := $(KIT)/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
STDCELL_LIB := $(KIT)/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
PYTHON ?= python3

RTL := rtl/slot_sequencer.sv

.PHONY: all rtl cosim test clean signoff review review-frame-10ua review-frame-out2-5ma

all: rtl cosim

rtl: build/rtl/slot_sequencer.spice build/rtl/sg13g2_stdcell.spice

cosim: build/cosim/sequencer_cosim.vvp

# Synthesise onto the kit's stdcells
build/rtl/slot_sequencer.json: $(RTL) scripts/synth.ys
	mkdir -p build/rtl
	cp $(STDCELL_LIB) build/rtl/typ.lib
	TMPDIR=/tmp yosys -q -l build/rtl/synth.log scripts/synth.ys

# Write the transistor-level netlist that the benches simulate
build/rtl/slot_sequencer.spice: build/rtl/slot_sequencer.json scripts/netlist_spice.py
	$(PYTHON) scripts/netlist_spice.py $< $(STDCELL_SPICE) $@

# Copy the kit's stdcell netlist for the co-simulation drivers
build/rtl/sg13g2_stdcell.spice: $(STDCELL_SPICE)
	mkdir -p build/rtl
	cp $< $@

# Compile the RTL for co-simulation in the frame benches
build/cosim/sequencer_cosim.vvp: $(RTL) benches/cosim/sequencer_cosim.sv
	mkdir -p build/cosim
	iverilog -g2012 -o $@ -s sequencer_cosim $(RTL) benches/cosim/sequencer_cosim.sv

test:
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run signoff/modrail.toml

# Review runs outside CI, recorded in doc/review-runs whatever their result
review: review-frame-10ua review-frame-out2-5ma

review-frame-10ua: all
	bash scripts/review_run.sh frame_10ua

review-frame-out2-5ma: all
	bash scripts/review_run.sh frame_out2_5ma

clean:
	rm -rf build

# modrail build

PDK_ROOT ?= /opt/pdk
KIT := $(PDK_ROOT)/ihp-sg13g2
STDCELL_SPICE := $(KIT)/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
STDCELL_LIB := $(KIT)/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
PYTHON ?= python3

RTL := rtl/slot_sequencer.sv

.PHONY: FORCE all rtl cosim steps gds picture rtl_check logic test clean signoff crossings crossing-loop crossing-frame review flow datasheet-plots model-records

all: rtl cosim steps gds

rtl: build/rtl/slot_sequencer.spice build/rtl/sg13g2_stdcell.spice

cosim: build/cosim/sequencer_cosim.so build/cosim/sequencer_cosim_frame.so

gds: build/gds/erramp.gds

# Sources whose corners hold the time steps short through the power-up of the whole-macro
# benches: the frame benches ramp their supplies in 1 us, the startup bench in 10 us
steps: build/steps/frame.spice build/steps/startup.spice

build/steps/frame.spice: scripts/power_up_steps.py Makefile
	mkdir -p build/steps
	$(PYTHON) scripts/power_up_steps.py 300 1600 4 >$@

build/steps/startup.spice: scripts/power_up_steps.py Makefile
	mkdir -p build/steps
	$(PYTHON) scripts/power_up_steps.py 300 12000 4 >$@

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

# Compile the RTL for co-simulation in the whole-macro benches
# vlnggen names the library after the wrapper and leaves it in its working folder.
# It builds without --timing, so the model evaluates on input changes only.
build/cosim/sequencer_cosim.so: $(RTL) benches/cosim/sequencer_cosim.v
	rm -rf build/cosim/sequencer_cosim_obj_dir $@
	mkdir -p build/cosim
	cd build/cosim && ngspice -b vlnggen ../../benches/cosim/sequencer_cosim.v ../../$(RTL) >vlnggen.log 2>&1 || { tail -20 vlnggen.log; exit 1; }
	@test -f $@ || { tail -20 build/cosim/vlnggen.log; echo "vlnggen wrote no $@" >&2; exit 1; }

# Build the frame benches' library with a shorter hold, at least 3 periods since the count wraps below that
# The stamp file holds the count, so that a new FRAME_HOLD_CYCLES rebuilds the library.
FRAME_HOLD_CYCLES ?= 3
build/cosim/frame_hold_cycles: FORCE
	@test "$(FRAME_HOLD_CYCLES)" -ge 3 -a "$(FRAME_HOLD_CYCLES)" -le 130 2>/dev/null || { echo "FRAME_HOLD_CYCLES = $(FRAME_HOLD_CYCLES), not 3 to 130" >&2; exit 1; }
	@mkdir -p build/cosim
	@echo $(FRAME_HOLD_CYCLES) | cmp -s - $@ || echo $(FRAME_HOLD_CYCLES) >$@

build/cosim/sequencer_cosim_frame.so: $(RTL) benches/cosim/sequencer_cosim_frame.v build/cosim/frame_hold_cycles
	rm -rf build/cosim/sequencer_cosim_frame_obj_dir $@
	mkdir -p build/cosim/frame_source
	# ngspice takes a -G option for itself, so the count goes into a copy of the wrapper
	sed 's/parameter int HOLD_CYCLES = [0-9]*/parameter int HOLD_CYCLES = $(FRAME_HOLD_CYCLES)/' benches/cosim/sequencer_cosim_frame.v >build/cosim/frame_source/sequencer_cosim_frame.v
	@grep -q 'parameter int HOLD_CYCLES = $(FRAME_HOLD_CYCLES)$$' build/cosim/frame_source/sequencer_cosim_frame.v || { echo "the hold count did not reach the wrapper" >&2; exit 1; }
	cd build/cosim && ngspice -b vlnggen frame_source/sequencer_cosim_frame.v ../../$(RTL) >vlnggen_frame.log 2>&1 || { tail -20 vlnggen_frame.log; exit 1; }
	@test -f $@ || { tail -20 build/cosim/vlnggen_frame.log; echo "vlnggen wrote no $@" >&2; exit 1; }

FORCE:

# Run the logic bench on the RTL and on the synthesised netlist
STDCELL_VERILOG := $(KIT)/libs.ref/sg13g2_stdcell/verilog
LOGIC_TB := rtl/model/modrail_model.sv benches/logic/logic_tb.sv
rtl_check: build/rtl/slot_sequencer.json
	mkdir -p build/rtl_tb
	iverilog -g2012 -o build/rtl_tb/rtl.vvp -s logic_tb $(RTL) $(LOGIC_TB)
	vvp -n build/rtl_tb/rtl.vvp | tee build/rtl_tb/rtl.log
	grep -qx 'logic.failures = 0' build/rtl_tb/rtl.log
	iverilog -g2012 -DFUNCTIONAL -DGATE_NETLIST -o build/rtl_tb/netlist.vvp -s logic_tb build/rtl/slot_sequencer.v \
		$(STDCELL_VERILOG)/sg13g2_stdcell.v $(STDCELL_VERILOG)/sg13g2_udp.v $(LOGIC_TB)
	vvp -n build/rtl_tb/netlist.vvp | tee build/rtl_tb/netlist.log
	grep -qx 'logic.failures = 0' build/rtl_tb/netlist.log

# Run the logic bench and the reset test into build/logic
logic: build/rtl/slot_sequencer.spice
	bash scripts/logic_bench.sh

# Draw the error amplifier from the kit's PCells
build/gds/erramp.gds: scripts/layout_erramp.py spice/erramp.spice
	$(PYTHON) scripts/layout_erramp.py $@

# Redraw the layout picture in doc/
picture: build/gds/erramp.gds
	$(PYTHON) scripts/layout_png.py $< doc/erramp_layout.png

# Run the tests on every core, since the logic bench cases run Icarus for up to a minute each
test:
	$(PYTHON) -m pytest -q -n auto tests

# Route the sequencer on the stock flow and time it at slow and fast
flow: rtl
	bash scripts/flow.sh build/flow

# Draw the datasheet plots from the last sign-off run
datasheet-plots:
	$(PYTHON) scripts/datasheet_plots.py build/signoff/modrail doc/datasheet

signoff: all
	signoff run signoff/modrail.toml

# Review runs outside CI, recorded in doc/review-runs whatever their result
REVIEW_RUNS := frame_10ua frame_out2_5ma startup_vddd_late startup_vdd_late rst_pulse \
	ch1_from_zero clk_stopped_high clk_stopped_low power_down power_release noise
REVIEW_RUNS += starved_out4 out2_short clock_stop_low_b clock_stop_high_c

review: $(addprefix review-,$(subst _,-,$(REVIEW_RUNS)))

review-%: all
	bash scripts/review_run.sh $(subst -,_,$*)

# Model records too long for CI: charge-up from zero and 1,000 light-load frames
model-records: all
	bash scripts/model_records.sh

clean:
	rm -rf build

# Block benches at the crossings of the specification's ranges, outside CI
# JOBS=2 or 3 runs that many benches at once, each on one thread.
JOBS ?= 1
crossings: all
	JOBS=$(JOBS) bash scripts/crossings.sh

# Loop gain with the macro's own bias at typ and every crossing, outside CI
# JOBS=2 or 3 runs that many at once, each on one thread; every run is listed, failures too.
crossing-loop: all
	JOBS=$(JOBS) bash scripts/crossings.sh --loops

# Frame bench with the pass device headroom at ss, 3.0 V and 105 C, outside CI
crossing-frame: all
	signoff sim benches/crossings/crossings.toml frame_headroom --corner ss_3v0_hot --schematic --samples 0 -j 1 --out build/crossing-frame

# Sequencer VDDD current from the routed block's power analysis, after make flow
.PHONY: logic-power
LOGIC_POWER_DIR ?= build/logic-power
logic-power: rtl
	bash scripts/logic_power.sh $(LOGIC_POWER_DIR) doc/logic-power.txt

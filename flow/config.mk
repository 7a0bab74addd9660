# Slot sequencer on the stock flow

flow_dir := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
project_dir := $(patsubst %/,%,$(dir $(flow_dir)))
PDK_ROOT ?= /opt/pdk
stdcell_lib_dir := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME = slot_sequencer
export DESIGN_NICKNAME = slot_sequencer
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(project_dir)/rtl/slot_sequencer.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(flow_dir)/constraint.sdc

# Use the kit's Liberty, which the timing of the routed block reads too. It is a
# later revision than the platform's copy.
export TYP_LIB_FILES = $(stdcell_lib_dir)/sg13g2_stdcell_typ_1p20V_25C.lib
export SLOW_LIB_FILES = $(stdcell_lib_dir)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(stdcell_lib_dir)/sg13g2_stdcell_fast_1p32V_m40C.lib
export LIB_FILES = $(TYP_LIB_FILES)

# Repair both corners
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
export CORE_UTILIZATION = 30
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY = 0.6

# Clock tree within the fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Tracks on the cell grid
export MAKE_TRACKS = $(flow_dir)/make_tracks.tcl
export FASTROUTE_TCL = $(flow_dir)/fastroute.tcl

# Fill without decap cells, which are clean only when placed before detailed
# routing, and the flow fills after it
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Control logic on the OpenROAD flow

export DESIGN_NAME = severn_ramp_logic
export DESIGN_NICKNAME = severn_ramp_logic
export PLATFORM = ihp-sg13g2

# Sources
export VERILOG_FILES = $(foreach source,$(LOGIC_SOURCES),$(PROJECT_ROOT)/$(source))
export SYNTH_HDL_FRONTEND = slang

# Map for area. The logic runs far below its clock's limit, and every cell
# that the speed script adds is a load that switches.
export ABC_AREA = 1

export SDC_FILE = $(PROJECT_ROOT)/flow/constraint.sdc

# The flow unsets SDC_FILE before the hook after the clock tree, which reads
# the constraints again under this name.
export LOGIC_SDC = $(SDC_FILE)

# Liberty from the kit, with both sign-off corners repaired
KIT_LIBERTY = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIBERTY)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIBERTY)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES = $(KIT_LIBERTY)/sg13g2_stdcell_typ_1p20V_25C.lib

# Floorplan and placement
# A dense core keeps the clock and data wires short.
export CORE_UTILIZATION = 70
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY = 0.75
export PRE_FLOORPLAN_TCL = $(PROJECT_ROOT)/flow/divider_nets.tcl

# Clock tree
# The kit's Liberty limits every net to a fanout of 8, clock nets included,
# so leaves are clustered by 8 at most and the root is buffered every 100 um.
# Trees are built only behind the clock gates that drive more than 8 loads
# (flow/pre_cts.tcl), from sg13g2_buf_1 and without the delay buffers that
# balance the gated branches. With the defaults, each sg13g2_buf_8 on ph0 took
# about 9 uW, and the balancing chain alone 117 uW, of a routed logic power of
# 276 uW.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets \
    -sink_clustering_size $(CTS_CLUSTER_SIZE) -distance_between_buffers $(CTS_BUF_DISTANCE) \
    -root_buf sg13g2_buf_1 -buf_list sg13g2_buf_1 -sink_clustering_buffer sg13g2_buf_1 \
    -no_insertion_delay -apply_ndr none

# Timing repair
# Repair runs in the hook after the tree, once the port budgets follow the
# built clock.
export SKIP_CTS_REPAIR_TIMING = 1
export PRE_CTS_TCL = $(PROJECT_ROOT)/flow/pre_cts.tcl
export POST_CTS_TCL = $(PROJECT_ROOT)/flow/post_cts.tcl
# Every hold buffer on a path from the halving register switches at 100 MHz,
# so the margin is kept small.
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.1

# Skip the flow's metric reports. The bench times the routed design itself,
# and their report_checks -from can hang once delays carry a reference pin.
export SKIP_REPORT_METRICS = 1

# Routing
# Tracks on the cells' grid shorten detailed routing by about a third.
export MAKE_TRACKS = $(PROJECT_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(PROJECT_ROOT)/flow/fastroute.tcl

# Decap cells left out of the fill
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

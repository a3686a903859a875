FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

export DESIGN_NAME = trim_sar_top
export PLATFORM = ihp-sg13g2

export VERILOG_FILES := $(FLOW_DIR)/trim_sar_top.sv $(FLOW_DIR)/../rtl/trim_sar.sv
export SDC_FILE := $(FLOW_DIR)/trim_sar.sdc

# ANALOG PINS
# The drivers and the comp receiver are instantiated in the top and kept from here on.
export PRE_FLOORPLAN_TCL := $(FLOW_DIR)/keep_drivers.tcl

# FLOORPLAN
# The stock power grid sets the core, because its TopMetal straps need more than 53.6 um
# across. The cells fill 32% of it (about 1710 um2 with the code drivers). The ring takes the
# 17.5 um margin on every side.
export DIE_AREA = 0 0 110.6 110.6
export CORE_AREA = 17.5 17.5 93.1 93.1
export PLACE_DENSITY = 0.60

# CORNERS
# The stock flow repairs one corner unless it is given both.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
# Hold is repaired with a margin, because the 5% derate of the final timing comes on top.
export HOLD_SLACK_MARGIN = 0.1

# CLOCK TREE
# The kit's Liberty allows a fanout of 8, which binds the tree's leaves too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
# The tree is built of the largest buffer only, because its latency counts against the code
# outputs, which the comparator reads on the clock's falling edge at the pin.
export CTS_BUF_LIST = sg13g2_buf_16

# ROUTING
# The platform's tracks miss the cells' grid, so they are made again on the site's pitch.
export MAKE_TRACKS := $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL := $(FLOW_DIR)/fastroute.tcl

# The platform's decap cells are left out of the fill to avoid routing violations on this kit.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8

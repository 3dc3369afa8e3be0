# edemix slice block flow settings

include $(dir $(DESIGN_CONFIG))common.mk

# Design
export DESIGN_NAME = edemix_slice_logic
export DESIGN_NICKNAME = edemix_slice_logic
export VERILOG_FILES = $(FLOW_SOURCE)/rtl/edemix_slice_logic.sv
export SDC_FILE = $(FLOW_SOURCE)/slice_constraint.sdc

# Keep the steering network
# edemix_bit keeps its hierarchy through synthesis, and hooks mark its gates
# and nets as untouchable for the resizer. Its registers stay free for the
# clock tree and the reset buffers.
export SYNTH_KEEP_MODULES = edemix_bit
export PRE_FLOORPLAN_TCL = $(FLOW_SOURCE)/network_keep.tcl
export POST_FLOORPLAN_TCL = $(FLOW_SOURCE)/output_row.tcl
export PRE_IO_PLACEMENT_TCL = $(FLOW_SOURCE)/input_pins.tcl
export PRE_PDN_TCL = $(FLOW_SOURCE)/network_release.tcl
export POST_PDN_TCL = $(FLOW_SOURCE)/network_keep.tcl

# Floorplan
# 280 sites of core width give a pitch of 300 sites with the gap to the next
# copy, about the width of one analog phase slice. The block has no ring, so
# its core sits close to its edge.
export DIE_AREA = 0 0 140.16 136.08
export CORE_AREA = 2.88 3.78 137.28 132.30
export PLACE_DENSITY = 0.60
export PDN_TCL = $(FLOW_SOURCE)/slice_pdn.tcl

# Clock tree
# The Liberty fan-out limit of 8 binds the tree leaves too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

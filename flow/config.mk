# edemix logic flow settings

# Design
# The flow script copies this folder into build/flow/source and the logic
# named in rtl/edemix_logic.f into its rtl folder, and points DESIGN_CONFIG at
# the copy, so every path here is taken from the copy. rtl.mk, written with
# the copy, lists the logic's sources in the order of edemix_logic.f.
# The platform is a copy of links to the stock one with derate.tcl added.
export FLOW_SOURCE = $(patsubst %/,%,$(dir $(DESIGN_CONFIG)))
export DESIGN_NAME = edemix_logic
export DESIGN_NICKNAME = edemix_logic
export PLATFORM = ihp-sg13g2
export PLATFORM_DIR = $(FLOW_SOURCE)/platform/ihp-sg13g2
include $(FLOW_SOURCE)/rtl.mk
export SDC_FILE = $(FLOW_SOURCE)/constraint.sdc

# Kit views at both corners
# The kit's own Liberty files replace the platform's older copies, so that the
# flow, the arrival table and the SDF files read the same views.
KIT_LIB = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export LIB_FILES = $(TYP_LIB_FILES)

# Keep the steering network
# edemix_bit keeps its hierarchy through synthesis, and hooks mark its gates
# and nets as untouchable for the resizer. Its registers stay free for the
# clock tree and the reset buffers, so no larger register may replace them.
export SYNTH_KEEP_MODULES = edemix_bit
export DONT_BUFFER_PORTS = 1
export DONT_USE_CELLS += sg13g2_dfrbpq_2
export PRE_FLOORPLAN_TCL = $(FLOW_SOURCE)/network_keep.tcl
export POST_FLOORPLAN_TCL = $(FLOW_SOURCE)/output_row.tcl
export PRE_PDN_TCL = $(FLOW_SOURCE)/network_release.tcl
export POST_PDN_TCL = $(FLOW_SOURCE)/network_keep.tcl

# Floorplan
export CORE_UTILIZATION = 35
export CORE_ASPECT_RATIO = 0.3
export PLACE_DENSITY = 0.60

# Tracks and routing of the kit
# The platform's tracks miss the cell grid, and the layer adjustment of 0.3
# cuts the routing time.
export MAKE_TRACKS = $(FLOW_SOURCE)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_SOURCE)/fastroute.tcl

# Clock tree
# The Liberty fan-out limit of 8 binds the tree leaves too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Timing repair
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.0
export TNS_END_PERCENT = 100

# Fill without decap cells
# Metal fill is left to the chip, since the block alone cannot meet the
# kit's density rules either way.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

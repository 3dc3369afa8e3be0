# edemix flow settings of both designs

# Platform
# The flow script copies this folder into build/flow/source and the logic
# named in rtl/edemix_logic.f into its rtl folder, and points DESIGN_CONFIG at
# the copy, so every path here is taken from the copy. The platform is a copy
# of links to the stock one with derate.tcl added.
export FLOW_SOURCE = $(patsubst %/,%,$(dir $(DESIGN_CONFIG)))
export PLATFORM = ihp-sg13g2
export PLATFORM_DIR = $(FLOW_SOURCE)/platform/ihp-sg13g2
export VERILOG_INCLUDE_DIRS = $(FLOW_SOURCE)/rtl

# Kit views at both corners
# The kit's own Liberty files replace the platform's older copies, so that the
# flow, the arrival table and the SDF files read the same views.
KIT_LIB = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export LIB_FILES = $(TYP_LIB_FILES)

# Ports
# No buffer joins a port, so each rail leaves its driver in the slice block
# straight for its pin. The slice registers, sg13g2_sdfbbp_1, come in one
# size only, so the resizer cannot swap them.
export DONT_BUFFER_PORTS = 1

# Tracks and routing of the kit
# The platform's tracks miss the cell grid, and the layer adjustment of 0.3
# cuts the routing time.
export MAKE_TRACKS = $(FLOW_SOURCE)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_SOURCE)/fastroute.tcl

# Plain instance names
# Icarus's SDF reader splits escaped names at their dots and slashes, so the
# final step renames every instance before it writes the netlist and the
# extraction.
export PRE_FINAL_REPORT_TCL = $(FLOW_SOURCE)/plain_names.tcl

# Timing repair
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.0
export TNS_END_PERCENT = 100

# Fill without decap cells
# Metal fill is left to the chip, since the block alone cannot meet the
# kit's density rules either way.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

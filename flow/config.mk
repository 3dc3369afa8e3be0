# edemix logic flow settings

include $(dir $(DESIGN_CONFIG))common.mk

# Design
# The slice block is hardened first into the same run folder, and its
# abstract views stand for it here.
export DESIGN_NAME = edemix_logic
export DESIGN_NICKNAME = edemix_logic
export VERILOG_FILES = $(FLOW_SOURCE)/rtl/edemix_logic.sv
export SDC_FILE = $(FLOW_SOURCE)/constraint.sdc
SLICE = $(WORK_HOME)/results/ihp-sg13g2/edemix_slice_logic/base
export ADDITIONAL_LEFS = $(SLICE)/edemix_slice_logic.lef
export ADDITIONAL_LIBS = $(SLICE)/edemix_slice_logic_slow.lib
export ADDITIONAL_GDS = $(SLICE)/6_final.gds
export SLOW_LIB_FILES += $(SLICE)/edemix_slice_logic_slow.lib
export FAST_LIB_FILES += $(SLICE)/edemix_slice_logic_fast.lib
export LIB_FILES += $(SLICE)/edemix_slice_logic_slow.lib

# Floorplan
# Five copies of the slice block sit in a row at the bottom of the core, and
# the counters and decoders fill the rows above them. The ring of the kit's
# grid needs 20 um between core and die.
export DIE_AREA = 0 0 760.32 219.24
export CORE_AREA = 20.16 18.90 740.16 200.34
export PLACE_DENSITY = 0.30
export MACRO_PLACE_HALO = 1.92 3.78
export MACRO_PLACEMENT_TCL = $(FLOW_SOURCE)/slice_row.tcl
export PDN_TCL = $(FLOW_SOURCE)/top_pdn.tcl

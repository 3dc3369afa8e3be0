# Top level power grid

# Take the kit's grid
source [file join $::env(PLATFORM_DIR) pdn.tcl]

# Join the slice blocks
# Each copy's TopMetal1 stripes meet the top level's TopMetal2 stripes.
define_pdn_grid -name {slice} -voltage_domains {CORE} -macro -cells {edemix_slice_logic} \
    -halo {1.92 3.78 1.92 3.78} -grid_over_boundary
add_pdn_connect -grid {slice} -layers {TopMetal1 TopMetal2}

// edemix logic compile list

// Icarus reads the kit's cell models and the RTL from here. It substitutes
// $(PDK_ROOT) and $(EDEMIX_ROOT), the project's root, from the environment.

+incdir+$(EDEMIX_ROOT)/rtl
-l $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_udp.v
-l $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_stdcell.v
$(EDEMIX_ROOT)/rtl/edemix_slice_logic.sv
$(EDEMIX_ROOT)/rtl/edemix_logic.sv

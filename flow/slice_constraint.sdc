# edemix slice block constraints

# Clocks
# CK1 and CK2 come from two unrelated PLLs and run at up to 50 MHz.
set clk_period 20.0
create_clock -name CK1 -period $clk_period [get_ports CK1]
create_clock -name CK2 -period $clk_period [get_ports CK2]
set_clock_groups -asynchronous -group [get_clocks CK1] -group [get_clocks CK2]

# Static reset levels
# The START lines follow RST_N and MODE, which change while the mixer is idle.
set_false_path -from [get_ports {START_A_N[*] START_B_N[*]}]

# Levels from the top level
# Each counter's decoded levels leave its registers on its own clock and pass
# the decoders and the MODE selection before they reach the block. 4 ns covers
# that path at the slow corner with room to spare.
set level_delay 4.0
set_input_delay -max $level_delay -clock CK1 [get_ports {LEVEL_A[*]}]
set_input_delay -min 0.2 -clock CK1 [get_ports {LEVEL_A[*]}]
set_input_delay -max $level_delay -clock CK2 [get_ports {LEVEL_B[*]}]
set_input_delay -min 0.2 -clock CK2 [get_ports {LEVEL_B[*]}]

# Outputs
# The plan gives 3 ns from each clock to the steering rails at the slow
# corner, so each clock captures them 17 ns before its next edge.
set clock_to_output 3.0
foreach clock {CK1 CK2} {
    set_output_delay -max [expr {$clk_period - $clock_to_output}] -clock $clock -add_delay [all_outputs]
    set_output_delay -min 0.0 -clock $clock -add_delay [all_outputs]
}

# Load each rail with its switch driver
# Every T and C rail drives the input inverter of its switch block directly,
# with no kit buffer between. The drivers bench reads 16.4 fF at the input of
# the extracted switch block at tt (rail_input_ff, the inverter's Miller
# charge and the block's own input wire included), and the core puts 5 fF of
# wire from the logic on every rail. Liberty units, pF.
set rail_load 0.0214
set_load $rail_load [all_outputs]

# Input edges
set_input_transition 0.1 [all_inputs]

# On-chip variation
# Each stage of the flow writes the constraints again without the derate, so
# derate.tcl restores it (see there).
set_timing_derate -early 0.95
set_timing_derate -late 1.05

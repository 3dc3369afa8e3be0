# edemix logic constraints

# Clocks
# CK1 and CK2 come from two unrelated PLLs and run at up to 50 MHz.
set clk_period 20.0
create_clock -name CK1 -period $clk_period [get_ports CK1]
create_clock -name CK2 -period $clk_period [get_ports CK2]
set_clock_groups -asynchronous -group [get_clocks CK1] -group [get_clocks CK2]

# Static inputs
# MODE and RST_N change while the mixer is idle. A change while the clocks run
# costs at most one wrong code, and the counters correct any state they reach,
# so neither input is timed.
set_false_path -from [get_ports {MODE RST_N}]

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

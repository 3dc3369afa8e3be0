# Logic network and flow targets

.PHONY: network flow flow-bench

# Rewrite the steering network from the code table
# The weight search rewrites the codes, so the network follows it in the
# generation step.
network:
	tclsh tools/logic_network.tcl

stimulus: network

# Run the stock flow on the logic into build/flow
# Writes edemix_arrivals.txt, edemix_slews.txt, the routed netlist and one
# SDF a corner there.
flow:
	tclsh flow/flow.tcl

# Run the flow and print its figures
flow-bench:
	tclsh tools/flow_bench.tcl

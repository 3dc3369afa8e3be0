# Logic network and flow targets

.PHONY: network flow flow-bench logic-png

# Rewrite the steering network from the code table
# The weight search rewrites the codes, so the network follows it in the
# generation step.
network:
	tclsh tools/logic_network.tcl

stimulus: network

# Run the stock flow on the logic into build/flow
# Hardens the slice block, places it five times in the top level, and writes
# edemix_arrivals.txt, edemix_slews.txt, edemix_slice_skew.txt, the routed
# netlist and one SDF a corner there.
flow:
	tclsh flow/flow.tcl

# Run the flow and print its figures
flow-bench:
	tclsh tools/flow_bench.tcl

# Render the routed logic with its five slice blocks marked
logic-png: $(FLOW_OUTPUTS)
	@echo "logic-png: rendering the routed logic of build/flow with KLayout into doc/edemix_logic_layout.png"
	$(PYTHON_EXE) flow/render.py build/flow/results/ihp-sg13g2/edemix_logic/base/6_final.gds doc/edemix_logic_layout.png

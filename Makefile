# edemix build and test

F1 ?= 5e6
F2 ?= 2.75e6
CORNER ?= tt
RANGE ?= 0
CONFIG := signoff/edemix.toml
SIM := signoff sim $(CONFIG)

.PHONY: all weights stimulus dc tran startup range cells drivers floor logic modelspec test signoff clean

all: test

# Rerun the weight search
weights:
	tclsh tools/weights.tcl

# Rewrite the static bench bits from the code table
stimulus:
	tclsh tools/dc_stimulus.tcl

# Extracted blocks and routed logic
# Every bench of a drawn block reads its extraction, and the whole-circuit and
# model benches the routed logic's netlist, SDF and arrival tables, so the
# targets below build them first when they are missing or out of date.
EXTRACTED := build/extracted/edemix_slice_merged.spice build/extracted/edemix_switch_merged.spice \
    build/extracted/edemix_load_merged.spice
FLOW_OUTPUTS := build/flow/edemix_arrivals.txt build/flow/edemix_slews.txt build/flow/edemix_logic_routed.v \
    build/flow/edemix_logic_slow.sdf build/flow/edemix_logic_typical.sdf build/flow/edemix_logic_fast.sdf
build/extracted/%_merged.spice: layout/%.tcl layout/draw.tcl layout/extract.tcl layout/flatten.py layout/batch.tcl circuit/%.spice
	$(MAKE) extract-$*

$(FLOW_OUTPUTS) &: $(wildcard rtl/*) $(wildcard flow/*)
	tclsh flow/flow.tcl

# Print every level of the DAC
dc: $(EXTRACTED)
	$(SIM) dc --corner $(CORNER) --out build/make/dc
	@for run in build/make/dc/spec/dc/*/; do echo "dc: $$run"; sed -n '/^Index/,/^diode_cascode_margin_mv/p' $$run/run.log; done

# Simulate the whole circuit once and take its spectrum
# Only difference mode at high range runs, not the other rows of the bench.
# Naming the corner's own supplies keeps the crossing row's run out as well.
# The plot stays in build/make, and the datasheet's spectrum plot comes from
# a sign-off run through make datasheet-plots.
SUPPLY_tt := 1.2
SUPPLY_slow_cold := 1.08
SUPPLY_fast_hot := 1.32
tran: $(EXTRACTED) $(FLOW_OUTPUTS)
	$(SIM) tran --corner $(CORNER) --at f1=$(F1) --at f2=$(F2) --at range_high=1 --at sum_mode=0 \
	    --at vdd=$(SUPPLY_$(CORNER)) --at vddd=$(SUPPLY_$(CORNER)) --out build/make/tran
	tclsh tools/tran_post.tcl $$(ls -d build/make/tran/spec/tran/$(CORNER)* | head -n 1) -bins -png build/make/spectrum_$(CORNER).png

# Ramp the supplies from zero with RST_N low, at both ranges
startup: $(EXTRACTED) $(FLOW_OUTPUTS)
	$(SIM) -j 2 startup --corner $(CORNER) --at range_high=1,0 --out build/make/startup

# Step the range pin
range: $(EXTRACTED) $(FLOW_OUTPUTS)
	$(SIM) range --corner $(CORNER) --out build/make/range

# Print the weight currents of every slice with mismatch
# Twelve seeds, four at a time, then the ideal-DAC spur of each seed.
cells: $(EXTRACTED)
	$(SIM) -j 4 cells --corner $(CORNER) --at range_high=$(RANGE) --samples 12 --out build/make/cells
	tclsh tools/mismatch_spur.tcl build/make/cells/spec/cells/*/run.log

# Print the gate spread of one switch block
drivers: $(EXTRACTED)
	$(SIM) drivers --corner $(CORNER) --out build/make/drivers

# Compare the transient's settings with a fine reference, the numerical floor
# Eight runs of the tt tran, three at once, two of them at reltol 1e-4 with a
# breakpoint at every rail corner; not part of CI.
floor: $(EXTRACTED) $(FLOW_OUTPUTS)
	tclsh tools/floor.tcl

# Run the self-checking logic bench and its reset test
logic:
	tclsh tests/logic_bench.tcl

# Characterise the blocks and print the model's spectrum
# The model bench runs the cell and driver decks at the corner on the extracted
# slice, and the model then runs over one common period of F1 and F2 with the
# routed logic's record at the corner's logic supply.
LIBERTY_tt := typical
LIBERTY_slow_cold := slow
LIBERTY_fast_hot := fast
modelspec: $(EXTRACTED) $(FLOW_OUTPUTS)
	$(SIM) model --corner $(CORNER) --out build/make/model
	tclsh tools/model_spectrum.tcl -parameters $$(ls -d build/make/model/spec/model/$(CORNER)* | head -n 1)/model.parameters \
	    -folder build/make/modelspec -f1 $(F1) -f2 $(F2) -intervals 262144 -bins \
	    -arrivals build/flow/edemix_arrivals.txt -corner $(LIBERTY_$(CORNER)) -record $(SUPPLY_$(CORNER))

# Run every test
test:
	tclsh tests/run_all.tcl

# Run the whole sign-off
signoff:
	signoff run $(CONFIG)

clean:
	rm -rf build

-include layout/make.inc
-include flow/make.inc
-include doc/make.inc

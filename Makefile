# edemix build and test

F1 ?= 5e6
F2 ?= 2.75e6
CORNER ?= tt
CONFIG := signoff/edemix.toml
SIM := signoff sim $(CONFIG)

.PHONY: all weights dc tran range logic test test-weights test-spectrum test-logic signoff clean

all: test

# Rerun the weight search
weights:
	tclsh tools/weights.tcl

# Print every level of the DAC
dc:
	$(SIM) dc --corner $(CORNER) --out build/make/dc
	@for run in build/make/dc/spec/dc/*/; do echo "dc: $$run"; sed -n '/^Index/,/^vdda_current_ma/p' $$run/run.log; done

# Simulate the whole circuit and take its spectrum
tran:
	$(SIM) tran --corner $(CORNER) --at f1=$(F1) --at f2=$(F2) --out build/make/tran
	tclsh tools/tran_post.tcl $$(ls -d build/make/tran/spec/tran/$(CORNER)_f1* | head -n 1) -bins -png doc/spectrum_$(CORNER).png

# Step the range pin
range:
	$(SIM) range --corner $(CORNER) --out build/make/range

# Run the reset test of the logic
logic:
	tclsh tests/logic_reset.tcl

# Run every test
test:
	tclsh tests/run_all.tcl

# Run the whole sign-off
signoff:
	signoff run $(CONFIG)

clean:
	rm -rf build

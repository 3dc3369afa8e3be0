# Datasheet targets

SIGNOFF_RUN ?= build/signoff/edemix
RUN_NAME ?=

.PHONY: noise datasheet-plots slice-sweep

# Estimate the output noise at both ranges
# Two runs at once, one thread each.
noise:
	$(SIM) -j 2 noise --corner $(CORNER) --at range_high=1,0 --out build/make/noise
	@for run in build/make/noise/spec/noise/*/; do echo "noise: $$run"; grep -E '^(noise:|[a-z0-9_]+ = )' $$run/run.log; done

# Draw the datasheet plots from a sign-off run
datasheet-plots:
	tclsh tools/datasheet_plots.tcl $(SIGNOFF_RUN) $(if $(RUN_NAME),-name "$(RUN_NAME)")

# Sweep the slice-to-slice spread of the logic through the model
# The model bench characterises the blocks at the corner, slow_cold unless
# CORNER is given, and the sweep then scales every slice's deviation from the
# mean of the five slices in the arrival table at 5 MHz and 2.75 MHz.
SWEEP_ARRIVALS ?= tests/cases/flat_arrivals.txt
SWEEP_CORNER = $(if $(filter file,$(origin CORNER)),slow_cold,$(CORNER))
slice-sweep: $(EXTRACTED) $(FLOW_OUTPUTS)
	$(SIM) model --corner $(SWEEP_CORNER) --out build/sweep/model
	tclsh tools/slice_sweep.tcl -arrivals $(SWEEP_ARRIVALS) -corner $(LIBERTY_$(SWEEP_CORNER)) \
	    -parameters $$(ls -d build/sweep/model/spec/model/$(SWEEP_CORNER)* | head -n 1)/model.parameters \
	    -folder build/sweep/slice -table build/sweep/slice/slice_sweep.txt \
	    -f1 5e6 -f2 2.75e6 -factors "1 0.5 0.33 0.2 0.1 0"
	gnuplot -e "table='build/sweep/slice/slice_sweep.txt'; output='doc/slice_skew_model.png'; \
	    arrivals='$(SWEEP_ARRIVALS)'; corner='$(SWEEP_CORNER), $(LIBERTY_$(SWEEP_CORNER)) Liberty'" tools/slice_sweep_plot.gp

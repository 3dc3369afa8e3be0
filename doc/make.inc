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
# The tt spectrum comes from the table that the run's tran bench kept, and
# every plot names the run at its foot.
datasheet-plots:
	tclsh tools/datasheet_plots.tcl $(SIGNOFF_RUN) $(if $(RUN_NAME),-name "$(RUN_NAME)")

# Sweep the slice-to-slice spread of the logic through the model
# The model bench characterises the blocks at the corner, slow_cold unless
# CORNER is given. The first sweep scales every slice's deviation from the
# mean of the five slices in the flat placement's arrival table, and the
# second does the same in the routed logic's own table. The others move
# slices 0 and 3 as a whole on top of the routed logic's own arrivals, at
# 5 MHz and 2.75 MHz and at the model_spur row's 1 MHz and 551 kHz.
SWEEP_ARRIVALS ?= tests/cases/flat_arrivals.txt
SWEEP_CORNER = $(if $(filter file,$(origin CORNER)),slow_cold,$(CORNER))
SWEEP_LIBERTY = $(LIBERTY_$(SWEEP_CORNER))
SWEEP_PARAMETERS = $$(ls -d build/sweep/model/spec/model/$(SWEEP_CORNER)* | head -n 1)/model.parameters
SWEEP_WHOLE = -arrivals build/flow/edemix_arrivals.txt -corner $(SWEEP_LIBERTY) -parameters $(SWEEP_PARAMETERS) -offsets "1 0 0 1 0"
slice-sweep: $(EXTRACTED) $(FLOW_OUTPUTS)
	$(SIM) model --corner $(SWEEP_CORNER) --out build/sweep/model
	tclsh tools/slice_sweep.tcl -arrivals $(SWEEP_ARRIVALS) -corner $(SWEEP_LIBERTY) -parameters $(SWEEP_PARAMETERS) \
	    -folder build/sweep/scaled -table build/sweep/scaled.txt -f1 5e6 -f2 2.75e6 -factors "0 0.5 1 2 3 4"
	tclsh tools/slice_sweep.tcl -arrivals build/flow/edemix_arrivals.txt -corner $(SWEEP_LIBERTY) -parameters $(SWEEP_PARAMETERS) \
	    -folder build/sweep/routed -table build/sweep/routed.txt -f1 5e6 -f2 2.75e6 -factors "0 1"
	tclsh tools/slice_sweep.tcl $(SWEEP_WHOLE) -folder build/sweep/whole -table build/sweep/whole.txt \
	    -f1 5e6 -f2 2.75e6 -factors "0 0.01 0.02 0.04 0.08"
	tclsh tools/slice_sweep.tcl $(SWEEP_WHOLE) -folder build/sweep/slow -table build/sweep/slow.txt \
	    -f1 1e6 -f2 551e3 -start 0.5e-6 -end 1000.5e-6 -intervals 262144 -factors "0 0.02 0.04 0.08"
	gnuplot -e "scaled='build/sweep/scaled.txt'; whole='build/sweep/whole.txt'; slow='build/sweep/slow.txt'; \
	    output='doc/slice_skew_model.png'; corner='$(SWEEP_CORNER), $(SWEEP_LIBERTY) Liberty'" tools/slice_sweep_plot.gp

# Datasheet targets

SIGNOFF_RUN ?= build/signoff/edemix
RUN_NAME ?=

.PHONY: noise datasheet-plots

# Estimate the output noise at both ranges
# Two runs at once, one thread each.
noise:
	$(SIM) -j 2 noise --corner $(CORNER) --at range_high=1,0 --out build/make/noise
	@for run in build/make/noise/spec/noise/*/; do echo "noise: $$run"; grep -E '^(noise:|[a-z0-9_]+ = )' $$run/run.log; done

# Draw the datasheet plots from a sign-off run
datasheet-plots:
	tclsh tools/datasheet_plots.tcl $(SIGNOFF_RUN) $(if $(RUN_NAME),-name "$(RUN_NAME)")

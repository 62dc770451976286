# Key statistics of the model at the three corners, from block figures of many instances

INSTANCES ?= 1000
BITS ?= 256
THRESHOLD ?= 3
unexport INSTANCES BITS THRESHOLD

.PHONY: keystats keystats-plot

keystats: export KEYSTATS_INSTANCES := $(value INSTANCES)
keystats: export KEYSTATS_BITS := $(value BITS)
keystats: export KEYSTATS_SEED := $(value SEED)
keystats: export KEYSTATS_THRESHOLD := $(value THRESHOLD)
keystats:
	@tclsh scripts/keystats_run.tcl --check
	@$(MAKE) --no-print-directory all
	@tclsh scripts/keystats_run.tcl

# the plot of the newest make keystats run
keystats-plot: plot-tools
	tclsh scripts/keystats_plot.tcl

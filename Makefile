# potresidue

PDK_ROOT ?= /opt/pdk
PDK := ihp-sg13g2
export PDK_ROOT PDK

CELLS := pixel_cell bias_bank ramp_gen sense_amp
NETLISTS := $(CELLS:%=build/netlist/%.spice)

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all netlists test test-tcl signoff check column plots plot-tools
all: netlists logic

# the tests, then the whole sign-off on every configuration
check: test signoff

test: all test-tcl test-logic cosim-smoke

test-tcl:
	tclsh tests/all.tcl

# only SIGNOFF PASS is signed off; signoff exits non-zero on FAIL and ERROR
signoff: all
	@echo "Open items (signoff/pending):"
	@sed 's/^/  /' signoff/pending
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

# One pair converted at transistor level, the other cells loading the column.
# make puts command-line variables into every recipe's environment, and iverilog
# takes TEMP for its temporary folder, so these stay out of it. The column's
# script gets them through variables of its own, never through a shell. A TEMP
# in the environment names a temporary folder as well, so only the command line
# sets the temperature.
CORNER ?= mos_tt
VDD ?= 1.2
ifneq ($(origin TEMP),command line)
TEMP := 27
endif
PAIR ?= 3
SEED ?= 1
unexport CORNER VDD TEMP PAIR SEED
column: export COLUMN_CORNER := $(value CORNER)
column: export COLUMN_VDD := $(value VDD)
column: export COLUMN_TEMP := $(value TEMP)
column: export COLUMN_PAIR := $(value PAIR)
column: export COLUMN_SEED := $(value SEED)
column:
	@tclsh scripts/run_column.tcl --check
	@$(MAKE) --no-print-directory all
	@tclsh scripts/run_column.tcl

# datasheet plots from fresh runs, outside CI: the column's at typical, the key statistics at every corner
plots: plot-tools all
	signoff sim signoff/potresidue.toml ramp --corner typ
	signoff sim signoff/potresidue.toml amp_loop --corner typ
	signoff sim signoff/potresidue.toml pair_dc --corner typ
	signoff sim signoff/potresidue.toml column --corner typ
	tclsh scripts/plots.tcl
	$(MAKE) --no-print-directory keystats
	tclsh scripts/keystats_plot.tcl

plot-tools:
	@command -v gnuplot > /dev/null || { echo "make plots: gnuplot is missing; on Debian it comes with the package gnuplot-nox (apt-get install gnuplot-nox)"; exit 1; }

netlists: $(NETLISTS)

# xschem comments out the top cell's .subckt lines, so they are restored here
build/netlist/%.spice: xschem/%.sch xschem/%.sym xschemrc
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem --rcfile xschemrc -n -s -q -x --tcl 'set undo_type memory' -o $(CURDIR)/build/netlist -N $*.spice $< > build/netlist/$*.log 2>&1
	sed -i -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' $@
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit for $*"; exit 1; }

include $(wildcard mk/*.mk)

# Drawn array: the Magic script, then DRC, LVS and extraction by the sign-off

LAYOUT_BUILD := build/layout
LAYOUT_GDS := $(LAYOUT_BUILD)/column_array.gds
MAGIC_RC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3

.PHONY: layout layout-gds layout-plot

all: $(LAYOUT_GDS)

layout-gds: $(LAYOUT_GDS)

# Magic writes its cells into the folder it runs in, so it runs inside the build folder
$(LAYOUT_GDS): layout/column_array.tcl
	@mkdir -p $(LAYOUT_BUILD)
	rm -f $@
	cd $(LAYOUT_BUILD) && magic -dnull -noconsole -rcfile $(MAGIC_RC) $(CURDIR)/layout/column_array.tcl < /dev/null > magic.log 2>&1 || { tail -20 magic.log; exit 1; }
	@test -s $@ || { tail -20 $(LAYOUT_BUILD)/magic.log; echo "Magic wrote no $@"; exit 1; }

layout: $(LAYOUT_GDS) netlists
	signoff run signoff/column_array.toml --only drc,lvs,pex
	signoff extract signoff/column_array.toml column_array

layout-plot: $(LAYOUT_GDS)
	$(PYTHON_EXE) scripts/layout_plot.py $(LAYOUT_GDS) column_array doc/plots/column_array.png --width 1200

# The array with vdd fed from one end and about 200 ohm of metal1 in its rail between
# cells 0 and 1, against the array as drawn, both extracted with resistance. The check
# passes only when signoff finds array_offset missed on the changed array.
RAIL_BUILD := build/rail_check

.PHONY: rail-check
rail-check: $(LAYOUT_GDS) netlists
	@mkdir -p $(RAIL_BUILD)
	cd $(RAIL_BUILD) && magic -dnull -noconsole -rcfile $(MAGIC_RC) $(CURDIR)/layout/rail_check.tcl < /dev/null > magic.log 2>&1 || { tail -20 magic.log; exit 1; }
	@grep '^meander' $(RAIL_BUILD)/magic.log
	sed -e 's|build/layout/column_array.gds|$(RAIL_BUILD)/column_array.gds|' -e '/^\[\[fault\]\]/,$$d' signoff/column_array.toml > $(RAIL_BUILD)/rail_check.toml
	signoff sim signoff/column_array.toml array_dc --corner typ
	signoff sim $(RAIL_BUILD)/rail_check.toml array_dc --corner typ > $(RAIL_BUILD)/sim.log 2>&1; cat $(RAIL_BUILD)/sim.log
	@grep -q '^row array_offset, missed' $(RAIL_BUILD)/sim.log || { echo "rail-check: the added resistance did not take array_offset past its limit"; exit 1; }

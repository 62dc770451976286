# Drawn array: the Magic script, then DRC, LVS and extraction by the sign-off

LAYOUT_BUILD := build/layout
LAYOUT_GDS := $(LAYOUT_BUILD)/column_array.gds
MAGIC_RC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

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
	$(PYTHON_EXE) scripts/layout_plot.py $(LAYOUT_GDS) column_array doc/plots/column_array.png

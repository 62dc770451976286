# Conversion control logic: Icarus bench, co-simulation image and its ngspice smoke test

LOGIC_BUILD := build/rtl
COSIM_SMOKE := $(LOGIC_BUILD)/cosim_smoke
CTRL_BENCH_LOG := $(LOGIC_BUILD)/ctrl_bench.log

.PHONY: logic test-logic cosim-smoke

logic: $(LOGIC_BUILD)/ctrl_bench.vvp $(LOGIC_BUILD)/conv_ctrl_cosim.vvp

$(LOGIC_BUILD)/ctrl_bench.vvp: model/column_model.sv rtl/conv_ctrl.sv tb/ctrl_bench.sv
	@mkdir -p $(LOGIC_BUILD)
	iverilog -g2012 -Wall -s ctrl_bench -o $@ $^

# d_cosim loads this image into ngspice through the Icarus shim
$(LOGIC_BUILD)/conv_ctrl_cosim.vvp: rtl/conv_ctrl_cosim.sv rtl/conv_ctrl.sv
	@mkdir -p $(LOGIC_BUILD)
	iverilog -g2012 -Wall -s conv_ctrl_cosim -o $@ $^

# A log without its closing line fails, as does any failed check or unknown output
test-logic: $(LOGIC_BUILD)/ctrl_bench.vvp
	vvp -n $< > $(CTRL_BENCH_LOG) 2>&1 || { tail -20 $(CTRL_BENCH_LOG); exit 1; }
	@grep -E '^(FAIL|UNKNOWN) ' $(CTRL_BENCH_LOG) | head -20
	@grep -E '^(random pairs|[a-z_]+ = )' $(CTRL_BENCH_LOG)
	@grep -q '^ctrl_bench finished: [0-9]* checks, 0 failed$$' $(CTRL_BENCH_LOG)
	@grep -q '^failures = 0$$' $(CTRL_BENCH_LOG)
	@grep -q '^unknown_outputs = 0$$' $(CTRL_BENCH_LOG)

# The smoke deck runs in a folder of its own with $ROOT filled in, as signoff does. ngspice
# lowers the case of sim_args, so the image is linked into the run folder. The kit is named
# outright because the machine's environment may set PDK to another kit.
cosim-smoke: $(LOGIC_BUILD)/conv_ctrl_cosim.vvp
	rm -rf $(COSIM_SMOKE)
	mkdir -p $(COSIM_SMOKE)
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit $(COSIM_SMOKE)/
	ln -s ../conv_ctrl_cosim.vvp $(COSIM_SMOKE)/conv_ctrl_cosim.vvp
	sed -e 's|\$$ROOT|$(CURDIR)|g' spice/conv_ctrl_io.spice > $(COSIM_SMOKE)/conv_ctrl_io.spice
	sed -e 's|\$$ROOT/spice/|./|' -e 's|\$$ROOT|$(CURDIR)|g' tests/cases/cosim_smoke.sp > $(COSIM_SMOKE)/cosim_smoke.sp
	cd $(COSIM_SMOKE) && PDK=ihp-sg13g2 ngspice -b cosim_smoke.sp > cosim_smoke.log 2>&1 || { tail -20 cosim_smoke.log; exit 1; }
	@grep -E '^[a-z_]+ += ' $(COSIM_SMOKE)/cosim_smoke.log
	@grep -q '^smoke_errors = 0' $(COSIM_SMOKE)/cosim_smoke.log

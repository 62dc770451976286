# The model: its cycle form through conv_ctrl against its closed form, in Icarus

MODEL_BUILD := build/model

.PHONY: model test-model

all: model
test: test-model

model: $(MODEL_BUILD)/model_forms_tb.vvp

$(MODEL_BUILD)/model_forms_tb.vvp: model/column_model.sv rtl/conv_ctrl.sv tb/model_forms_tb.sv
	@mkdir -p $(MODEL_BUILD)
	iverilog -g2012 -Wall -s model_forms_tb -o $@ $^

# The test exits non-zero through $fatal, and a log without its closing line fails too
test-model: $(MODEL_BUILD)/model_forms_tb.vvp
	vvp -n $< > $(MODEL_BUILD)/model_forms_tb.log 2>&1 || { cat $(MODEL_BUILD)/model_forms_tb.log; exit 1; }
	@cat $(MODEL_BUILD)/model_forms_tb.log
	@grep -q '^pairs: [1-9][0-9]* checked, 0 failed$$' $(MODEL_BUILD)/model_forms_tb.log

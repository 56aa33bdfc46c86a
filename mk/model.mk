# MODEL LONG RUN
# The bench's own run at tt gives the parameters, then each offset scale runs
# on its own core: make -j2 model-long
MODEL_CONFIG ?= signoff/daematchsense.toml
MODEL_OUT := build/signoff-model/long
MODEL_PARAMS ?= $(MODEL_OUT)/spec/model/tt/model_params.txt
MODEL_LONG := build/model/long
MODEL_LONG_SEARCHES ?= 1000000
MODEL_LONG_SCALES := 1 2 3 5

.PHONY: model-long

$(MODEL_OUT)/spec/model/tt/model_params.txt: | netlists rtl
	signoff sim --corner tt --out $(MODEL_OUT) $(MODEL_CONFIG) model

$(MODEL_LONG)/tcam_model.vvp: model/tcam_model.sv model/tcam_model_run.sv rtl/tcam_prienc.sv
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -o $@ $^

$(MODEL_LONG)/scale_%.txt: $(MODEL_LONG)/tcam_model.vvp $(MODEL_PARAMS) tcl/model_long.tcl tcl/model_random.tcl
	tclsh tcl/model_long.tcl run $< $(MODEL_PARAMS) $@ $(MODEL_LONG_SEARCHES) $*

model-long: $(MODEL_LONG_SCALES:%=$(MODEL_LONG)/scale_%.txt)
	tclsh tcl/model_long.tcl table $(MODEL_LONG) $(MODEL_LONG_SCALES) | tee $(MODEL_LONG)/table.md

# MODEL AT SS_COLD
# The model bench against the transistors at ss_cold, where SAE waits for
# PREDICT, then the random tables on its parameters with the drawn slice's
# offset: make model-ss
MODEL_SS_NETLIST ?= --schematic
MODEL_SS_OUT := build/signoff-model/ss
MODEL_SS := build/model/ss
MODEL_SS_PARAMS := $(MODEL_SS_OUT)/spec/model/ss_cold/model_params.txt
MODEL_SS_SEARCHES ?= 10000
MODEL_SS_OFFSET_MEAN ?= 9.71e-3
MODEL_SS_OFFSET_SIGMA ?= 5.65e-3

.PHONY: model-ss

$(MODEL_SS_PARAMS): | netlists rtl
	@mkdir -p $(MODEL_SS)
	signoff sim --corner ss_cold $(MODEL_SS_NETLIST) --out $(MODEL_SS_OUT) $(MODEL_CONFIG) model \
		> $(MODEL_SS)/compare.log 2>&1; status=$$?; cat $(MODEL_SS)/compare.log; exit $$status

$(MODEL_SS)/tcam_model.vvp: model/tcam_model.sv model/tcam_model_run.sv rtl/tcam_prienc.sv
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -o $@ $^

$(MODEL_SS)/scale_1.txt: $(MODEL_SS)/tcam_model.vvp $(MODEL_SS_PARAMS) tcl/model_long.tcl tcl/model_random.tcl
	tclsh tcl/model_long.tcl run $< $(MODEL_SS_PARAMS) $@ $(MODEL_SS_SEARCHES) 1 \
		$(MODEL_SS_OFFSET_MEAN) $(MODEL_SS_OFFSET_SIGMA)

model-ss: $(MODEL_SS)/scale_1.txt
	grep -h " = " $(MODEL_SS_OUT)/spec/model/ss_cold/command.log | tee $(MODEL_SS)/compare.txt
	tclsh tcl/model_long.tcl table $(MODEL_SS) 1 | tee $(MODEL_SS)/table.md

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

# ENCODER FOR CO-SIMULATION
IVERILOG ?= iverilog

.PHONY: rtl
rtl: build/rtl/tcam_prienc.vvp

build/rtl/tcam_prienc.vvp: rtl/tcam_prienc.sv mk/rtl.mk
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -o $@ $<

# ENCODER BENCHES
.PHONY: logic
logic:
	tclsh tcl/logic_bench.tcl logic
	tclsh tcl/logic_bench.tcl reset

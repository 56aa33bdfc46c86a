# ENCODER THROUGH OPENROAD
.PHONY: flow
flow:
	tclsh flow/run.tcl

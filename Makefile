SHELL := /bin/bash
export HOME ?= /tmp

LEAVES := tcam_cell tcam_dummy ml_ctrl ml_sa ml_slice ml_bias timing_gen wl_drv bl_drv sl_drv
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
STIM := build/stim/search_stim.spice build/stim/complement_stim.spice build/stim/slice_stim.spice build/stim/slice_ic.spice

.PHONY: all netlists stim test clean
all: netlists stim rtl layout

include mk/rtl.mk
include mk/mismatch.mk
include mk/layout.mk
include mk/flow.mk
include mk/model.mk

netlists: $(NETLISTS)

# ml_slice pulls its children into its own netlist
build/xschem/ml_slice.spice: xschem/ml_ctrl.sch xschem/ml_ctrl.sym xschem/ml_sa.sch xschem/ml_sa.sym

build/xschem/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile xschem/xschemrc -o $(@D) $<
	@test -s $@ && grep -q '^\.subckt $*' $@

stim: $(STIM)

$(STIM) &: tcl/stim.tcl tcl/tcam_ref.tcl benches/search_table.tcl benches/complement_table.tcl benches/slice_table.tcl
	tclsh tcl/stim.tcl build/stim

# The search bench at tt: every key's expected and read address, then the figures
SEARCH_OUT := build/signoff-search

.PHONY: search
search: all
	set -o pipefail; signoff sim --corner tt --out $(SEARCH_OUT) signoff/daematchsense.toml search | tee $(SEARCH_OUT).log
	@cat $(SEARCH_OUT)/spec/search/tt/search_keys.txt

# The search bench with every key the complement of the one before, at tt
COMPLEMENT_OUT := build/signoff-complement

.PHONY: search-complement
search-complement: all
	sed 's|/build/stim/search_stim.spice$$|/build/stim/complement_stim.spice|' benches/search.sp > build/stim/search_complement.sp
	grep -q '/build/stim/complement_stim.spice$$' build/stim/search_complement.sp
	set -o pipefail; signoff sim --corner tt --out $(COMPLEMENT_OUT) benches/search_complement.toml search | tee $(COMPLEMENT_OUT).log
	@cat $(COMPLEMENT_OUT)/spec/search/tt/search_keys.txt

# Each macro run holds about 4.5 GB, so four at a time fit in 24 GB.
SIGNOFF_JOBS ?= 4

# Both configurations run even when the first fails, and the target fails at the end
test: all
	tclsh tests/all.tcl
	@status=0; \
	signoff run -j $(SIGNOFF_JOBS) signoff/ml_slice.toml || status=1; \
	signoff run -j $(SIGNOFF_JOBS) signoff/daematchsense.toml || status=1; \
	exit $$status

clean:
	rm -rf build

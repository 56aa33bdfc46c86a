# MISMATCH, ENERGY AND CROSSINGS
MISMATCH_OUT := build/signoff-mismatch
MISMATCH_SAMPLES ?= 30
MISMATCH_JOBS ?= 2
PREDICT_CORNERS := ss_cold ss_hot sf_hot ff_hot
CROSSING_CORNERS := ss_cold_low ss_hot ff_low_hot ff_cold ff_hot_high

.PHONY: predict-margin predict-margin-drawn energy energy-compare crossings crossings-drawn latch-referral

build/stim/predict_stim.spice build/stim/predict_ic.spice &: tcl/predict_stim.tcl tcl/stim.tcl benches/slice_table.tcl
	tclsh tcl/predict_stim.tcl build/stim

# $(1) target, $(2) configuration, $(3) name of the outputs
define predict_margin_run
$(1): netlists build/stim/predict_stim.spice build/stim/predict_ic.spice $(4)
	@mkdir -p build/mismatch
	set -o pipefail; signoff sim -j $$(MISMATCH_JOBS) --samples $$(MISMATCH_SAMPLES) --out $$(MISMATCH_OUT)/$(3) \
		$(2) predict | tee build/mismatch/$(3).log
	tclsh tcl/predict_margin_table.tcl $$(MISMATCH_OUT)/$(3) \
		build/mismatch/$(3).md $$(MISMATCH_SAMPLES) $$(PREDICT_CORNERS)
	cat build/mismatch/$(3).md
endef
$(eval $(call predict_margin_run,predict-margin,benches/predict_margin.toml,predict_margin,))
$(eval $(call predict_margin_run,predict-margin-drawn,benches/predict_margin_drawn.toml,predict_margin_drawn,layout))

energy: netlists build/stim/predict_stim.spice build/stim/predict_ic.spice
	@mkdir -p build/mismatch
	rm -rf $(MISMATCH_OUT)/energy build/mismatch/energy.txt
	set -o pipefail; signoff sim --corner tt --samples 0 --out $(MISMATCH_OUT)/energy \
		benches/predict_margin.toml energy | tee build/mismatch/energy.log
	cp $(MISMATCH_OUT)/energy/spec/energy/tt/post.log build/mismatch/energy.txt

# The same searches with a precharge-high controller on every line. The
# target fails when a cut line costs more than 0.75 of a matched line.
energy-compare: energy
	rm -rf $(MISMATCH_OUT)/conventional_energy build/mismatch/conventional_energy.txt build/mismatch/energy_compare.txt
	set -o pipefail; signoff sim --corner tt --samples 0 --out $(MISMATCH_OUT)/conventional_energy \
		benches/predict_margin.toml conventional_energy | tee build/mismatch/conventional_energy.log
	cp $(MISMATCH_OUT)/conventional_energy/spec/conventional_energy/tt/post.log build/mismatch/conventional_energy.txt
	tclsh tcl/energy_compare.tcl build/mismatch/energy.txt build/mismatch/conventional_energy.txt \
		build/mismatch/energy_compare.txt

# One macro run at a time, because each holds about 4.4 GB. Every corner runs
# even when one fails, and the target fails at the end.
# $(1) target, $(2) configuration, $(3) output folder under build/mismatch
define crossings_run
$(1): netlists stim $(4)
	@mkdir -p build/mismatch/$(3)
	@status=0; \
	for corner in $$(CROSSING_CORNERS); do \
		signoff sim --corner $$$$corner --out $$(MISMATCH_OUT)/$(3)/$$$$corner \
			$(2) slice > build/mismatch/$(3)/$$$$corner.log 2>&1 || status=1; \
		cat build/mismatch/$(3)/$$$$corner.log; \
	done; \
	exit $$$$status
endef
$(eval $(call crossings_run,crossings,benches/crossings.toml,crossings,))
$(eval $(call crossings_run,crossings-drawn,benches/crossings_drawn.toml,crossings_drawn,layout))

# 10 mV in series with the gate of latch NMOS M3, on a copy of the netlists
LATCH_COPY := build/mismatch/latch_m3

latch-referral: netlists
	@mkdir -p $(LATCH_COPY)
	cp build/xschem/*.spice $(LATCH_COPY)/
	sed -i 's/^XM3 SETB RESETB DP VSS /vm3shift m3gate RESETB 10m\nXM3 SETB m3gate DP VSS /' $(LATCH_COPY)/ml_slice.spice
	grep -q '^vm3shift m3gate RESETB 10m$$' $(LATCH_COPY)/ml_slice.spice
	set -o pipefail; signoff sim --corner tt --samples 0 --out $(MISMATCH_OUT)/latch_base \
		benches/predict_margin.toml offset | tee build/mismatch/latch_base.log
	set -o pipefail; signoff sim --corner tt --samples 0 --out $(MISMATCH_OUT)/latch_m3 -D netlists=$(LATCH_COPY) \
		benches/predict_margin.toml offset | tee build/mismatch/latch_m3.log
	@set -e; \
	base=$$(sed -n 's/^offset_mv = //p' $(MISMATCH_OUT)/latch_base/spec/offset/tt/post.log); \
	shifted=$$(sed -n 's/^offset_mv = //p' $(MISMATCH_OUT)/latch_m3/spec/offset/tt/post.log); \
	test -n "$$base"; test -n "$$shifted"; \
	awk -v base=$$base -v shifted=$$shifted 'BEGIN { printf "offset %.3f mV, with 10 mV on M3 %.3f mV, shift %.3f mV\n", base, shifted, shifted - base }' \
		| tee build/mismatch/latch_referral.txt

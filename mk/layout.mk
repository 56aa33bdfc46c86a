# DRAWN SLICE
MAGIC ?= magic
MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3

.PHONY: layout layout-png
layout: build/layout/ml_slice.gds

# The script empties build/layout first, so a run that stops early leaves no GDS behind.
build/layout/ml_slice.gds: layout/ml_slice.tcl mk/layout.mk
	$(MAGIC) -dnull -noconsole -rcfile $(MAGIC_RC) layout/ml_slice.tcl </dev/null
	@test -s $@

# Picture for the documents, from the built GDS: make layout-png
layout-png: build/layout/ml_slice.gds layout/ml_slice_png.py
	$(PYTHON_EXE) layout/ml_slice_png.py $< doc/ml_slice_layout.png

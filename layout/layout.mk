# Drawn integrator core (Magic with the kit's device generators, sky130A).
# make layout      build/layout/sgc_core.gds (core-2 size) and sgc_core1..5.gds, the ladder's five
#                  cores at their own sizes (and .mag with their sub-cells), one Magic run
# make layout-png  doc/sgc_core.png, the drawn core as KLayout renders it
# signoff/core.toml checks the five cores (DRC, LVS) and extracts them
MAGIC ?= magic
MAGICRC ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3
CORE_NS := 1 2 3 4 5
CORE_GDS := $(foreach n,$(CORE_NS),build/layout/sgc_core$(n).gds)

.PHONY: layout layout-png

layout: build/layout/sgc_core.gds $(CORE_GDS)

build/layout/sgc_core.gds $(CORE_GDS) &: layout/sgc_core.tcl
	mkdir -p build/layout
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/sgc_core.tcl \
		< /dev/null > build/layout/magic.log 2>&1
	@for f in build/layout/sgc_core.gds $(CORE_GDS); do \
		test -s $$f || { tail -20 build/layout/magic.log; echo "$$f not written"; exit 1; }; done

layout-png: doc/sgc_core.png

doc/sgc_core.png: build/layout/sgc_core.gds layout/plot.py
	$(PYTHON_EXE) layout/plot.py $< $@ 1400


# Drawn integrator core (Magic with the kit's device generators, sky130A).
# make layout      build/layout/sgc_core.gds (and .mag with its sub-cells)
# make layout-png  doc/sgc_core.png, the drawn core as KLayout renders it
MAGIC ?= magic
MAGICRC ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3

.PHONY: layout layout-png extracted

layout: build/layout/sgc_core.gds

build/layout/sgc_core.gds: layout/sgc_core.tcl
	mkdir -p build/layout
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/sgc_core.tcl \
		< /dev/null > build/layout/magic.log 2>&1
	@test -s $@ || { tail -20 build/layout/magic.log; exit 1; }

layout-png: doc/sgc_core.png

doc/sgc_core.png: build/layout/sgc_core.gds layout/plot.py
	$(PYTHON_EXE) layout/plot.py $< $@ 1400

# The extracted core as the benches instantiate it: Magic's netlist (signoff extract writes it only
# after an LVS match) with the schematic's parameters declared on its .subckt line, unused, so a
# bench that sizes sgc_core still parses; the drawing is the core-2 size whatever they say.
extracted: build/layout/sgc_core_x.spice

build/layout/sgc_core_x.spice: build/layout/sgc_core.gds ip/sgc_gm.spice ip/sgc_mem.spice ip/sgc_core.spice
	$(SIGNOFF) extract layout/extract.toml sgc_core
	sed '/^\.subckt sgc_core /s/$$/ wa=84.22 wup=29.095 wdn=17.02 wy=24.72/' build/extracted/sgc_core.spice > $@
	@grep -q '^\.subckt sgc_core .* wy=24.72$$' $@ || { echo "no sgc_core subckt line in the extraction"; exit 1; }

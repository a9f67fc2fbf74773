MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3

.PHONY: layout layout-png kit-rules

layout: build/layout/gm_slice.gds

# the script writes its cells into build/layout, so it starts from an empty folder
build/layout/gm_slice.gds: layout/gm_slice.tcl build/netlist/gm_slice.spice
	rm -rf build/layout
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/gm_slice.tcl >build/layout/magic.log 2>&1
	@test -s $@ || { tail -20 build/layout/magic.log; echo "no layout for gm_slice"; exit 1; }

layout-png: doc/plots/gm_slice_layout.png

doc/plots/gm_slice_layout.png: build/layout/gm_slice.gds layout/plot.py
	@mkdir -p doc/plots
	klayout -zz -r layout/plot.py -rd gds=$< -rd png=$@ -rd lyp=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp

kit-rules: build/layout/gm_slice.gds
	$(PYTHON_EXE) scripts/kit_rules.py $<

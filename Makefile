PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(addprefix build/netlist/,$(addsuffix .spice,$(CELLS)))
PYTHON ?= python3

.PHONY: all deps netlists test filter crossings nodesets plots logic model_records model_residue records_tran trimyield clean

all: netlists layout

netlists: $(NETLISTS)

# the python packages that the measurements and tests import
deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# leaf schematics are typed out from their device tables
xschem/%.sch: xschem/%.py xschem/sheet.py
	cd xschem && $(PYTHON) $*.py

# xschem can exit non-zero after writing a good netlist, so the file decides
build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	@rm -f $@
	-@xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' \
		-o build/netlist -N $*.spice $< >build/netlist/$*.log 2>&1
	@grep -q '^\*\*\.subckt $* ' $@ || { cat build/netlist/$*.log; echo "no netlist for $*"; rm -f $@; exit 1; }

clean:
	rm -rf build

include layout/layout.mk

# the tests: product code, then sign-off of every configuration, then what is still open
test: deps netlists layout
	$(PYTHON) -m pytest -q tests
	$(PYTHON_EXE) scripts/kit_rules.py build/layout/gm_slice.gds
	@set -e; for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
		signoff run $$config; done
	@echo "signoff/pending:"; cat signoff/pending

# the whole filter at the typical corner: f0, Q, code, THD and the output gains
filter: deps netlists layout
	@echo "filter: extracting the slice, then at typical the trim bench (untrimmed ac, code, ac at each q, thd)"
	@echo "filter: and the ac response against the ideal biquad, side by side; about 2 minutes"
	signoff sim signoff/dowsefilter.toml trim ac --corner typical -j 2 --out build/filter

# benches/operating_point.inc from the whole filter's typical operating point at each q;
# run again after a change to any block, and commit the file with the change
nodesets: deps netlists layout
	$(PYTHON) scripts/nodesets.py

# each block's shortest bench at the crossings of the corners, outside CI
crossings: deps netlists layout
	$(PYTHON) scripts/crossings.py

# the datasheet's plots, from typical-corner runs with the extracted slice, and f0 against the code at every corner
plots: deps netlists layout-png
	signoff sim signoff/dowsefilter.toml plot_response --corner typical --at q=0.5,1,5 -j 2 --out build/plots/plot_response
	signoff sim signoff/dowsefilter.toml plot_trim --corner typical,slow_cold,slow_hot,fast_cold,fast_hot \
		--at code=0,6,12,18,24,31 -j 2 --out build/plots/plot_trim
	signoff sim signoff/dowsefilter.toml q5ring --corner typical --out build/plots/q5ring
	signoff sim signoff/dowsefilter.toml plot_noise --corner typical --out build/plots/plot_noise
	signoff sim signoff/dowsefilter.toml plot_thd --corner typical --out build/plots/plot_thd
	$(PYTHON) scripts/plots.py build/plots

# 30 mismatch samples at each slow and fast corner, each trimmed on its own f0, into
# doc/records/trimyield.txt, outside CI
trimyield: deps netlists layout
	$(PYTHON) scripts/trimyield.py

# bp thd over input level and code, and at q=0.5 and q=5, into doc/records/thd.txt (about 13 minutes)
records_tran: deps netlists layout
	$(PYTHON) scripts/records_tran.py

# the control register's testbench, reset test and OpenROAD flow
logic: deps
	signoff sim signoff/dowsefilter.toml logic flow --corner typical -j 2 --out build/logic

# the testbench's filter law, from the calculator's law; commit it with its generator
rtl/filter_law.svh: scripts/filter_law.py dowsefilter/trim.py dowsefilter/f0_residue.txt
	$(PYTHON) scripts/filter_law.py

# the model's records at the five corners, outside CI (about 9 minutes on 2 cores)
model_records: deps netlists layout
	$(PYTHON) scripts/records.py tables

# the trim law's residue from the model at typical; commit dowsefilter/f0_residue.txt with it
model_residue: deps netlists layout
	$(PYTHON) scripts/records.py residue

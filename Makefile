PDK_ROOT ?= /opt/pdk
KIT := $(PDK_ROOT)/ihp-sg13g2
STDCELL := $(KIT)/libs.ref/sg13g2_stdcell
PYTHON ?= python3
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
LAYOUT_CELLS := r2r_dac ota sdh_network clkgen
CONFIG := signoff/bonhold.toml

# Magic, which signoff runs to extract the drawn cells, crashes when HOME is unset or missing
ifeq ($(wildcard $(HOME)),)
export HOME := $(CURDIR)/build/home
$(shell mkdir -p $(HOME))
endif

.PHONY: all seq tables layout merged views layout-png crossings pd-breakdown patterns seq-tb seq-reset test chain chain-from-pd signoff plots datasheet inl-vs-rref slow-clock reference-charge timing-diagram pin-map liberty-char liberty clean

all: seq tables layout merged views

# sequencer: the stock flow's routed block, written as a SPICE subcircuit with every instance of its final
# DEF, fill and decap cells too
FLOW_RESULTS := build/flow/results/ihp-sg13g2/seq/base
seq: build/seq/seq.spice build/seq/seq_run.ic build/seq/seq_run_flat.ic

$(FLOW_RESULTS)/6_final.def $(FLOW_RESULTS)/6_final.gds &: rtl/seq.sv flow/config.mk flow/pdn.tcl flow/io.tcl \
		flow/seq.sdc flow/sta.tcl flow/run.sh
	bash flow/run.sh

build/seq/seq.spice build/seq/seq_run.ic build/seq/seq_run_flat.ic &: $(FLOW_RESULTS)/6_final.def scripts/seq_netlist.py
	mkdir -p build/seq
	$(PYTHON) scripts/seq_netlist.py $< $(STDCELL)/spice/sg13g2_stdcell.spice $(STDCELL)/lef/sg13g2_stdcell.lef \
		--spice build/seq/seq.spice --ic build/seq/seq_run.ic --ic-flat build/seq/seq_run_flat.ic

# drawn core: one gdstk script a cell, GDS in build/layout, then the macro from the four cells and the
# routed sequencer
layout: $(LAYOUT_CELLS:%=build/layout/%.gds) build/layout/bonhold.gds

# the layout scripts run in the Python that carries KLayout's module, which needs gdstk beside it
build/layout/.gdstk:
	mkdir -p build/layout
	$(LAYOUT_PYTHON) -m pip install -q --disable-pip-version-check gdstk==1.0.2
	touch $@

build/layout/%.gds: layout/%.py layout/devices.py cells/%.spice | build/layout/.gdstk
	$(LAYOUT_PYTHON) layout/$*.py $@

build/layout/bonhold.gds: layout/bonhold.py layout/devices.py cells/bonhold.spice $(LAYOUT_CELLS:%=build/layout/%.gds) \
		$(FLOW_RESULTS)/6_final.gds | build/layout/.gdstk
	$(LAYOUT_PYTHON) layout/bonhold.py $@

# Magic's extraction with the parallel fingers of each device merged, which the sign-off simulates: it
# is the same circuit with a third of the devices, so the extracted benches run three to ten times faster
merged: $(LAYOUT_CELLS:%=build/merged/%.spice) build/merged/bonhold.spice

build/merged/%.spice: build/layout/%.gds layout/extract.toml scripts/merge_fingers.py
	signoff extract layout/extract.toml $*
	$(PYTHON) scripts/merge_fingers.py build/extracted/$*.spice $@

# LEF abstracts of the drawn cells and of the macro, from their GDS
views: $(LAYOUT_CELLS:%=build/views/%.lef) build/views/bonhold.lef

build/views/%.lef: build/layout/%.gds cells/%.spice scripts/write_lef.py | build/layout/.gdstk
	$(LAYOUT_PYTHON) scripts/write_lef.py $< $@ --schematic cells/$*.spice

# layout pictures, committed beside their generator
layout-png: layout
	$(LAYOUT_PYTHON) layout/picture.py $(LAYOUT_CELLS:%=build/layout/%.gds) build/layout/bonhold.gds --out doc

# gm/ID, threshold and switch tables
tables: build/tables/switch_ron.csv

build/tables/switch_ron.csv: scripts/sizing_tables.py
	$(PYTHON) scripts/sizing_tables.py --out build/tables

# bench stimuli, committed beside their generator
patterns:
	$(PYTHON) scripts/write_patterns.py

# sequencer benches
build/tb/seq_tb.vvp: rtl/seq.sv tb/seq_tb.sv
	mkdir -p build/tb
	iverilog -g2012 -o $@ rtl/seq.sv tb/seq_tb.sv

build/tb/seq_reset.vvp: rtl/seq.sv tb/seq_reset.sv
	mkdir -p build/tb
	iverilog -g2012 -o $@ rtl/seq.sv tb/seq_reset.sv

seq-tb: build/tb/seq_tb.vvp
	vvp -n $<

seq-reset: build/tb/seq_reset.vvp
	vvp -n $<

test: seq
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	$(PYTHON) -m pytest -q tests

# the chain at typical, with everything that the sign-off configuration names; the layouts are drawn
# four at a time, as in .ci/run
chain:
	$(MAKE) -j4 layout
	$(MAKE) all
	signoff sim $(CONFIG) chain_step chain_seq --corner tt

# chain_step from power-down at typical, outside CI: the sequencer wakes the chain before the pattern
chain-from-pd: all
	signoff sim benches/chain_from_pd.toml chain_from_pd --corner tt --out build/chain_from_pd

signoff: all
	signoff run $(CONFIG)

# crossings of the ranges, outside CI: each block's shortest bench, and chain_seq slow and cold
CROSSINGS := ss_cold,fast_hot_low,slow_bcs,fast_wcs

crossings: all
	signoff sim benches/crossings.toml r2r_dc ota_gain sdh_static clkgen_timing --corner $(CROSSINGS) --out build/crossings/blocks
	signoff sim benches/crossings.toml chain_seq --corner ss_cold --out build/crossings/chain_seq

# power-down current of each block from each supply pin at ff_hot, outside CI (benches/pd.toml includes nothing locked)
pd-breakdown: all
	signoff sim benches/pd.toml pd_breakdown --corner ff_hot --out build/pd_breakdown

# application figures of the datasheet, outside CI; each writes its results file in doc/ and the
# datasheet's application section (doc/application.rst)
APPLICATION := benches/application.toml

inl-vs-rref: all
	$(PYTHON) -m pip install -q --disable-pip-version-check matplotlib==3.11.2
	signoff sim $(APPLICATION) inl_rref -j 2 --out build/application/inl_rref
	$(PYTHON) scripts/application.py inl-rref build/application/inl_rref
	$(PYTHON) scripts/application.py document

slow-clock: all
	signoff sim $(APPLICATION) slow_clock --corner ff_hot -j 2 --out build/application/slow_clock
	$(PYTHON) scripts/application.py slow-clock build/application/slow_clock
	$(PYTHON) scripts/application.py document

reference-charge: all
	signoff sim $(APPLICATION) reference_charge --corner tt,ss_hot,ff_hot -j 2 --out build/application/reference_charge
	$(PYTHON) scripts/application.py references build/application/reference_charge
	$(PYTHON) scripts/application.py document

timing-diagram: all
	$(PYTHON) -m pip install -q --disable-pip-version-check matplotlib==3.11.2
	signoff sim $(CONFIG) wake chain_seq --corner tt --samples 0 -j 2 --out build/application/timing
	$(PYTHON) scripts/application.py timing build/application/timing/spec/wake/tt build/application/timing/spec/chain_seq/tt
	$(PYTHON) scripts/application.py document

pin-map: build/layout/bonhold.gds
	$(PYTHON) scripts/application.py pins build/layout/bonhold.gds
	$(PYTHON) scripts/application.py document

# Liberty view, outside CI: the characterisation of the extracted macro at the slow and fast corners writes
# benches/liberty_results.json, and the Liberty files are written from it into build/views (doc/liberty.rst)
liberty-char: all
	$(PYTHON) scripts/characterise.py run

liberty: benches/liberty_results.json scripts/write_liberty.py build/layout/bonhold.gds
	$(PYTHON) scripts/write_liberty.py $< --out build/views --gds build/layout/bonhold.gds
	bash scripts/read_liberty.sh build/views/bonhold_*.lib

plots:
	$(PYTHON) -m pip install -q --disable-pip-version-check matplotlib==3.11.2
	$(PYTHON) scripts/plot_chain.py

# datasheet and its curves from the last whole sign-off run in build/signoff, committed beside their generator
datasheet:
	$(PYTHON) -m pip install -q --disable-pip-version-check matplotlib==3.11.2 gdstk==1.0.2
	$(PYTHON) scripts/datasheet.py

clean:
	rm -rf build

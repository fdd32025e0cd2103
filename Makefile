PDK_ROOT ?= /opt/pdk
STD_CELLS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
LIBERTY := sky130_fd_sc_hd__tt_025C_1v80.lib

RTL := rtl/sar_ctrl.sv rtl/sar_ctrl_cosim.v

MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all cosim flow gates synth layout layout-png test check convert crossings model-mc datasheet-plots clean
.DELETE_ON_ERROR:

all: cosim flow gates layout

cosim: build/sar_ctrl_cosim.so

gates: build/sar_ctrl_gates.spice

# vlnggen writes into the directory it runs in and exits 0 on a failed
# build, so the library is removed first and checked afterwards
build/sar_ctrl_cosim.so: $(RTL)
	mkdir -p build
	rm -rf build/sar_ctrl_cosim.so build/sar_ctrl_cosim_obj_dir
	cd build && ngspice vlnggen -- -sv --top-module sar_ctrl_cosim $(addprefix ../,$(RTL))
	test -f $@

# drawn cells, one Magic script each
DRAWN := sar_cdac sar_sample sar_preamp sar_latch
LAYOUTS := $(DRAWN:%=build/layout/%.gds)

layout: $(LAYOUTS)

build/layout/%.gds: layout/%.tcl layout/draw.tcl
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGIC_RC) $< > build/layout/$*.log 2>&1 || (tail -20 build/layout/$*.log; exit 1)
	test -f $@

# the array script reads the bridge size from the schematic
build/layout/sar_cdac.gds: spice/sar_cdac.spice

# by hand, not in CI
layout-png: $(LAYOUTS)
	for cell in $(DRAWN); do \
		layers=$$( [ $$cell = sar_cdac ] && echo routing || echo devices ); \
		klayout -zz -r scripts/layout_png.py -rd gds=build/layout/$$cell.gds -rd png=doc/$${cell}_layout.png \
			-rd layers=$$layers || exit 1; \
	done

spice/sar_cdac.spice: scripts/gen_cdac.py
	python3 scripts/gen_cdac.py $@

build/$(LIBERTY):
	mkdir -p build
	ln -sf $(STD_CELLS)/lib/$(LIBERTY) $@

FLOW_RESULTS := build/flow/results/sky130hd/sar_ctrl/base

flow: $(FLOW_RESULTS)/6_final.odb

# the stock flow runs from its own Makefile with every output under build/flow,
# and starts afresh so that a run never mixes old and new steps
$(FLOW_RESULTS)/6_final.odb: rtl/sar_ctrl.sv flow/config.mk flow/constraint.sdc
	test -n "$(FLOW_HOME)"
	rm -rf build/flow
	mkdir -p build/flow
	cd build/flow && TMPDIR=/tmp $(MAKE) -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/flow/config.mk \
		WORK_HOME=. PDK_ROOT=$(PDK_ROOT) finish > flow.log 2>&1 || (tail -30 flow.log; exit 1)
	test -f $@

$(FLOW_RESULTS)/6_final.v: $(FLOW_RESULTS)/6_final.odb
	test -f $@

build/sar_ctrl_routed.json: $(FLOW_RESULTS)/6_final.v scripts/routed_ctrl.ys build/$(LIBERTY)
	yosys -q -l build/routed_ctrl.log -s scripts/routed_ctrl.ys

build/sar_ctrl_gates.spice: build/sar_ctrl_routed.json scripts/gate_netlist.py
	python3 scripts/gate_netlist.py build/sar_ctrl_routed.json $(STD_CELLS)/spice/sky130_fd_sc_hd.spice $@

# plain yosys synthesis for a quick cell count, by hand
synth: build/sar_ctrl_synth.json

# yosys abc hangs when TMPDIR is long
build/sar_ctrl_synth.json: rtl/sar_ctrl.sv scripts/synth_ctrl.ys build/$(LIBERTY)
	TMPDIR=/tmp yosys -q -l build/synth_ctrl.log -s scripts/synth_ctrl.ys

test:
	python3 -m pytest -q tests

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

check: all test
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

# one conversion run at tt, codes printed
convert: cosim
	signoff sim signoff/sar_adc.toml convert --corner tt
	grep -E '^conversion|max_error' build/signoff/sar_adc.sim.convert/spec/convert/tt/run.log

# block benches, startup, convert, drivers, carries and modes at every crossing corner, outside CI
JOBS ?= $(shell nproc)
CROSSING_BENCHES := preamp recovery latch sample bias leakage startup convert drivers carries modes
CROSSING_CONFIG := corners/crossings.toml
CROSSING_CORNERS = $(shell python3 scripts/crossings.py --config $(CROSSING_CONFIG) --list-corners)

# a failing bench must not stop the record, so the exit status is kept for
# the script instead of ending the recipe
crossings: cosim layout
	rm -rf build/crossings
	mkdir -p build/crossings
	status=0; signoff sim $(CROSSING_CONFIG) $(CROSSING_BENCHES) \
		--corner $(CROSSING_CORNERS) -j $(JOBS) --out build/crossings/sim \
		> build/crossings/sim.log 2>&1 || status=$$?; \
	echo $$status > build/crossings/sim.status
	python3 scripts/crossings.py --config $(CROSSING_CONFIG) --run build/crossings \
		--benches $(CROSSING_BENCHES) --out doc/crossings.md

# model dnl over the mim mismatch of the weights bench, outside CI
# a sample that misses the array's own row makes signoff sim exit 1, which must not stop
# the record, so the script checks instead that every sample ran and printed its weights
MC_SAMPLES ?= 200
MC_JOBS ?= 2

model-mc: layout
	rm -rf build/model_mc
	mkdir -p build/model_mc
	signoff sim signoff/sar_cdac.toml weights --samples $(MC_SAMPLES) --corner tt \
		-j $(MC_JOBS) --out build/model_mc/sim > build/model_mc/sim.log 2>&1 || true
	python3 scripts/model_mc.py --run build/model_mc/sim --samples $(MC_SAMPLES) \
		--work build/model_mc/model --jobs $(MC_JOBS) --out doc/model_mc.md

# datasheet plots, by hand: model and convert benches at the three corners,
# with the convert runs of make crossings where they exist
DATASHEET_CROSSINGS := $(wildcard build/crossings/sim/spec/convert)
datasheet-plots: cosim layout
	rm -rf build/datasheet
	signoff sim signoff/sar_adc.toml model convert --corner tt,ss_cold,ff_hot -j $(JOBS) \
		--out build/datasheet/sim > build/datasheet.log 2>&1 || (tail -20 build/datasheet.log; exit 1)
	python3 scripts/datasheet_plots.py --spec build/datasheet/sim/spec \
		$(if $(DATASHEET_CROSSINGS),--crossings build/crossings/sim/spec) --out doc

# build/ also holds sign-off runs, so only these outputs are removed
clean:
	rm -rf build/sar_ctrl_cosim.so build/sar_ctrl_cosim_obj_dir build/$(LIBERTY)
	rm -f build/sar_ctrl_synth.json build/synth_ctrl.log build/sar_ctrl_gates.spice
	rm -f build/sar_ctrl_routed.json build/routed_ctrl.log
	rm -rf build/flow
	rm -rf build/layout

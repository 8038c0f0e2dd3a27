XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3
CELLS := kt_bias kt_stage1 kt_stage2 kt_trimdac kt_feedback kt_switches
NETLISTS := $(CELLS:%=build/netlist/%.spice)
XSCHEM_HOME := $(if $(HOME),$(HOME),/tmp)/.xschem

.PHONY: all netlists model layout picture demo test check crossings flow budget stats datasheet clean
all: netlists cosim model

build/python.stamp: requirements.txt
	@mkdir -p $(@D)
	python3 -m pip install -q -r requirements.txt
	touch $@

netlists: $(NETLISTS)

xschem/kt_trimdac.sch: design/gen_trimdac.py
	python3 $< $@

# xschem exits 0 without a netlist when HOME has no .xschem, so make it and test the output
build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(XSCHEM_HOME)
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -o $(@D) $<
	@grep -q '^\.subckt $*' $@ || { echo "no netlist for $*" >&2; rm -f $@; exit 1; }

include mk/cosim.mk

# Verilog-A model of the amplifier and DAC units, and the core that holds them
MODEL_OSDI := build/model/kurtrim_amp.osdi
model: $(MODEL_OSDI) model/kt_core_model.spice

model/kt_core_model.spice: model/gen_core_model.py
	python3 $< $@

$(MODEL_OSDI): model/kurtrim_amp.va
	@mkdir -p $(@D)
	rm -f $@
	openvaf $< -o $@
	test -f $@

# the offset budget reads the Pelgrom coefficients of its own extraction step
build/pelgrom.json: design/pelgrom.py design/kit.py measure/rawfile.py | build/python.stamp
	python3 design/pelgrom.py --out $@

budget: build/pelgrom.json
	python3 design/offset_budget.py --coefficients $<

# Magic reports a script error and still exits 0, so test its log and the cell
layout:
	rm -rf build/layout
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/kt_core.tcl > build/layout/magic.log 2>&1
	@! grep -A3 'Error parsing' build/layout/magic.log
	@test -f build/layout/kt_core.mag

# KLayout's Python module comes with $(PYTHON_EXE), not with the project's python3
picture: layout
	$(PYTHON_EXE) layout/picture.py build/layout/kt_core.gds doc/img/kt_core_layout.png

demo: all layout build/python.stamp
	signoff sim signoff/kurtrim.toml system --corner tt
	@mkdir -p build/demo
	python3 -m measure.plot_system build/signoff/kurtrim.sim.system/spec/system/tt/system.raw build/demo/system_tt.png
	@echo "wrote build/demo/system_tt.png"

test: all build/python.stamp
	python3 -m pytest -q tests

# The three sign-off runs go side by side, because the long benches of one
# leave cores idle that the others fill. Each log is printed once its run ends.
SIGNOFF_CONFIGS := kurtrim kt_core crossings
check: test layout
	@mkdir -p build/signoff
	@for config in $(SIGNOFF_CONFIGS); do \
	  signoff run signoff/$$config.toml > build/signoff/$$config.log 2>&1 & echo $$! > build/signoff/$$config.pid; \
	done; \
	status=0; \
	for config in $(SIGNOFF_CONFIGS); do \
	  wait $$(cat build/signoff/$$config.pid) || status=1; \
	  echo "signoff run signoff/$$config.toml"; cat build/signoff/$$config.log; \
	done; \
	exit $$status

# the crossing table of doc/crossings.rst
crossings: all layout build/python.stamp
	signoff run signoff/crossings.toml
	python3 -m measure.crossings_table build/signoff/crossings/spec/values.csv doc/crossings_table.rst \
	  --source "signoff run signoff/crossings.toml, run by make crossings"

# kurtrim_sar through the stock ORFS flow, with its slack and violations
flow:
	rm -rf build/flow
	python3 flow/run_flow.py --work build/flow

# The model's 200 calibrations at every corner and their histogram for the datasheet.
# A missed row is recorded in the logs and the plot, and a run that gave no
# results stops the plot.
STATS_CORNERS := tt slow_cold fast_hot
stats: all layout build/python.stamp
	rm -rf build/stats
	@mkdir -p build/stats
	for corner in $(STATS_CORNERS); do \
	  signoff sim signoff/kurtrim.toml model --corner $$corner --out build/stats/$$corner \
	    > build/stats/$$corner.log 2>&1 & \
	done; wait
	@for corner in $(STATS_CORNERS); do tail -n 3 build/stats/$$corner.log; done
	python3 model/plot_stats.py doc/img/model_offset_histogram.png \
	  $(foreach corner,$(STATS_CORNERS),$(corner)=build/stats/$(corner)/spec/model/$(corner)/model_seeds.csv) \
	  --source "signoff sim signoff/kurtrim.toml model at each corner, run by make stats"

# The datasheet's tables and curves from the sign-off runs of make check. A run
# whose values.csv is missing is made first, and one that exists is used as it is.
DATASHEET_RUNS := build/signoff/kurtrim/spec/values.csv build/signoff/crossings/spec/values.csv

build/signoff/%/spec/values.csv:
	$(MAKE) all layout build/python.stamp
	signoff run signoff/$*.toml

datasheet: $(DATASHEET_RUNS) build/python.stamp
	python3 -m measure.datasheet doc/datasheet_tables.rst
	python3 -m measure.datasheet_plots build/signoff/kurtrim doc/img
	python3 model/plot_stats.py doc/img/model_offset_histogram.png \
	  $(foreach corner,$(STATS_CORNERS),$(corner)=build/signoff/kurtrim/spec/model/$(corner)/model_seeds.csv) \
	  --source "make check: signoff run signoff/kurtrim.toml, bench model"

clean:
	rm -rf build

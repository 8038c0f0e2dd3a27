XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3
CELLS := kt_bias kt_stage1 kt_stage2 kt_trimdac kt_feedback kt_switches
NETLISTS := $(CELLS:%=build/netlist/%.spice)
XSCHEM_HOME := $(if $(HOME),$(HOME),/tmp)/.xschem

.PHONY: all netlists layout picture demo test check crossings flow budget clean
all: netlists cosim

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

check: test layout
	signoff run signoff/kurtrim.toml
	signoff run signoff/kt_core.toml
	signoff run signoff/crossings.toml

# the crossing table of doc/crossings.rst
crossings: all layout build/python.stamp
	signoff run signoff/crossings.toml
	python3 -m measure.crossings_table build/signoff/crossings/spec/values.csv doc/crossings_table.rst \
	  --source "signoff run signoff/crossings.toml, run by make crossings"

# kurtrim_sar through the stock ORFS flow, with its slack and violations
flow:
	rm -rf build/flow
	python3 flow/run_flow.py --work build/flow

clean:
	rm -rf build

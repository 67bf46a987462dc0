XSCHEMRC ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CONFIG := signoff/ilmsubsampler.toml
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/netlist/%.spice)

.PHONY: all setup netlists model model-params plots loop logic test signoff clean

all: netlists model

# tclsh with tcltest is the only piece a fresh machine may lack; the EDA tools and the PDK are part of the machine
setup:
	@echo 'package require tcltest; exit 0' | tclsh >/dev/null 2>&1 || \
	    (apt-get update -qq && DEBIAN_FRONTEND=noninteractive apt-get install -y -qq tcl tcllib >/dev/null)
	@for tool in xschem ngspice signoff tclsh iverilog vvp openvaf; do command -v $$tool >/dev/null || { echo "missing tool: $$tool"; exit 1; }; done
	@mkdir -p $(HOME)/.xschem

netlists: setup $(NETLISTS)

build/netlist/%.spice: cells/%.sch tools/netlist_fix.tcl
	@mkdir -p $(HOME)/.xschem build/netlist/raw
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(CURDIR)/build/netlist/raw $(CURDIR)/$< >/dev/null
	tclsh tools/netlist_fix.tcl build/netlist/raw/$*.spice $@

loop: netlists
	signoff sim $(CONFIG) loop --corner typical -j 2

model: build/model/ilm_osc.osdi build/model/pll_ctrl_cosim

build/model/ilm_osc.osdi: model/ilm_osc.va
	@mkdir -p build/model
	openvaf $< -o $@

build/model/pll_ctrl_cosim: model/pll_ctrl_cosim.sv $(wildcard rtl/*.sv)
	@mkdir -p build/model
	iverilog -g2012 -o $@ model/pll_ctrl_cosim.sv $(wildcard rtl/*.sv)

# writes model/params/CORNER.spice from the model bench's block measurements
model-params: netlists
	tclsh model/make_params.tcl

# drawn from a cold start of the model at typical; the PNG is committed
plots: doc/plots/lock_transient.png

doc/plots/lock_transient.png: model/plot_lock.py model/params/typical.spice model/ilmsubsampler_model.spice build/model/ilm_osc.osdi build/model/pll_ctrl_cosim
	python3 -c 'import matplotlib' 2>/dev/null || python3 -m pip install --quiet matplotlib
	python3 model/plot_lock.py build/model $@

logic:
	signoff sim $(CONFIG) logic --corner typical -j 1

test: setup
	tclsh tests/all.tcl

signoff: netlists
	signoff run $(CONFIG)

clean:
	rm -rf build

XSCHEMRC ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CONFIG := signoff/ilmsubsampler.toml
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/netlist/%.spice)

.PHONY: all setup netlists loop test signoff clean

all: netlists

# tclsh with tcltest is the only piece a fresh machine may lack; the EDA tools and the PDK are part of the machine
setup:
	@echo 'package require tcltest; exit 0' | tclsh >/dev/null 2>&1 || \
	    (apt-get update -qq && DEBIAN_FRONTEND=noninteractive apt-get install -y -qq tcl tcllib >/dev/null)
	@for tool in xschem ngspice signoff tclsh; do command -v $$tool >/dev/null || { echo "missing tool: $$tool"; exit 1; }; done
	@mkdir -p $(HOME)/.xschem

netlists: setup $(NETLISTS)

build/netlist/%.spice: cells/%.sch tools/netlist_fix.tcl
	@mkdir -p $(HOME)/.xschem build/netlist/raw
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(CURDIR)/build/netlist/raw $(CURDIR)/$< >/dev/null
	tclsh tools/netlist_fix.tcl build/netlist/raw/$*.spice $@

loop: netlists
	signoff sim $(CONFIG) loop --corner typical

test: setup
	tclsh tests/all.tcl

signoff: netlists
	signoff run $(CONFIG)

clean:
	rm -rf build

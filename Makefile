XSCHEMRC ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CONFIG := signoff/ilmsubsampler.toml
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/netlist/%.spice)

.PHONY: all netlists loop test signoff clean

all: netlists

netlists: $(NETLISTS)

build/netlist/%.spice: cells/%.sch tools/netlist_fix.tcl
	@mkdir -p $(HOME)/.xschem build/netlist/raw
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(CURDIR)/build/netlist/raw $(CURDIR)/$< >/dev/null
	tclsh tools/netlist_fix.tcl build/netlist/raw/$*.spice $@

loop: netlists
	signoff sim $(CONFIG) loop --corner typical

test:
	tclsh tests/all.tcl

signoff: netlists
	signoff run $(CONFIG)

clean:
	rm -rf build

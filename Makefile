# plural_harvest build and checks

PDK_ROOT ?= /opt/pdk
PDK := ihp-sg13g2
export PDK_ROOT PDK

XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/netlist/%.spice,$(SCHEMATICS))
CONFIG := signoff/plural_harvest.toml

.PHONY: all netlists test typ signoff pending clean

all: netlists

netlists: $(NETLISTS)

# xschem exits 1 without a netlist when HOME has no .xschem folder
build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(HOME)/.xschem $(@D)
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl 'set top_is_subckt 1; set undo_type memory' -o $(abspath $(@D)) $<
	@test -s $@
	@! grep -n 'IS MISSING' $@ || (rm -f $@; false)

test: netlists
	tclsh tests/all.tcl

# The macro at typical: efficiency over the 20 kOhm amplitudes
typ: netlists
	signoff sim $(CONFIG) rect20k --corner typ --samples 0

signoff: netlists
	signoff run $(CONFIG)

pending:
	@cat signoff/pending

clean:
	rm -rf build

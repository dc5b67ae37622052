# plural_harvest build and checks

PDK_ROOT ?= /opt/pdk
PDK := ihp-sg13g2
export PDK_ROOT PDK

XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/netlist/%.spice,$(SCHEMATICS))
CONFIG := signoff/plural_harvest.toml

.PHONY: all netlists test typ signoff pending clean core crossings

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

# The core alone at one point, outside signoff:
#   make core CORNER=slow_cold VRF=0.45 EN2=1 EN3=1 RLOAD=20k
# IC_VOUT, IC_TAP and IC_V2 start the rails near their settled values.
CORNER ?= typ
VRF ?= 0.6
EN2 ?= 1
EN3 ?= 1
RLOAD ?= 20k
TSTOP ?= 2u
IC_VOUT ?= 0
IC_TAP ?= 0
IC_V2 ?= 0
MODELS := $(PDK_ROOT)/$(PDK)/libs.tech/ngspice/models
CORE_CELLS := dd_stage_b1 dd_stage_b2 dd_stage_b3 rf_switch_b2 rf_switch_b3
CORE_RUN := build/core/$(CORNER)_vrf$(VRF)_en$(EN3)$(EN2)_$(RLOAD)
corner_typ := tt 1.2 27 typ typ typ tt
corner_slow_cold := ss 1.08 0 wcs wcs wcs ss
corner_fast_hot := ff 1.32 85 bcs bcs bcs ff
core_corner = $(word $(1),$(corner_$(CORNER)))

core: $(addprefix build/netlist/,$(addsuffix .spice,$(CORE_CELLS)))
	@test -n "$(corner_$(CORNER))" || (echo "unknown CORNER $(CORNER)"; false)
	@mkdir -p $(CORE_RUN)
	cat $^ > $(CORE_RUN)/cells.spice
	cp $(PDK_ROOT)/$(PDK)/libs.tech/ngspice/.spiceinit $(CORE_RUN)/
	{ echo "* run at $(call core_corner,1), $(call core_corner,2) V, $(call core_corner,3) C, res $(call core_corner,4), cap $(call core_corner,5), hbt $(call core_corner,6)"; \
	  echo ".lib $(MODELS)/cornerMOSlv.lib mos_$(call core_corner,1)"; \
	  echo ".lib $(MODELS)/cornerMOShv.lib mos_$(call core_corner,1)"; \
	  echo ".lib $(MODELS)/cornerRES.lib res_$(call core_corner,4)"; \
	  echo ".lib $(MODELS)/cornerCAP.lib cap_$(call core_corner,5)"; \
	  echo ".lib $(MODELS)/cornerHBT.lib hbt_$(call core_corner,6)"; \
	  echo ".lib $(MODELS)/cornerDIO.lib dio_$(call core_corner,7)"; \
	  echo ".include $(MODELS)/sg13g2_bondpad.lib"; \
	  echo ".option seed=1 method=gear reltol=1e-4"; \
	  echo ".temp $(call core_corner,3)"; \
	  echo ".param vdd=$(call core_corner,2)"; \
	  echo ".param vrf=$(VRF) en2=$(EN2) en3=$(EN3) rload=$(RLOAD) tstop=$(TSTOP)"; \
	  echo ".param ic_vout=$(IC_VOUT) ic_tap=$(IC_TAP) ic_v2=$(IC_V2)"; \
	  echo ".include cells.spice"; \
	  sed '1d;/^\.param vrf=/d;s|\$$ROOT|$(CURDIR)|g' benches/core.sp; } > $(CORE_RUN)/run.sp
	cd $(CORE_RUN) && /usr/bin/time -f "cpu_s %U" ngspice -b run.sp > run.log 2>&1
	@grep -E '^(eff_pct|vout_v|tap_v|v2_v|drift_pct|pin_uw|port_r_ohm|port_c_ff) |^cpu_s' $(CORE_RUN)/run.log

# Corner crossings, outside CI: the control bench in both classes and the core
# bench in S_L at 450 and 500 mV and in S_H at 900 mV, at each crossing corner.
# The figures land in build/crossings/, and doc/crossings.md records them.
CROSSINGS := signoff/crossings/crossings.toml
CROSSING_CORNERS := slow_cold slow_cold_high fast_hot_low slow_bcs fast_wcs
crossings: netlists
	@mkdir -p build/crossings
	for corner in $(CROSSING_CORNERS); do \
	    signoff sim $(CROSSINGS) control --corner $$corner --samples 0 | grep '^control' > build/crossings/control_$$corner.txt; \
	    signoff sim $(CROSSINGS) core --corner $$corner --samples 0 --at vrf=0.45,0.5 \
	        --at ic_vout=0.9 --at ic_tap=0.3 --at ic_v2=0.6 | grep '^core' > build/crossings/core_low_$$corner.txt; \
	    signoff sim $(CROSSINGS) core --corner $$corner --samples 0 --at vrf=0.9 --at en2=0 --at en3=0 \
	        --at ic_vout=2.0 --at ic_tap=0.7 --at ic_v2=1.35 | grep '^core' > build/crossings/core_high_$$corner.txt; \
	done
	cat build/crossings/*.txt

signoff: netlists
	signoff run $(CONFIG)

pending:
	@cat signoff/pending

clean:
	rm -rf build

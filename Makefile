# Goolev: 1.0 V curvature-compensated current-mode reference on SKY130.
# make netlist   leaf cells from xschem into build/netlist/
# make sim       tc bench at typical: VREF against temperature and the TC
# make test      everything CI checks
SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
KITLIB := $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice
CELLS := vref_core vref_amp vref_startup vref_comp vref_trim vref_out
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CONFIG := signoff/goolev.toml

BENCHES := tc mc spread psrr startup idd trim loop amp_op line
CORNER ?= tt
PYTHON ?= python3

.PHONY: netlist kit sim test clean veb tc-codes core-sizing pytest signoff crossings $(BENCHES)

netlist: $(NETLISTS)

# One xschem run a cell; undo_type memory keeps parallel runs from clashing, and HOME needs .xschem.
build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist "$${HOME:-/tmp}/.xschem"
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' --tcl 'set top_is_subckt 1' \
	  -o $(CURDIR)/build/netlist $< > build/netlist/$*.log 2>&1
	@test -s $@ || { echo "xschem wrote no netlist for $*"; cat build/netlist/$*.log; exit 1; }

# Kit headers for block benches run outside signoff (plain ngspice), one per corner, written as signoff
# writes its own: process, resistor and capacitor parameters, then the kit's model files.
KITDIR := $(PDK_ROOT)/sky130A/libs.tech/combined
kit: build/kit/tt.spice build/kit/slow_cold.spice build/kit/fast_hot.spice build/kit/ss_lowrc.spice build/kit/ff_highrc.spice
build/kit/tt.spice:        KP = tt nom nom typical typical
build/kit/slow_cold.spice: KP = ss high high high high
build/kit/fast_hot.spice:  KP = ff low low low low
build/kit/ss_lowrc.spice:  KP = ss low low low low
build/kit/ff_highrc.spice: KP = ff high high high high
build/kit/%.spice:
	@mkdir -p build/kit
	@set -- $(KP); { echo "* kit header, corner $*: fet $$1, res $$2, cap $$3 (written by make kit)"; \
	  echo ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"; \
	  for f in parameters_fet_$$1 parameters_res_$$2 parameters_cap_$$3 models_global models_fet models_bjt \
	    models_diodes models_resistors models_capacitors; do echo ".include $(KITDIR)/continuous/$$f.spice"; done; \
	  echo ".include $(KITDIR)/corners/$$1.spice"; echo ".include $(KITDIR)/corners/$$1/specialized_cells.spice"; \
	  echo ".include $(KITDIR)/rescap/res_$$4__cap_$$5.spice"; echo ".include $(KITDIR)/rescap/res_$$4__cap_$$5__lin.spice"; } > $@

# The main job: the tc bench at typical, printing VREF against temperature and the trimmed TC.
sim: netlist
	signoff sim $(CONFIG) tc --corner tt
	@echo "VREF against temperature at tt, 1.8 V, trimmed (schematic; bench tc):"
	@awk '/temp-sweep/ {on=1; print "  temp_C   VREF_V"; next} on && /^[0-9]+\t/ {print "  " $$2 "   " $$3} on && /^$$/ && n++ > 2 {on=0}' \
	  build/signoff/goolev.sim.tc/spec/tc/tt/run.log

# One target per bench, at one corner: make psrr CORNER=slow_cold
$(BENCHES): netlist
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# VEB(T) of the pnp candidates at the planned currents, and the fit of XTI (doc/notes/veb-characterisation.md)
veb: kit
	ngspice -b benches/blocks/veb_char.sp > build/veb_char.log 2>&1
	$(PYTHON) scripts/veb_fit.py build/veb_char.txt Q1_W3p40_1uA W0p68_1uA Q3_W3p40_2uA Q2_8xW3p40_8uA

# Box TC and VREF of chosen codes at tt (design-review R1, R4), outside CI
tc-codes: netlist kit
	ngspice -b benches/blocks/tc_codes.sp > build/tc_codes.log 2>&1
	grep -E '^(code |[0-9]+ [0-9.]+ )' build/tc_codes.log

# The sizing calculation of the core's ratios, with an ideal amplifier and mirror (design-review R1, R13)
core-sizing: kit
	ngspice -b benches/blocks/core_sizing.sp > build/core_sizing.log 2>&1
	grep -E '^(R3_kOhm|[0-9.]+k [0-9.]+k |floor for|IQ3)' build/core_sizing.log

# The crossings of the specification's ranges, outside CI (plain ngspice, two runs at a time): each of the
# start-up's and the amplifier's shortest benches (startup, loop, amp_op, psrr) at ss 1.98 V 125 C, ff 1.62 V
# -40 C, ff 1.62 V 125 C, ss fets with low R and C and ff fets with high R and C (both supplies, at the slow
# and fast corners' temperatures). Each deck is the sign-off deck with a kit header, the temperature, the
# supply and the sign-off's solver options put in front; the figure lines are the decks' own.
XPOINTS := ss_hot:slow_cold:125:1.98 ff_cold:fast_hot:-40:1.62 ff_hot:fast_hot:125:1.62 \
  ss_lowrc:ss_lowrc:-40:1.62 ss_lowrc:ss_lowrc:-40:1.98 ff_highrc:ff_highrc:125:1.62 ff_highrc:ff_highrc:125:1.98
XBENCHES := startup loop amp_op psrr
crossings: netlist kit
	@mkdir -p build/crossings
	@for x in $(XPOINTS); do IFS=: read n k t v <<< "$$x"; for b in $(XBENCHES); do d=build/crossings/$${n}_$${v}_$$b; \
	  { echo "* crossing $$n: kit $$k, $$t C, $$v V, bench $$b"; echo ".include $(CURDIR)/build/kit/$$k.spice"; \
	    echo ".option seed=1 reltol=1e-5 vntol=1e-7 abstol=1e-13"; echo ".temp $$t"; echo ".param vdd=$$v"; \
	    for c in $(CELLS); do echo ".include $(CURDIR)/build/netlist/$$c.spice"; done; \
	    sed "s#\$$ROOT#$(CURDIR)#g" benches/$$b.sp; } > $$d.sp; echo $$d; done; done | \
	  xargs -P 2 -I{} sh -c 'ngspice -b {}.sp > {}.log 2>&1; echo "{}: $$(grep -E "^[a-z_]+ = |no figure" {}.log | tr "\n" " ")"' | sort

pytest:
	$(PYTHON) -m pytest -q tests

# Everything CI checks: netlists from source, the project's own tests, signoff run on each configuration
# in signoff/, then the pending list. signoff's exit code decides; the pending list is printed either way.
test:
	rm -rf build/netlist
	$(MAKE) netlist
	$(MAKE) pytest
	@rc=0; for c in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	  echo "== signoff run $$c"; signoff run $$c || rc=1; done; \
	  echo "== signoff/pending (open items)"; cat signoff/pending; exit $$rc

clean:
	rm -rf build

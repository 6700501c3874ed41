# Goolev: 1.0 V curvature-compensated current-mode reference on SKY130.
# make netlist   leaf cells from xschem into build/netlist/
# make sim       tc bench at typical: VREF against temperature and the TC (extracted core)
# make layout    the drawn core (Magic, layout/vref_core.tcl) into build/layout/vref_core.gds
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
PYTHON_EXE ?= python3
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT := build/layout/vref_core.gds

.PHONY: netlist kit layout layout-png sim test clean veb tc-codes core-sizing pytest signoff crossings mm-split mm-step noise model-yield chop-proto \
  $(BENCHES) plots plots-transistors plots-model plots-mc-sim

netlist: $(NETLISTS)

# One xschem run a cell; undo_type memory keeps parallel runs from clashing, and HOME needs .xschem.
build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist "$${HOME:-/tmp}/.xschem"
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' --tcl 'set top_is_subckt 1' \
	  -o $(CURDIR)/build/netlist $< > build/netlist/$*.log 2>&1
	@test -s $@ || { echo "xschem wrote no netlist for $*"; cat build/netlist/$*.log; exit 1; }

# The drawn core: Magic runs the Tcl script, which writes the GDS once and quits (stdin from /dev/null, so a
# Tcl error ends the run instead of waiting at a prompt); no GDS means the build failed.
layout: $(LAYOUT)
$(LAYOUT): layout/vref_core.tcl
	@mkdir -p build/layout
	@rm -f $@
	LAYOUT_DIR=build/layout magic -dnull -noconsole -rcfile $(MAGICRC) layout/vref_core.tcl \
	  < /dev/null > build/layout/vref_core.log 2>&1 || true
	@grep '^vref_core:' build/layout/vref_core.log || true
	@test -s $@ || { echo "magic wrote no layout"; tail -20 build/layout/vref_core.log; exit 1; }

# the layout's picture, doc/plots/vref_core_layout.png (make plots)
layout-png: doc/plots/vref_core_layout.png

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
# It builds what it simulates: the netlists and the drawn core, whose extraction every row uses.
sim: netlist layout
	signoff sim $(CONFIG) tc --corner tt
	@echo "VREF against temperature at tt, 1.8 V, trimmed (extracted core of vref_core, schematics of the other cells; bench tc):"
	@awk '/temp-sweep/ {on=1; print "  temp_C   VREF_V"; next} on && /^[0-9]+\t/ {print "  " $$2 "   " $$3} on && /^$$/ && n++ > 2 {on=0}' \
	  build/signoff/goolev.sim.tc/spec/tc/tt/run.log

# One target per bench, at one corner: make psrr CORNER=slow_cold
$(BENCHES): netlist layout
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

# The split of the trimmed TC and untrimmed VREF over mismatch by source, outside CI (review R3,
# doc/design/mismatch-split.md): a kit copy with a mismatch switch a device group (scripts/mm_switch.py), then
# one run a seed and a set of groups with only that set on (scripts/mm_split.py, deck benches/blocks/mm_split.sp),
# on the seeds of the sign-off's mc. Two ngspice runs at a time (MM_JOBS); a rerun resumes the results file.
MM_CORNER ?= slow_cold
MM_SEEDS ?= 1-50
MM_SETS ?= all q1 q2 q3 bf pair load bank=m12+m3+m4+m5+rdeg res rest
MM_DIR ?= build/mmsplit
mm-split: netlist
	$(PYTHON) scripts/mm_switch.py $(MM_DIR) $(MM_CORNER) $(NETLISTS)
	$(PYTHON) scripts/mm_split.py run $(MM_DIR) $(MM_CORNER) $(MM_SEEDS) $(MM_SETS)
	$(PYTHON) scripts/mm_split.py table $(MM_DIR)/split_$(MM_CORNER).csv

# Review R2's deterministic step, outside CI: every mismatch off, M2 (MP2) 0.5% wider, and apart from that
# M2's degeneration strings (RS2) 0.5% shorter (about 0.5% more current), against the unchanged circuit;
# untrimmed VREF at code 32 and the trimmed TC, through the mm_split deck (set none, one folder a case).
STEP_CORNER ?= tt
mm-step: netlist
	@for v in base mp2w rs2l; do \
	  $(PYTHON) scripts/mm_switch.py build/mmstep/$$v $(STEP_CORNER) $(NETLISTS) > /dev/null || exit 1; done
	sed -i -E '/^XMP2(\[[0-9]+\])? /s/ W=([0-9.]+)/ W={\1*1.005}/I' build/mmstep/mp2w/cells.spice
	sed -i -E '/^XRS2(\[[0-9]+\])? /s/ L=([0-9.]+)/ L={\1*0.995}/I' build/mmstep/rs2l/cells.spice
	@for v in base mp2w rs2l; do rm -f build/mmstep/$$v/split_$(STEP_CORNER).csv; \
	  MM_JOBS=1 $(PYTHON) scripts/mm_split.py run build/mmstep/$$v $(STEP_CORNER) 1 none > /dev/null || exit 1; done
	@for v in base mp2w rs2l; do grep -c '{[0-9.]*\*' build/mmstep/$$v/cells.spice | sed "s/^/$$v: stepped instances /"; \
	  tail -n +2 build/mmstep/$$v/split_$(STEP_CORNER).csv; done

# The crossings of the specification's ranges, once, outside CI (crossings/goolev.toml): each block's
# shortest bench at five corners that the locked three keep apart. Every run's table and values stay in
# build/crossings/; a bench that misses a row or gives no figure makes the target fail at the end, after
# all runs. `signoff sim` prints the rows held at typical alone (tc_typ, its stretch, vref_typ) at any
# corner it is given; at a crossing they are read against the rows for every corner (tc_corners,
# vref_corners) and do not fail the target (signoff sim's own exit code counts only where no such row
# missed). The results are written up in doc/crossings.md.
CROSS_CORNERS := ss_hot ff_cold ff_hot_low ss_low_rc ff_high_rc ff_high_rc_cold
CROSS_BENCHES := startup loop amp_op psrr trim tc
# One bench's runs at every crossing (its corners one after another; `make -j3 crossings` runs three
# benches side by side, one ngspice thread each). A bench's runs all go ahead; its status file says
# whether any missed a row or gave no figure, and `crossings` fails at the end if one did.
crossings-%: netlist layout
	@mkdir -p build/crossings; rc=0; b=$*; rm -f build/crossings/$$b.status; for c in $(CROSS_CORNERS); do \
	  echo "== $$b at $$c"; signoff sim crossings/goolev.toml $$b --corner $$c > build/crossings/$$b.$$c.log 2>&1; s=$$?; \
	  [ $$s -eq 0 ] || grep -qE '^row (tc_typ|tc_typ_stretch|vref_typ), missed' build/crossings/$$b.$$c.log || rc=1; \
	  grep -E '^row ' build/crossings/$$b.$$c.log || { echo "   no row printed"; rc=1; }; \
	  cp build/signoff/goolev-crossings.sim.$$b/spec/table.md build/crossings/$$b.$$c.md 2>/dev/null; \
	  cp build/signoff/goolev-crossings.sim.$$b/spec/values.csv build/crossings/$$b.$$c.csv 2>/dev/null; \
	  grep -E '^row ' build/crossings/$$b.$$c.log | grep -vE '^row (tc_typ|tc_typ_stretch|vref_typ),' \
	    | grep -q 'missed\|no figure\|failed' && rc=1; done; echo $$rc > build/crossings/$$b.status

crossings: $(addprefix crossings-,$(CROSS_BENCHES))
	@rc=0; for b in $(CROSS_BENCHES); do s=$$(cat build/crossings/$$b.status 2>/dev/null); \
	  [ "$$s" = 0 ] || { echo "crossings: $$b missed a row, gave no figure or did not run"; rc=1; }; done; exit $$rc

# The chopped variant, outside CI (doc/design/chopper.md): scripts/chop_variant.py writes its cells from the
# product's netlists (input switches as transmission gates, W 2/4, and as nfet_01v8_lvt W=0.5 alone), and
# benches/blocks/chop_proto.sp runs at each corner: the two static phases, the chopped mean, the residual,
# the ripple and the clock current. Two ngspice runs at a time; a run off the right branch fails the target.
CHOP_RUNS := tg:tt:27:1.8 tg:slow_cold:-40:1.62 tg:fast_hot:125:1.98 n:tt:27:1.8 n:slow_cold:-40:1.62 n:fast_hot:125:1.98
chop-proto: netlist kit build/netlist/vref_chop.spice
	$(PYTHON) scripts/chop_variant.py build/chop/cells_tg.spice build/netlist --input tg --wn 2
	$(PYTHON) scripts/chop_variant.py build/chop/cells_n.spice build/netlist --input n --wn 0.5
	@rm -f build/chop/*.log; for r in $(CHOP_RUNS); do IFS=: read v c t d <<< "$$r"; \
	  sed -e "s#^.include build/kit/tt.spice#.include build/kit/$$c.spice#" -e "s#^.temp 27#.temp $$t#" \
	    -e "s#^.param vdd=1.8#.param vdd=$$d#" -e "s#build/chop/cells.spice#build/chop/cells_$$v.spice#" \
	    benches/blocks/chop_proto.sp > build/chop/$${v}_$$c.sp; done
	@ls build/chop/*_*.sp | xargs -P 2 -I{} sh -c 'ngspice -b {} > {}.log 2>&1'
	@rc=0; for f in build/chop/*_*.sp; do printf '%s: ' $$(basename $$f .sp); \
	  grep -h '^chop_proto:' $$f.log || { echo "no figures"; rc=1; }; \
	  grep -q 'off the right branch' $$f.log && rc=1; done; exit $$rc

# Output noise of the whole IP, outside CI (doc/design/noise.md): the .noise of the whole IP with the extracted
# core and the model's block runs, through signoff sim on noise/goolev.toml (three ngspice runs at a time),
# then scripts/noise.py writes build/noise/ (CORNER.csv, summary.json with the model's sum, contributions.json).
NOISE_BENCHES := noise noise_units noise_bank noise_pnp noise_amp
noise: netlist layout
	@rm -f build/noise/*.csv build/noise/*.json
	signoff sim noise/goolev.toml $(NOISE_BENCHES) --corner tt,slow_cold,fast_hot -j 3 --out build/noise/sim
	$(PYTHON) scripts/noise.py build/noise/sim build/noise

# Datasheet plots, outside CI; runs in build/plots/
# A stamp (.done) needs a run.log; a missing or garbled one fails its plot. signoff sim's exit code also
# counts rows held at typical alone (tc_typ at another corner), so the plots read the logs instead.
PLOT_DIR := doc/plots
PR := build/plots
PLOT_CORNERS := tt slow_cold fast_hot
PLOT_CONFIG := plots/goolev.toml
LIMITS := signoff/goolev.limits.toml
STARTUP_CORNER ?= slow_cold
MODEL_DIR ?= build/signoff/goolev.sim.model/spec/model
MODEL_JSON := $(PLOT_CORNERS:%=$(MODEL_DIR)/%/model.json)
YIELD_JSON ?= build/model/yield_slow_cold.json
NOISE_DIR ?= build/noise
NOISE_CSV := $(PLOT_CORNERS:%=$(NOISE_DIR)/%.csv)
NOISE_NETLIST ?= extracted core
MC_LOGS ?= build/signoff/goolev/spec/mc/*/run.log
MC_SAMPLES ?= 50
comma := ,
empty :=
space := $(empty) $(empty)

plots: plots-transistors plots-model
plots-transistors: $(addprefix $(PLOT_DIR)/,vref_temp.png psrr_freq.png startup.png vref_core_layout.png)
plots-model: $(addprefix $(PLOT_DIR)/,model_codes.png mc_tc_hist.png noise_density.png)

# one signoff sim into $(PR)/NAME: $(call plot_sim,NAME,ARGS)
define plot_sim
@mkdir -p $(PR); rm -rf $(PR)/$(1); echo "== signoff sim $(2) --out $(PR)/$(1)"; \
  signoff sim $(2) --out $(PR)/$(1) > $(PR)/$(1).log 2>&1; echo "signoff sim exit $$?" >> $(PR)/$(1).log; \
  grep -E '^(row |signoff sim exit)' $(PR)/$(1).log; \
  ls $(PR)/$(1)/spec/*/*/run.log > /dev/null 2>&1 || { echo "no run.log in $(PR)/$(1)"; tail -20 $(PR)/$(1).log; exit 1; }
endef
corner_vdd = $$($(PYTHON) scripts/plots.py corner-vdd $(LIMITS) $(1))

# tc at each corner's own supply
$(PR)/tc.%.done: | $(NETLISTS) $(LAYOUT)
	$(call plot_sim,tc.$*,$(CONFIG) tc --corner $* --at vdd=$(call corner_vdd,$*))
	@touch $@

$(PLOT_DIR)/vref_temp.png: $(PLOT_CORNERS:%=$(PR)/tc.%.done) scripts/plots.py
	$(PYTHON) scripts/plots.py vref-temp $@ $(PLOT_CORNERS:%=$(PR)/tc.%/spec/tc)

# psrr at the sign-off's points and at typical's own supply; the sweep at typical and the worst
$(PR)/psrr.done: | $(NETLISTS) $(LAYOUT)
	$(call plot_sim,psrr,$(CONFIG) psrr --corner $(subst $(space),$(comma),$(PLOT_CORNERS)) -j3)
	@touch $@
$(PR)/psrr.tt.done: | $(NETLISTS) $(LAYOUT)
	$(call plot_sim,psrr.tt,$(CONFIG) psrr --corner tt --at vdd=$(call corner_vdd,tt))
	@touch $@
$(PR)/psrr_sweep.tt.done: | $(NETLISTS) $(LAYOUT)
	$(call plot_sim,psrr_sweep.tt,$(PLOT_CONFIG) psrr_sweep --corner tt --at vdd=$(call corner_vdd,tt))
	@touch $@
$(PR)/psrr_sweep.worst.done: $(PR)/psrr.done
	@w=$$($(PYTHON) scripts/plots.py worst-psrr $(PR)/psrr/spec/psrr) || exit 1; echo "worst PSRR at $$w" > $(PR)/worst.txt
	$(call plot_sim,psrr_sweep.worst,$(PLOT_CONFIG) psrr_sweep $$(awk '{print "--corner " $$4 " --at vdd=" $$5}' $(PR)/worst.txt))
	@touch $@

$(PLOT_DIR)/psrr_freq.png: $(addprefix $(PR)/,psrr.done psrr.tt.done psrr_sweep.tt.done psrr_sweep.worst.done) scripts/plots.py
	$(PYTHON) scripts/plots.py psrr-freq $@ --sweep $(PR)/psrr_sweep.tt/spec/psrr_sweep \
	  --sweep $(PR)/psrr_sweep.worst/spec/psrr_sweep --bench $(PR)/psrr.tt/spec/psrr --bench $(PR)/psrr/spec/psrr

# startup at both supplies of STARTUP_CORNER; the waveform at the slower
$(PR)/startup.done: | $(NETLISTS) $(LAYOUT)
	$(call plot_sim,startup,$(CONFIG) startup --corner $(STARTUP_CORNER) -j2)
	@touch $@
$(PR)/startup_wave.done: $(PR)/startup.done
	@w=$$($(PYTHON) scripts/plots.py slowest-startup $(PR)/startup/spec/startup) || exit 1; echo "slowest start-up at $$w" > $(PR)/slowest.txt
	$(call plot_sim,startup_wave,$(PLOT_CONFIG) startup_wave $$(awk '{print "--corner " $$4 " --at vdd=" $$5}' $(PR)/slowest.txt))
	@touch $@

$(PLOT_DIR)/startup.png: $(PR)/startup.done $(PR)/startup_wave.done scripts/plots.py
	$(PYTHON) scripts/plots.py startup $@ --wave $(PR)/startup_wave/spec/startup_wave --bench $(PR)/startup/spec/startup

$(PLOT_DIR)/vref_core_layout.png: $(LAYOUT) scripts/layout_png.py scripts/plots.py
	@mkdir -p $(PR)
	$(PYTHON_EXE) scripts/layout_png.py $(LAYOUT) vref_core $(PR)/vref_core_layout_raw.png 600 > $(PR)/vref_core_layout.txt
	$(PYTHON) scripts/plots.py layout $@ $(PR)/vref_core_layout_raw.png $(PR)/vref_core_layout.txt $(LAYOUT)

# inputs made by the model's and the noise's own targets
$(MODEL_JSON) &: | $(NETLISTS) $(LAYOUT)
	signoff sim $(CONFIG) model --corner $(subst $(space),$(comma),$(PLOT_CORNERS)) -j3
$(YIELD_JSON): $(MODEL_DIR)/slow_cold/model.json model/yield_mc.py model/core.py
	@mkdir -p $(dir $@)
	$(PYTHON) -m model.yield_mc $< $@

# trimmed-TC yield of 10,000 draws at slow_cold: the model's curve and the split's sigmas
model-yield: $(YIELD_JSON)
$(NOISE_CSV) &:
	$(MAKE) noise

$(PLOT_DIR)/model_codes.png: $(MODEL_JSON) scripts/plots.py
	$(PYTHON) scripts/plots.py model-codes $@ $(MODEL_JSON)

# MC_LOGS: the samples of a sign-off run (make test), or of make plots-mc-sim
$(PLOT_DIR)/mc_tc_hist.png: $(YIELD_JSON) scripts/plots.py
	$(PYTHON) scripts/plots.py mc-hist $@ --mc '$(MC_LOGS)' --yield $(YIELD_JSON) --samples $(MC_SAMPLES)

$(PLOT_DIR)/noise_density.png: $(NOISE_CSV) scripts/plots.py
	$(PYTHON) scripts/plots.py noise $@ --netlist '$(NOISE_NETLIST)' $(NOISE_CSV)

plots-mc-sim: | $(NETLISTS) $(LAYOUT)
	$(call plot_sim,mc,$(CONFIG) mc --corner slow_cold -j3)
	@echo "plot with: make $(PLOT_DIR)/mc_tc_hist.png MC_LOGS='$(PR)/mc/spec/mc/*/run.log'"

pytest:
	$(PYTHON) -m pytest -q tests

# Everything CI checks: netlists and the drawn core from source, the project's own tests, signoff run on
# each configuration in signoff/, then the pending list. signoff's exit code decides; the pending list is
# printed either way.
test:
	rm -rf build/netlist build/layout
	$(MAKE) netlist
	$(MAKE) layout
	$(MAKE) pytest
	@rc=0; for c in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	  echo "== signoff run $$c"; signoff run $$c || rc=1; done; \
	  echo "== signoff/pending (open items)"; cat signoff/pending; exit $$rc

clean:
	rm -rf build

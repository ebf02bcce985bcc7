# Midrune
CONFIG := signoff/midrune.toml
CORNER ?= tt
BENCH ?= loop

.PHONY: test signoff sim layout extract layout-plot loop-steps tuning plots drift-split crossings ratio-sweep wake-trajectory wake-table loop-free-long clean

test:
	python3 -m pytest -q tests

signoff:
	signoff run $(CONFIG)

sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# Oscillator core layout from its Magic script, written to build/layout/vco_core.gds
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
layout: build/layout/vco_core.gds

build/layout/vco_core.gds: layout/vco_core.tcl
	rm -rf build/layout && mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/vco_core.tcl </dev/null > magic.log 2>&1; \
	  status=$$?; tail -n 5 magic.log; test $$status -eq 0 && test -s vco_core.gds

# Extracted core with its fingers joined, the netlist that the benches simulate
extract: build/layout/vco_core_merged.spice

build/layout/vco_core_merged.spice: build/layout/vco_core.gds layout/merge_fingers.py
	signoff extract -D extracted= signoff/vco_core.toml vco_core
	python3 layout/merge_fingers.py build/extracted/vco_core.spice $@

layout-plot: build/layout/vco_core.gds
	$(PYTHON_EXE) doc/layout_plot.py build/layout/vco_core.gds doc/layout_vco_core.png

# Settling runs at tt with the stand-ins swapped for transistors one group at a time
STEPS := oscdiv osc div none
STEP_US ?= 1.2
loop-steps: $(addprefix loop-step-,$(STEPS))

loop-step-%:
	mkdir -p build && LOOP_STANDIN=$* LOOP_ONLY=settle LOOP_SETTLE_US=$(STEP_US) signoff sim $(CONFIG) loop --corner tt --out build/steps/$* \
	  > build/steps-$*.log 2>&1; tail -n 20 build/steps/$*/spec/loop/tt/command.log build/steps-$*.log

# Every code over the control window at tt, then the tuning plot from those points
TUNING_RUN := build/tuning
tuning:
	mkdir -p build && OSC_SWEEP=tuning signoff sim $(CONFIG) osc --corner tt -j 1 --out $(TUNING_RUN) \
	  > $(TUNING_RUN).log 2>&1; tail -n 4 $(TUNING_RUN).log
	python3 doc/plots.py --only tuning --tuning $(TUNING_RUN)

plots:
	python3 doc/plots.py --tuning $(TUNING_RUN)

# Temperature drift split and the bounds of two compensations, from a finished model or sign-off run
DRIFT_RUN ?= build/signoff/midrune/spec/model
drift-split:
	python3 benches/drift_split.py $(DRIFT_RUN)

# Oscillator benches once at each crossing corner, outside CI: make -j4 crossings
CROSSINGS := ss_cold ff_hot_low ss_passive_low ff_passive_high
CROSSING_BENCHES := osc tank pn
CROSSING_RUN := build/crossings
CROSSING_CONFIG := $(CROSSING_RUN)/crossings.toml
crossings: $(foreach b,$(CROSSING_BENCHES),$(foreach c,$(CROSSINGS),crossing-$(b)-$(c)))
	grep -h -E "^(band_|overlap|startup|kv_|span|trk_|drift|ibp|ratio|q_|pn_1mhz|icore)" \
	  $(foreach b,$(CROSSING_BENCHES),$(foreach c,$(CROSSINGS),$(CROSSING_RUN)/$(b)-$(c).log)) /dev/null || true

$(CROSSING_CONFIG): $(CONFIG) benches/crossing_corners.toml
	mkdir -p $(CROSSING_RUN)
	cat $(CONFIG) benches/crossing_corners.toml > $@

crossing-%: $(CROSSING_CONFIG)
	signoff sim $(CROSSING_CONFIG) $(word 1,$(subst -, ,$*)) --corner $(subst $(word 1,$(subst -, ,$*))-,,$*) \
	  --out $(CROSSING_RUN)/$* > $(CROSSING_RUN)/$*.log 2>&1; \
	  echo "crossings: $* exit $$?"; tail -n 3 $(CROSSING_RUN)/$*.log

# Phase noise against the common-mode ratio, outside CI: make -j8 ratio-sweep
# The coil's k moves the ratio, and each half is retuned so that the differential inductance stays.
RATIO_K := 0.31 0.36 0.40 0.44 0.48 0.54
RATIO_CORNERS := tt ss_hot
RATIO_RUN := build/ratio
TEMP_tt := 27
TEMP_ss_hot := 125
ratio-sweep: $(foreach k,$(RATIO_K),$(foreach c,$(RATIO_CORNERS),ratio-$(k)-$(c)))
	python3 doc/plots.py --only ratio --ratio $(RATIO_RUN)

ratio-%:
	mkdir -p $(RATIO_RUN)
	k=$(word 1,$(subst -, ,$*)); corner=$(word 2,$(subst -, ,$*)); \
	  COIL_K=$$k signoff sim $(CONFIG) tank --corner $$corner --at temp=$(TEMP_$(word 2,$(subst -, ,$*))) \
	    --out $(RATIO_RUN)/$*/tank > $(RATIO_RUN)/$*-tank.log 2>&1; \
	  echo "ratio sweep: tank at k $$k and $$corner, exit $$? (a missed ratio row exits 1 too)"; \
	  COIL_K=$$k signoff sim $(CONFIG) pn --corner $$corner --out $(RATIO_RUN)/$*/pn > $(RATIO_RUN)/$*-pn.log 2>&1; \
	  status=$$?; echo "ratio sweep: pn at k $$k and $$corner, exit $$status"; tail -n 2 $(RATIO_RUN)/$*-tank.log $(RATIO_RUN)/$*-pn.log; exit $$status

# Oscillator frequency for 2.2 us after the enable at each corner, outside CI (about 16 minutes of
# CPU a run): make -j2 wake-trajectory, then again with WAKE_VTRK=held WAKE_RUN=build/dev/wake/held
WAKE_CORNERS := tt ss_hot ff_cold
WAKE_RUN ?= build/dev/wake
WAKE_VTRK ?= filtered
wake-trajectory: $(addprefix wake-,$(WAKE_CORNERS))

wake-%:
	mkdir -p $(WAKE_RUN) && OSC_SWEEP=wake WAKE_VTRK=$(WAKE_VTRK) signoff sim $(CONFIG) osc --corner $* -j 1 \
	  --out $(WAKE_RUN)/$* > $(WAKE_RUN)/$*.log 2>&1; \
	  grep -h "^wake" $(WAKE_RUN)/$*/spec/osc/$*/command.log | head -n 24

# The relock model's wake offsets, model/wake.py, from both sets of wake runs
WAKE_SOURCE ?= development runs of the working tree, $(WAKE_RUN)/CORNER and $(WAKE_RUN)/held/CORNER
wake-table:
	python3 model/wake_from_runs.py $(WAKE_RUN) $(WAKE_RUN)/held "$(WAKE_SOURCE)"

# A free run of the whole transistor deck from the preset, pump high-impedance, outside CI
FREE_US ?= 1.04
loop-free-long:
	mkdir -p build/dev/settle && LOOP_FREE_US=$(FREE_US) LOOP_JOBS=1 signoff sim $(CONFIG) loop --corner $(CORNER) \
	  --out build/dev/settle/$(CORNER) > build/dev/settle/$(CORNER).log 2>&1; tail -n 30 build/dev/settle/$(CORNER).log

clean:
	rm -rf build

include rtl/cosim.mk

# Midrune
CONFIG := signoff/midrune.toml
CORNER ?= tt
BENCH ?= loop

.PHONY: test signoff sim loop-steps tuning plots drift-split clean

test:
	python3 -m pytest -q tests

signoff:
	signoff run $(CONFIG)

sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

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

clean:
	rm -rf build

include rtl/cosim.mk

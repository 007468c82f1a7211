PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= typ
LOOP_RUNS ?= build/loop/{corner}/spec/loop/{corner}
VCO_RUN ?= build/signoff/fanclk/spec/vco/typ
NOISE_TABLE ?= build/signoff/fanclk/spec/noise/typ/noise_budget.txt

.PHONY: all test pytest signoff loop plots clean crossings nominal

all: test

test: pytest signoff
	@echo "signoff/pending:"
	@cat signoff/pending

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

loop:
	signoff sim signoff/fanclk.toml loop --corner $(CORNER) --out build/loop/$(CORNER)

crossings:
	$(PYTHON) -m measure.crossings

plots:
	$(PYTHON) -m measure.plots --loop-runs '$(LOOP_RUNS)' --vco-run $(VCO_RUN)
	$(PYTHON) -m measure.noise_plot $(NOISE_TABLE)

nominal:
	$(PYTHON) -m measure.fit --nominal model/fanclk_nominal.svh

clean:
	rm -rf build

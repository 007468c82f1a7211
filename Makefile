PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= typ

.PHONY: all test pytest signoff loop behavioural slices plots clean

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
	signoff sim signoff/fanclk.toml loop --corner $(CORNER) --out build/loop

behavioural:
	signoff sim signoff/fanclk.toml behavioural --corner $(CORNER) --out build/behavioural

slices:
	for corner in slow fast; do \
		signoff sim signoff/fanclk.toml loop --corner $$corner --out build/slice_$$corner || exit 1; \
	done

plots:
	$(PYTHON) -m measure.plots

clean:
	rm -rf build

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= typ
LOOP_RUNS ?= build/loop/{corner}/spec/loop/{corner}
VCO_RUN ?= build/signoff/fanclk/spec/vco/typ
NOISE_TABLE ?= build/signoff/fanclk/spec/noise/typ/noise_budget.txt
LAYOUTS := build/layout/prescaler.gds build/layout/counter_first.gds

.PHONY: all test pytest layout layout_plots signoff loop front_schematic plots clean crossings nominal flow datasheet

all: test

test: pytest signoff
	@echo "signoff/pending:"
	@cat signoff/pending

pytest:
	$(PYTHON) -m pytest -q tests

layout:
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set"; exit 1; }
	rm -f $(LAYOUTS)
	mkdir -p build
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/front.tcl < /dev/null > build/layout.log 2>&1 || { cat build/layout.log; exit 1; }
	@for gds in $(LAYOUTS); do test -s $$gds || { cat build/layout.log; echo "$$gds was not written"; exit 1; }; done

layout_plots: layout
	@for cell in prescaler counter_first; do \
		$(PYTHON_EXE) layout/plot.py build/layout/$$cell.gds doc/plots/layout_$$cell.png || exit 1; \
	done

# The configurations run side by side, each with its own log. The front end's is short, so it runs
# at a lower priority and takes the cores that the main configuration leaves idle; its log is
# printed first, so that the last verdict printed is the main configuration's.
LOW_PRIORITY := front
signoff: layout
	@status=0; pids=""; \
	for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); niceness=0; \
		for low in $(LOW_PRIORITY); do if [ "$$name" = "$$low" ]; then niceness=10; fi; done; \
		nice -n $$niceness signoff run $$config > build/$$name.signoff.log 2>&1 & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(filter $(LOW_PRIORITY:%=signoff/%.toml),$(CONFIGS)) $(filter-out $(LOW_PRIORITY:%=signoff/%.toml),$(CONFIGS)); do \
		echo "signoff run $$config"; \
		cat build/$$(basename $$config .toml).signoff.log; \
	done; \
	exit $$status

loop:
	signoff sim signoff/fanclk.toml loop --corner $(CORNER) --out build/loop/$(CORNER)

# the front end's highest input frequency on the schematic, against the extracted figure that CI gives
front_schematic:
	signoff sim signoff/front.toml front_fmax --corner slow --schematic --out build/front_schematic

crossings:
	$(PYTHON) -m measure.crossings

# the logic through the kit's OpenROAD flow; reports under build/flow/run/reports
flow:
	sh flow/run.sh build/flow/run

# the row tables of the datasheet from a run's values, in doc/rows.rst, and its simulation cost table, in doc/cost.rst
DATASHEET_RUN ?= the run in build/signoff
datasheet:
	$(PYTHON) -m measure.datasheet '$(DATASHEET_RUN)' doc/rows.rst build/signoff/fanclk/spec signoff/fanclk.toml=build/signoff/fanclk/spec/values.csv signoff/front.toml=build/signoff/front/spec/values.csv
	$(PYTHON) -m measure.cost '$(DATASHEET_RUN)' build/signoff/fanclk doc/cost.rst

plots:
	$(PYTHON) -m measure.plots --loop-runs '$(LOOP_RUNS)' --vco-run $(VCO_RUN)
	$(PYTHON) -m measure.noise_plot $(NOISE_TABLE)

nominal:
	$(PYTHON) -m measure.fit --nominal model/fanclk_nominal.svh

clean:
	rm -rf build

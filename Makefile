PYTHON ?= python3
CORNER ?= typ
RATIO ?= 20
LOOP_RUNS ?= build/loop/n20/{corner}/spec/loop/{corner}
VCO_RUN ?= build/signoff/fanclk/spec/vco/typ
NOISE_TABLE ?= build/signoff/fanclk/spec/noise/typ/noise_budget.txt
DRAWN := prescaler counter_first ring
LAYOUTS := $(foreach cell,$(DRAWN),build/layout/$(cell).gds build/layout/$(cell).lef)

.PHONY: all test pytest layout extract layout_plots signoff loop front_schematic ring_schematic plots clean crossings nominal flow datasheet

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
	@for script in front ring; do \
		echo "magic layout/$$script.tcl"; \
		magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/$$script.tcl < /dev/null > build/layout.$$script.log 2>&1 || { cat build/layout.$$script.log; exit 1; }; \
	done
	@for file in $(LAYOUTS); do test -s $$file || { echo "$$file was not written; see build/layout.*.log"; exit 1; }; done

# Magic's extraction of the ring with its fingers joined, the netlist that both configurations simulate
extract: layout
	signoff extract layout/extract.toml ring > build/layout.extract.log 2>&1 || { cat build/layout.extract.log; exit 1; }
	$(PYTHON) -m measure.fingers build/extracted/ring.spice build/layout/ring.spice

layout_plots: layout
	@for cell in $(DRAWN); do \
		$(PYTHON_EXE) layout/plot.py build/layout/$$cell.gds doc/plots/layout_$$cell.png || exit 1; \
	done

# The configurations share the cores by signoff's -j: the front end's and the ring's short ones run
# one after the other on SMALL_CORES and the main one gets the rest. With no more cores than that
# they all run one after the other. Each keeps its own log, and the main one's is printed last, so
# that the last verdict is the main one's.
SMALL_CORES ?= 2
SMALL := front ring
signoff: extract
	@cores=$$(nproc); status=0; \
	if [ $$cores -gt $(SMALL_CORES) ]; then \
		( small=0; for name in $(SMALL); do signoff run -j $(SMALL_CORES) signoff/$$name.toml > build/$$name.signoff.log 2>&1 || small=1; done; exit $$small ) & first=$$!; \
		signoff run -j $$((cores - $(SMALL_CORES))) signoff/fanclk.toml > build/fanclk.signoff.log 2>&1 & main=$$!; \
		wait $$first || status=1; wait $$main || status=1; \
	else \
		for name in $(SMALL) fanclk; do signoff run -j $$cores signoff/$$name.toml > build/$$name.signoff.log 2>&1 || status=1; done; \
	fi; \
	for name in $(SMALL) fanclk; do echo "signoff run signoff/$$name.toml"; cat build/$$name.signoff.log; done; \
	exit $$status

# the closed transistor loop and its model at one corner and ratio
loop: extract
	signoff sim signoff/fanclk.toml loop --corner $(CORNER) -D loop_ratio=$(RATIO) --out build/loop/n$(RATIO)/$(CORNER)

# the front end's highest input frequency on the schematic, against the extracted figure that CI gives
front_schematic:
	signoff sim signoff/front.toml front_fmax --corner slow --schematic --out build/front_schematic

# the ring's fastest band on the schematic, against the extracted figure that CI gives
ring_schematic:
	signoff sim signoff/ring.toml ring --corner $(CORNER) --schematic --out build/ring_schematic/$(CORNER)

crossings:
	$(PYTHON) -m measure.crossings

# the logic through the kit's OpenROAD flow; reports under build/flow/run/reports
flow:
	sh flow/run.sh build/flow/run

# the row tables of the datasheet from a run's values, in doc/rows.rst, and its simulation cost table, in doc/cost.rst
DATASHEET_RUN ?= the run in build/signoff
datasheet:
	$(PYTHON) -m measure.datasheet '$(DATASHEET_RUN)' doc/rows.rst build/signoff/fanclk/spec signoff/fanclk.toml=build/signoff/fanclk/spec/values.csv signoff/front.toml=build/signoff/front/spec/values.csv signoff/ring.toml=build/signoff/ring/spec/values.csv
	$(PYTHON) -m measure.cost '$(DATASHEET_RUN)' build/signoff/fanclk doc/cost.rst

plots:
	$(PYTHON) -m measure.plots --loop-runs '$(LOOP_RUNS)' --vco-run $(VCO_RUN)
	$(PYTHON) -m measure.noise_plot $(NOISE_TABLE)

nominal:
	$(PYTHON) -m measure.fit --nominal model/fanclk_nominal.svh

clean:
	rm -rf build

# the whole transistor loop locked at N = 20 through a 60 mV drop of its supply, outside CI; the
# configuration holds the corners and cells and this one bench, without the rows
.PHONY: supply_drop
supply_drop: extract
	mkdir -p build/supply_drop
	$(PYTHON) -m measure.supply --configuration > build/supply_drop/supply_drop.toml
	signoff sim build/supply_drop/supply_drop.toml supply_drop --corner $(CORNER) --out build/supply_drop/$(CORNER)

# Eritrip build and test

PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
CELLS := eritrip_biasref eritrip_divider eritrip_comparator eritrip_delay eritrip_vref_filter
DRAWN := eritrip_biasref eritrip_comparator
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/sky130A.magicrc
LAYOUTS := $(DRAWN:%=build/layout/%.mag)
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out signoff/%.limits.toml,$(CONFIGS))
SCHEMATICS := $(wildcard $(CELLS:%=xschem/%.sch))
NETLISTS := $(SCHEMATICS:xschem/%.sch=build/xschem/%.spice)
CORNER ?= tt
PYTHON ?= python3
JOBS ?= 2

.PHONY: all deps netlist layout main test lock-copy block rate-check crossings mismatch block-mismatch threshold-seeds false-states divider-loads datasheet datasheet-runs clean

all: netlist layout

# netlist leaf cells
netlist: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o build/xschem -N $*.spice $<
	@test -s $@ || { echo "xschem wrote no netlist for $*"; exit 1; }

# draw the core cells
layout: $(LAYOUTS)

build/layout/%.mag: layout/%.tcl layout/geometry.tcl
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) $<
	@test -s $@ || { echo "magic wrote no layout for $*"; exit 1; }

# python packages of the measurements
deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# whole monitor at typical
main: deps netlist layout
	signoff sim signoff/eritrip.toml function --corner tt

# refresh the project copy of the locked limits
lock-copy:
	rsync -rl --exclude pending ../shared/lock/ .

# one block bench at one corner: make block DECK=benches/blocks/x.sp CORNER=tt
block: netlist
	$(PYTHON) scripts/blockbench.py $(DECK) --corner $(CORNER)

test: deps netlist layout
	$(PYTHON) -m pytest -v tests
	@status=0; for config in $(SIGNOFF_CONFIGS); do \
	  echo "make: signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; exit $$status

clean:
	rm -rf build

# threshold bench at the slow rate and at half of it, at ss_cold
rate-check: netlist
	signoff sim signoff/eritrip.toml threshold --corner ss_cold --samples 0 --out build/rate_full
	signoff sim signoff/eritrip.toml threshold --corner ss_cold --samples 0 --at slow_rate=25 --out build/rate_half

# each testbench at the crossings of the corners; writes doc/crossings.rst
crossings: netlist layout
	$(PYTHON) scripts/crossings.py

# start-up and the whole function with 30 seeded mismatch samples
mismatch: netlist layout
	signoff sim signoff/eritrip.toml startup function --corner ss_cold,ff_hot --samples 30 --seed 7 -j 4 --out build/mismatch

# reference, comparator offset and divider ratio, 30 seeds each, at tt
block-mismatch: netlist layout
	$(PYTHON) scripts/block_mismatch.py -j $(JOBS)

# threshold sigma at more seeds than the sign-off run's
threshold-seeds: netlist layout
	for seed in 2 3 7 8; do \
	  signoff sim signoff/eritrip.toml threshold --corner tt --samples 30 --seed $$seed --out build/threshold_seed$$seed || exit 1; \
	done

# capacitance of one drawn divider unit of each size, and what the model carries
divider-loads:
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/divider_unit.tcl
	for corner in tt ss_cold ff_hot; do \
	  $(PYTHON) scripts/blockbench.py benches/blocks/divider_unit_cap.sp --corner $$corner || exit 1; \
	done

# divider false states: threshold at tt, function and startup (20 us ramp) at ss_cold, 30 samples at four seeds
false-states: netlist layout
	@status=0; for seed in 2 3 7 8; do \
	  signoff sim signoff/eritrip.toml threshold --corner tt --samples 30 --seed $$seed -j $(JOBS) --out build/false_states/threshold_seed$$seed || status=1; \
	  signoff sim signoff/eritrip.toml function --corner ss_cold --samples 30 --seed $$seed -j $(JOBS) --out build/false_states/function_seed$$seed || status=1; \
	  signoff sim signoff/eritrip.toml startup --corner ss_cold --at ramp_time=2e-5 --samples 30 --seed $$seed -j $(JOBS) --out build/false_states/startup_seed$$seed || status=1; \
	done; exit $$status

# datasheet sweeps into doc/data; about an hour on 2 cores
datasheet-runs: netlist layout
	$(PYTHON) scripts/datasheet_runs.py

# datasheet from the committed tables in doc/data
datasheet:
	$(PYTHON) scripts/datasheet.py

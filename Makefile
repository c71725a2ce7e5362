# Eritrip build and test

PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
CELLS := eritrip_bias eritrip_reference eritrip_divider eritrip_comparator eritrip_delay
SCHEMATICS := $(wildcard $(CELLS:%=xschem/%.sch))
NETLISTS := $(SCHEMATICS:xschem/%.sch=build/xschem/%.spice)
CORNER ?= tt
PYTHON ?= python3

.PHONY: all deps netlist main test lock-copy block rate-check clean

all: netlist

# netlist leaf cells
netlist: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o build/xschem -N $*.spice $<
	@test -s $@ || { echo "xschem wrote no netlist for $*"; exit 1; }

# python packages of the measurements
deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# whole monitor at typical
main: deps netlist
	signoff sim signoff/eritrip.toml function --corner tt

# refresh the project copy of the locked limits
lock-copy:
	rsync -rl --exclude pending ../shared/lock/ .

# one block bench at one corner: make block DECK=benches/blocks/x.sp CORNER=tt
block: netlist
	$(PYTHON) scripts/blockbench.py $(DECK) --corner $(CORNER)

test: deps netlist
	$(PYTHON) -m pytest -v tests
	signoff run signoff/eritrip.toml

clean:
	rm -rf build

# threshold bench at the slow rate and at half of it, at ss_cold
rate-check: netlist
	signoff sim signoff/eritrip.toml threshold --corner ss_cold --samples 0 --out build/rate_full
	signoff sim signoff/eritrip.toml threshold --corner ss_cold --samples 0 --at slow_rate=25 --out build/rate_half

BASE_PYTHON ?= $(firstword $(wildcard /usr/bin/python3) python3)
VENV := build/venv
PYTHON := $(VENV)/bin/python3
SIGNOFF ?= signoff
PDK_ROOT ?= /opt/pdk
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
CONFIG := signoff/basram.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
# a whole-macro or mismatch run holds about 3 GB, so six at once fit the 24 GB machine
JOBS ?= $(shell n=$$(nproc); echo $$(( n < 6 ? n : 6 )))
BENCH ?= pattern
CORNER ?= tt

.PHONY: all setup cosim test pytest signoff generate check-generated pattern march bench vmin sequencer layout clean

all: generate

# python environment of the measurement code and its tests
setup: $(VENV)/.installed

$(VENV)/.installed:
	rm -rf $(VENV)
	$(BASE_PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q numpy pytest matplotlib
	touch $@

# generated netlists and decks
generate: setup
	$(PYTHON) scripts/gen_top.py
	$(PYTHON) scripts/gen_pattern.py
	$(PYTHON) scripts/cellbench.py
	$(PYTHON) scripts/access_loads.py
	$(PYTHON) scripts/sense_amps.py
	$(PYTHON) scripts/wpath_deck.py
	$(PYTHON) scripts/gen_retention.py

check-generated: setup
	rm -rf build/generated && mkdir -p build/generated
	$(PYTHON) scripts/gen_top.py build/generated/basram.spice
	$(PYTHON) scripts/gen_pattern.py build/generated
	cmp spice/basram.spice build/generated/basram.spice
	cmp benches/pattern.sp build/generated/pattern.sp
	cmp benches/march.sp build/generated/march.sp
	$(PYTHON) scripts/cellbench.py build/generated
	cmp benches/rsnm.sp build/generated/rsnm.sp
	cmp benches/wm.sp build/generated/wm.sp
	$(PYTHON) scripts/access_loads.py build/generated/access_loads.spice
	cmp benches/access_loads.spice build/generated/access_loads.spice
	$(PYTHON) scripts/sense_amps.py build/generated/sense_amps.spice
	cmp benches/sense_amps.spice build/generated/sense_amps.spice
	$(PYTHON) scripts/wpath_deck.py build/generated/wpath.sp
	cmp benches/wpath.sp build/generated/wpath.sp
	$(PYTHON) scripts/gen_retention.py build/generated
	cmp benches/hold.sp build/generated/hold.sp
	cmp benches/standby.sp build/generated/standby.sp
	cmp benches/wake.sp build/generated/wake.sp
	cmp benches/entry.sp build/generated/entry.sp

# the sequencer, compiled for d_cosim in the standby, wake and entry benches
cosim: build/rtl/basram_seq.vvp

build/rtl/basram_seq.vvp: rtl/basram_seq.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $<

# the sequencer's own Icarus test, which fails on any unknown output after reset
sequencer:
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o build/rtl/basram_seq_tb.vvp rtl/basram_seq.sv tests/basram_seq_tb.sv
	vvp -n build/rtl/basram_seq_tb.vvp

# the test command: unit tests, then the whole sign-off of every configuration
test: setup check-generated pytest sequencer signoff

pytest: setup
	$(PYTHON) -m pytest -q tests

signoff: setup cosim layout
	status=0; for config in $(CONFIGS); do $(SIGNOFF) run $$config -j $(JOBS) || status=1; done; exit $$status

# the main job: checkerboard and its inverse on the whole macro at tt, 1.5 V
pattern: setup cosim layout
	$(SIGNOFF) sim $(CONFIG) pattern --corner tt --at vdd=1.5 --out build/signoff/pattern

march: setup cosim layout
	$(SIGNOFF) sim $(CONFIG) march --corner tt --at vdd=1.5 --out build/signoff/march

# any bench at one corner while designing: make bench BENCH=rsnm CORNER=ss
bench: setup cosim layout
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER) --out build/signoff/$(BENCH)-$(CORNER)

# Monte Carlo sizing of the bitcell, about 160 CPU minutes; rewrites doc/vmin.rst and doc/vmin.png
vmin: setup
	$(PYTHON) scripts/vmin.py

# the drawn column slice, from the Magic script
layout: build/layout/basram_colslice.gds

build/layout/basram_colslice.gds: layout/basram_colslice.tcl
	mkdir -p build/layout
	LAYOUT_OUT=$@ magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc $< </dev/null

clean:
	rm -rf build

# each block's shortest bench at the crossings of the ranges, about four CPU hours, outside CI
.PHONY: crossings
crossings: setup layout
	$(PYTHON) scripts/crossings.py

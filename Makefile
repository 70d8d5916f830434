BASE_PYTHON ?= $(firstword $(wildcard /usr/bin/python3) python3)
VENV := build/venv
PYTHON := $(VENV)/bin/python3
SIGNOFF ?= signoff
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
CONFIG := signoff/basram.toml
BENCH ?= pattern
CORNER ?= tt

.PHONY: all setup test pytest signoff generate check-generated pattern march bench vmin sequencer clean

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

check-generated: setup
	rm -rf build/generated && mkdir -p build/generated
	$(PYTHON) scripts/gen_top.py build/generated/basram.spice
	$(PYTHON) scripts/gen_pattern.py build/generated
	cmp spice/basram.spice build/generated/basram.spice
	cmp benches/pattern.sp build/generated/pattern.sp
	cmp benches/march.sp build/generated/march.sp

# the test command: unit tests, then the whole sign-off
test: setup check-generated pytest signoff

pytest: setup
	$(PYTHON) -m pytest -q tests

signoff: setup
	$(SIGNOFF) run $(CONFIG)

# the main job: checkerboard and its inverse on the whole macro at tt, 1.5 V
pattern: setup
	$(SIGNOFF) sim $(CONFIG) pattern --corner tt --at vdd=1.5 --out build/signoff/pattern

march: setup
	$(SIGNOFF) sim $(CONFIG) march --corner tt --at vdd=1.5 --out build/signoff/march

# any bench at one corner while designing: make bench BENCH=rsnm CORNER=ss
bench: setup
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER) --out build/signoff/$(BENCH)-$(CORNER)

clean:
	rm -rf build

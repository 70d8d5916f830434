BASE_PYTHON ?= $(firstword $(wildcard /usr/bin/python3) python3)
VENV := build/venv
PYTHON := $(VENV)/bin/python3
SIGNOFF ?= signoff
PDK_ROOT ?= /opt/pdk
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
# malloc on transparent huge pages: a whole-macro run walks about 3 GB of device data, and the
# pattern deck ran 9% faster with identical printed figures
export GLIBC_TUNABLES := glibc.malloc.hugetlb=1
CONFIG := signoff/basram.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BLOCK_CONFIGS := $(filter-out $(CONFIG),$(CONFIGS))
# a whole-macro or mismatch run holds about 3 GB, so six at once fit the 24 GB machine
JOBS ?= $(shell n=$$(nproc); echo $$(( n < 6 ? n : 6 )))
BENCH ?= pattern
CORNER ?= tt

.PHONY: all setup cosim test pytest signoff generate check-generated pattern march bench vmin sequencer flow model layout clean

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
	$(PYTHON) scripts/gen_macro_bench.py

check-generated: setup
	rm -rf build/generated && mkdir -p build/generated
	$(PYTHON) scripts/gen_top.py build/generated/basram.spice
	$(PYTHON) scripts/gen_pattern.py build/generated
	cmp spice/basram.spice build/generated/basram.spice
	cmp spice/basram_loads.spice build/generated/basram_loads.spice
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
	$(PYTHON) scripts/gen_macro_bench.py build/generated/macro.sp
	cmp benches/macro.sp build/generated/macro.sp

# the sequencer, compiled for d_cosim in the standby, wake and entry benches
cosim: build/rtl/basram_seq.vvp

build/rtl/basram_seq.vvp: rtl/basram_seq.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $<

# the sequencer's bench around the macro model and its reset test, as the logic bench runs them
sequencer:
	bash scripts/logic.sh

# the sequencer through the OpenROAD flow on sky130hd, about one CPU minute, as the flow bench runs it
flow:
	bash scripts/flow.sh

# the model's parameters and its check against the extracted slice at one corner
model: setup layout
	$(SIGNOFF) sim $(CONFIG) model --corner $(CORNER) --out build/signoff/model-$(CORNER)
	$(SIGNOFF) sim $(CONFIG) model_loss --corner $(CORNER) --samples 2 --out build/signoff/model-loss-$(CORNER)

# the test command: unit tests, then the whole sign-off of every configuration
test: setup check-generated pytest sequencer signoff

pytest: setup
	$(PYTHON) -m pytest -q tests

# the block and macro configurations run one simulation at a time beside the whole-macro sign-off,
# since after it they added some 25 minutes to CI; their output follows it
signoff: setup cosim layout
	( status=0; for config in $(BLOCK_CONFIGS); do $(SIGNOFF) run $$config -j 1 || status=1; done; exit $$status ) \
		> build/signoff_blocks.log 2>&1 & blocks=$$!; \
	status=0; $(SIGNOFF) run $(CONFIG) -j $(JOBS) || status=1; \
	wait $$blocks || status=1; \
	cat build/signoff_blocks.log; exit $$status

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

# the drawn blocks, the 16 slices abutted as the macro places them, and the macro
layout: $(addprefix build/layout/basram_,$(addsuffix .gds,colslice slicearray rowdec ctrl iobit iobitarray pswitch)) build/layout/basram.gds

# magic exits 0 after an error in its script, so a stale GDS is removed first and the new one required
build/layout/basram_%.gds: layout/basram_%.tcl layout/basram_lib.tcl
	mkdir -p build/layout
	rm -f $@
	LAYOUT_OUT=$@ magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc $< </dev/null
	test -s $@

build/layout/basram_ctrl.gds: layout/basram_cells.tcl

# the 16 slices and the 16 iobits, each abutted as the macro places them
build/layout/basram_slicearray.gds: layout/basram_array.tcl build/layout/basram_colslice.gds
	rm -f $@
	LAYOUT_CELL=basram_colslice LAYOUT_SOURCE=build/layout/basram_colslice.gds LAYOUT_OUT=$@ magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc $< </dev/null
	test -s $@

build/layout/basram_iobitarray.gds: layout/basram_array.tcl build/layout/basram_iobit.gds
	rm -f $@
	LAYOUT_CELL=basram_iobit LAYOUT_SOURCE=build/layout/basram_iobit.gds LAYOUT_OUT=$@ magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc $< </dev/null
	test -s $@

# the macro from the blocks' gds files, with its lef abstract
build/layout/basram.gds build/layout/basram.lef &: layout/basram.tcl layout/basram_lib.tcl $(addprefix build/layout/basram_,$(addsuffix .gds,slicearray iobitarray rowdec ctrl pswitch))
	rm -f build/layout/basram.gds build/layout/basram.lef
	LAYOUT_OUT=build/layout/basram.gds LAYOUT_LEF=build/layout/basram.lef magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc $< </dev/null
	test -s build/layout/basram.gds
	test -s build/layout/basram.lef

clean:
	rm -rf build

# each block's shortest bench at the crossings of the ranges, about four CPU hours, outside CI
.PHONY: crossings
crossings: setup layout
	$(PYTHON) scripts/crossings.py

# supply sweeps down to 1.3 V, outside CI; each leaves build/sweeps/BENCH/table.rst
SWEEP_JOBS ?= $(JOBS)
SWEEP_SUPPLIES := 1.3 1.35 1.4 1.5 1.6 1.7 1.8 1.9 1.95
.PHONY: sweep-pattern sweep-access sweep-rsnm sweep-wm pin-timing fault-a3 fault-wake-count

sweep-pattern: setup cosim layout
	$(PYTHON) scripts/sweep_record.py pattern --vdd 1.3 1.35 --figure errors --jobs $(SWEEP_JOBS)

sweep-access: setup cosim layout
	$(PYTHON) scripts/sweep_record.py access --vdd $(SWEEP_SUPPLIES) --samples 0 --figure tcq_ns:2 read_errors --max read_errors=0 --jobs $(SWEEP_JOBS)

sweep-rsnm: setup cosim layout
	$(PYTHON) scripts/sweep_record.py rsnm --vdd $(SWEEP_SUPPLIES) --samples 2 --figure snm_m4s_mv:1 flips --jobs $(SWEEP_JOBS)

sweep-wm: setup cosim layout
	$(PYTHON) scripts/sweep_record.py wm --vdd $(SWEEP_SUPPLIES) --samples 2 --figure wm_m4s_mv:1 --jobs $(SWEEP_JOBS)

# setup and hold at the pins, bisected at 1.5 V at every corner
pin-timing: setup cosim layout
	$(PYTHON) scripts/pin_timing.py --vdd 1.5 --jobs $(SWEEP_JOBS)

# planted bugs in a patched copy under build/faults; each exits 0 only when its benches show the bug
fault-a3: setup
	$(PYTHON) scripts/planted_copy.py tests/faults/rowdec_a3_low.patch build/faults/a3 --bench march pattern --expect "march.errors>0" "pattern.errors==0" --jobs 2

fault-wake-count: setup
	$(PYTHON) scripts/planted_copy.py tests/faults/wake_count.patch build/faults/wake_count --bench wake --expect "wake.clocks==5" "wake.errors==0"

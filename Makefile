PDK_ROOT ?= /opt/pdk
STDCELL := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
LIBERTY := $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
PYTHON ?= python3
CONFIG := signoff/weald.toml
CORNER ?= tt

export TMPDIR := /tmp
export TERM ?= xterm

.PHONY: all setup ctrl test pytest signoff conv bench clean

all: ctrl

ctrl: build/weald_ctrl.spice build/weald_ctrl.vvp

# python packages of the meter and its tests
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy scipy pytest

build/weald_ctrl.json: rtl/weald_ctrl.sv scripts/synth_ctrl.tcl
	mkdir -p build
	LIBERTY=$(LIBERTY) yosys -q -l build/synth.log -c scripts/synth_ctrl.tcl

build/weald_ctrl.spice: build/weald_ctrl.json scripts/ctrl_spice.py
	$(PYTHON) scripts/ctrl_spice.py $< $(STDCELL)/spice/sg13g2_stdcell.spice $@

# the RTL for co-simulation in the whole-circuit benches
build/weald_ctrl.vvp: rtl/weald_ctrl.sv
	mkdir -p build
	iverilog -g2012 -o $@ $<

# the tests: the meter's own, then the whole sign-off
test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: ctrl
	signoff run $(CONFIG)

# the main job, one typical conv run
conv: ctrl
	signoff sim $(CONFIG) conv --corner tt --at vin=0.32 --at ratio=3 --at load_ua=20 -j 1

# one bench at one corner: make bench BENCH=ring CORNER=slow_cold
bench: ctrl
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) $(if $(AT),--at $(AT))

clean:
	rm -rf build spec

PDK_ROOT ?= /opt/pdk
STDCELL := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
LIBERTY := $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
PYTHON ?= python3
CONFIG := signoff/weald.toml
CORNER ?= tt

export TMPDIR := /tmp
export TERM ?= xterm

.PHONY: all setup ctrl ctrl-draw layout test pytest signoff conv bench clk-loss pump-beside crossed cosim-set cmp-decide clean

all: ctrl

ctrl: build/weald_ctrl.spice build/weald_ctrl_check.vvp build/weald_step_guard.osdi

# python packages of the meter and its tests
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy scipy pytest

build/weald_ctrl.json: rtl/weald_ctrl.sv scripts/synth_ctrl.tcl
	mkdir -p build
	LIBERTY=$(LIBERTY) yosys -q -l build/synth.log -c scripts/synth_ctrl.tcl

build/weald_ctrl.spice: build/weald_ctrl.json scripts/ctrl_spice.py
	$(PYTHON) scripts/ctrl_spice.py $< $(STDCELL)/spice/sg13g2_stdcell.spice $@

# the co-simulated controller's supply draw, measured on the synthesised netlist at the locked
# corners; rerun after every change of the controller and commit benches/ctrl_draw.spice
ctrl-draw: ctrl
	$(PYTHON) scripts/ctrl_draw.py --config $(CONFIG) --out build/ctrl_draw --jobs 4

# the drawn main-stage slice
layout:
	mkdir -p build/gds
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/weald_slice.py

# the RTL for co-simulation in the whole-circuit benches, inside the testbench's unknown-output check
build/weald_ctrl_check.vvp: rtl/weald_ctrl.sv benches/weald_ctrl_check.sv
	mkdir -p build
	iverilog -g2012 -s weald_ctrl_check -o $@ $^

# the whole-circuit testbenches' time step guard, loaded by signoff/weald.toml
build/weald_step_guard.osdi: benches/weald_step_guard.va
	mkdir -p build
	openvaf $< -o $@

# the tests: the meter's own, then the whole sign-off
test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: ctrl layout
	signoff run $(CONFIG)
	signoff run signoff/weald_slice.toml

# the main job, one typical conv run
conv: ctrl
	signoff sim $(CONFIG) conv --corner tt --at vin=0.32 --at ratio=3 --at load_ua=20 -j 1

# one bench at one corner: make bench BENCH=ring CORNER=slow_cold
bench: ctrl
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) $(if $(AT),--at $(AT))

# review cases outside CI
# CLK stopped for 200 us with RUN high
clk-loss: ctrl
	signoff sim $(CONFIG) clk_loss --corner tt -j 1 --out build/signoff/clk_loss

# pump beside the main stage before RUN, full light at the fast corner
pump-beside: ctrl
	signoff sim $(CONFIG) conv --corner fast_hot --at ratio=2 --at vin=0.60 --at load_ua=1,20 --at run_level=0 -j 2 --out build/signoff/pump_beside_conv
	signoff sim $(CONFIG) handoff --corner fast_hot --at ratio=2 --at vin=0.60 -j 1 --out build/signoff/pump_beside_handoff

# conv at sixteen points outside the locked rows, tt and fast_hot, a regression set for the
# co-simulation's reset and for the time step failures (ratio:vin:load_ua)
COSIM_SET := 3:0.31:5 3:0.34:15 3:0.37:5 3:0.39:15 2:0.43:5 2:0.47:15 2:0.53:5 2:0.57:15
cosim-set: ctrl
	mkdir -p build/cosim_set
	status=0; echo $(COSIM_SET) | tr ' ' '\n' | tr ':' ' ' | xargs -P 4 -L 1 sh -c \
	  'signoff sim $(CONFIG) conv --corner tt,fast_hot --at ratio=$$0 --at vin=$$1 --at load_ua=$$2 -j 2 \
	    --out build/cosim_set/$$0_$$1_$$2 > build/cosim_set/$$0_$$1_$$2.log 2>&1' || status=$$?; \
	cat build/cosim_set/*.log; exit $$status

# comparator decision time and power with DEC flipping (design review W5), at the locked corners
CMP_SAMPLES ?= 30
cmp-decide:
	signoff sim $(CONFIG) cmp --corner tt,slow_cold,fast_hot --samples $(CMP_SAMPLES) --at decide=1 -j 4 --out build/signoff/cmp_decide

# each block's shortest testbench at corners crossed against the locked ones, and the whole
# circuit at 3:1, 0.30 V and 20 uA where the MIM capacitance is crossed against the transistors
CROSSED := ss_hot,ff_cold,ff_low,ff_wcs,ss_bcs,ss_capwcs,ff_capbcs
CROSSED_BENCHES := ring pump pgood fbdiv clkgen cmp slice ctrl
crossed: ctrl
	mkdir -p build/crossed
	for bench in $(CROSSED_BENCHES); do \
	  signoff sim scripts/crossed.toml $$bench --corner $(CROSSED) \
	    --samples $$(if [ $$bench = cmp ]; then echo 2; else echo 0; fi) -j 4 \
	    --out build/crossed/$$bench > build/crossed/$$bench.log 2>&1; \
	  cat build/crossed/$$bench.log; \
	done
	signoff sim scripts/crossed.toml conv --corner ss_capwcs,ff_capbcs --at ratio=3 --at vin=0.30 --at load_ua=20 \
	  -j 2 --out build/crossed/conv > build/crossed/conv.log 2>&1; cat build/crossed/conv.log

clean:
	rm -rf build spec

PYTHON ?= python3
YOSYS ?= yosys
OPENVAF ?= openvaf
SIGNOFF ?= signoff
CONFIG = signoff/cusp_receiver.toml
CORE_CONFIG = signoff/cusp_core.toml
MACRO_CONFIG = signoff/cusp_macro.toml
JOBS ?= $(shell nproc)

.PHONY: all deps wake model logic layout tables test function signoff crossings pending ci clean datasheet delay_curve

all: wake model layout

deps:
	$(PYTHON) -m pip install --quiet -r requirements.txt

wake: build/rtl/cusp_wake.spice build/rtl/cusp_wake_cosim.vvp

build/rtl/cusp_wake.json: rtl/cusp_wake.sv flow/synth_wake.tcl
	mkdir -p build/rtl
	TMPDIR=/tmp $(YOSYS) -q -l build/rtl/synth_wake.log -c flow/synth_wake.tcl

build/rtl/cusp_wake.spice: build/rtl/cusp_wake.json tools/netlist_spice.py
	$(PYTHON) tools/netlist_spice.py $< -o $@

# the function bench's sequencer, for d_cosim
build/rtl/cusp_wake_cosim.vvp: bench/cusp_wake_cosim.sv rtl/cusp_wake.sv
	test -d "$(KIT_VERILOG)"
	mkdir -p build/rtl
	$(ICARUS) -s cusp_wake_cosim -o $@ bench/cusp_wake_cosim.sv $(WAKE_SOURCES)

model: build/model/cusp_receiver.osdi

build/model/cusp_receiver.osdi: model/cusp_receiver.va
	mkdir -p build/model
	$(OPENVAF) $< -o $@

KIT_VERILOG = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
WAKE_SOURCES = rtl/cusp_wake.sv $(KIT_VERILOG)/primitives.v $(KIT_VERILOG)/sky130_fd_sc_hd.v
ICARUS = iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=\#1

# compiled on every call, because a patched copy of rtl/ may carry an older build
logic: model
	test -d "$(KIT_VERILOG)"
	mkdir -p build/logic
	$(ICARUS) -s cusp_wake_cosim -o build/logic/cusp_wake_cosim.vvp bench/cusp_wake_cosim.sv $(WAKE_SOURCES)
	$(ICARUS) -s cusp_wake_reset -o build/logic/cusp_wake_reset.vvp bench/cusp_wake_reset.sv $(WAKE_SOURCES)

tables:
	$(PYTHON) tools/gmid.py --out build/tables --jobs 2

test: deps
	$(PYTHON) -m pytest -q tests

function: deps wake layout
	$(SIGNOFF) sim $(CONFIG) function --corner tt -j 6

# every configuration runs even when one fails; the core's and the macro's run beside the
# receiver's, whose simulations keep the cores busy while their checks run on one thread
signoff: wake model layout
	mkdir -p build
	status=0; \
	$(SIGNOFF) run $(CORE_CONFIG) -j 2 > build/signoff_core.log 2>&1 & core=$$!; \
	$(SIGNOFF) run $(MACRO_CONFIG) -j 2 > build/signoff_macro.log 2>&1 & macro=$$!; \
	$(SIGNOFF) run $(CONFIG) -j $(JOBS) || status=$$?; \
	wait $$core || status=$$?; cat build/signoff_core.log; \
	wait $$macro || status=$$?; cat build/signoff_macro.log; \
	exit $$status

.PHONY: flow

# sequencer through the stock OpenROAD flow, into build/flow
flow:
	flow/wake_flow.sh

pending:
	@echo "signoff/pending:"
	@sed 's/^/  /' signoff/pending

ci: test signoff pending

clean:
	rm -rf build/rtl build/model build/logic build/flow build/tables build/layout build/signoff build/crossings build/delay_curve build/delay_curve.log build/signoff_core.log build/signoff_macro.log

CELLS = cusp_core cusp_follower cusp_bias cusp_output
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/layout/cusp_receiver.gds build/layout/cusp_receiver.lef doc/plots/macro_layout.png

build/layout/%.gds: layout/%.py layout/kit.py
	$(PYTHON) $< -o $@

# the core also writes a point on each net, where the macro labels the nets that benches probe
build/layout/cusp_core.gds build/layout/cusp_core.nets.json &: layout/cusp_core.py layout/kit.py
	$(PYTHON) layout/cusp_core.py -o build/layout/cusp_core.gds --nets build/layout/cusp_core.nets.json

build/layout/cusp_receiver.gds: layout/cusp_receiver.py layout/kit.py $(CELLS:%=build/layout/%.gds) build/layout/cusp_core.nets.json
	$(PYTHON) layout/cusp_receiver.py --cells build/layout -o $@

build/layout/cusp_receiver.lef: build/layout/cusp_receiver.gds layout/lef.tcl
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/lef.tcl > lef.log 2>&1 < /dev/null
	test -s $@

doc/plots/macro_layout.png: build/layout/cusp_receiver.gds layout/render.py
	"$${PYTHON_EXE:?set PYTHON_EXE to a Python with the klayout module}" layout/render.py $< $@ --cell cusp_receiver

CROSSINGS = ss_cold_res_low ff_hot_3v0 sf_cold sf_hot fs_cold fs_hot fs_hot_3v6
CROSSING_JOBS ?= 2
CROSSING_BENCHES = window threshold follower stability startup delay powerdown wake

# every run goes on after a failure or a miss, because the page lists them
crossings: wake layout
	rm -rf build/crossings
	mkdir -p $(addprefix build/crossings/,$(CROSSING_BENCHES))
	git describe --always --dirty > build/crossings/commit
	for bench in $(CROSSING_BENCHES); do for corner in $(CROSSINGS); do echo $$bench $$corner; done; done | \
	xargs -P $(CROSSING_JOBS) -L 1 sh -c 'at=; if [ $$0 = delay ]; then at="--at rate_mbps=25"; fi; \
	$(SIGNOFF) sim bench/crossings.toml $$0 --corner $$1 --samples 0 -j 1 $$at \
	--out build/crossings/$$0/$$1 > build/crossings/$$0/$$1.log 2>&1; true'
	$(PYTHON) tools/crossings_page.py build/crossings --config bench/crossings.toml \
	--benches $(CROSSING_BENCHES) --corners $(CROSSINGS) \
	--commit "$$(cat build/crossings/commit)" -o doc/crossings.rst

# delay against differential amplitude at the four corners, outside CI; the datasheet's curve
# reads the standard mode's delay row, and the mode rows run beside it in their own modes.
# Rows judged away from their own drive (the 50 Mb/s row at 25 Mb/s, fail-safe at +/-0.2 V)
# read as misses, so the sweep's status is that every run gave its delays, which
# tools/datasheet.py checks point by point
CURVE_JOBS ?= 8
delay_curve: wake layout
	$(SIGNOFF) sim $(CONFIG) delay --samples 0 -j $(CURVE_JOBS) --at rate_mbps=25 \
	--at vcm=-2,7 --at amplitude=0.2,0.3,0.5,0.75,1,1.5 --out build/delay_curve > build/delay_curve.log 2>&1; \
	test -s build/delay_curve/spec/values.csv
	! grep -q "not measured\|gave no value" build/delay_curve.log

# the datasheet's plots and tables from one run of the receiver's configuration and the delay sweep
RUN ?= build/signoff/cusp_receiver
CURVE ?= build/delay_curve
datasheet:
	test -n "$(LABEL)" || { echo "set LABEL to name the run" >&2; exit 1; }
	test -n "$(CURVE_LABEL)" || { echo "set CURVE_LABEL to name the delay sweep" >&2; exit 1; }
	$(PYTHON) tools/datasheet.py --run $(RUN) --label "$(LABEL)" --plots doc/plots --table doc/characteristics.rst \
	--curve $(CURVE) --curve-label "$(CURVE_LABEL)"

PYTHON ?= python3
YOSYS ?= yosys
SIGNOFF ?= signoff
CONFIG = signoff/cusp_receiver.toml
JOBS ?= $(shell nproc)

.PHONY: all deps wake tables test function signoff pending ci clean

all: wake

deps:
	$(PYTHON) -m pip install --quiet -r requirements.txt

wake: build/rtl/cusp_wake.spice

build/rtl/cusp_wake.json: rtl/cusp_wake.sv flow/synth_wake.ys
	mkdir -p build/rtl
	TMPDIR=/tmp $(YOSYS) -q -l build/rtl/synth_wake.log flow/synth_wake.ys

build/rtl/cusp_wake.spice: build/rtl/cusp_wake.json tools/netlist_spice.py
	$(PYTHON) tools/netlist_spice.py $< -o $@

tables:
	$(PYTHON) tools/gmid.py --out build/tables --jobs 2

test: deps
	$(PYTHON) -m pytest -q tests

function: deps wake
	$(SIGNOFF) sim $(CONFIG) function --corner tt -j 2

signoff: wake
	$(SIGNOFF) run $(CONFIG) -j $(JOBS)

pending:
	@echo "signoff/pending:"
	@sed 's/^/  /' signoff/pending

ci: test signoff pending

clean:
	rm -rf build/rtl build/tables build/signoff

CROSSINGS = ss_cold_res_low ff_hot_3v0 sf_cold sf_hot fs_cold fs_hot fs_hot_3v6
CROSSING_BENCHES = window threshold follower stability startup delay powerdown wake

.PHONY: crossings

# every run goes on after a failure or a miss, because the page lists them
crossings: wake
	rm -rf build/crossings
	mkdir -p $(addprefix build/crossings/,$(CROSSING_BENCHES))
	git describe --always --dirty > build/crossings/commit
	for bench in $(CROSSING_BENCHES); do for corner in $(CROSSINGS); do echo $$bench $$corner; done; done | \
	xargs -P 2 -L 1 sh -c 'at=; if [ $$0 = delay ]; then at="--at rate_mbps=25"; fi; \
	$(SIGNOFF) sim bench/crossings.toml $$0 --corner $$1 --samples 0 -j 1 $$at \
	--out build/crossings/$$0/$$1 > build/crossings/$$0/$$1.log 2>&1; true'
	$(PYTHON) tools/crossings_page.py build/crossings --config bench/crossings.toml \
	--benches $(CROSSING_BENCHES) --corners $(CROSSINGS) \
	--commit "$$(cat build/crossings/commit)" -o doc/crossings.rst

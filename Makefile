# the kit's KLayout module lives in the machine's PYTHON_EXE
PYTHON ?= $(or $(PYTHON_EXE),python3)
PACKAGES = pytest numpy gdstk matplotlib

# cores for the long records, such as SIM_JOBS="-j 4", and ngspice runs at once in make trim_sweep
SIM_JOBS ?=
SWEEP_JOBS ?= 2

.PHONY: all setup rtl layout tables startup test signoff blocks batch samples crossings flow model_records trim_sweep datasheet clean

all: rtl layout

setup: build/setup.stamp

build/setup.stamp:
	mkdir -p build
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check $(PACKAGES)
	touch $@

rtl: build/rtl/trim_sar.spice

build/rtl/trim_sar.json: rtl/trim_sar.sv rtl/trim_sar_synth.tcl
	mkdir -p build/rtl
	yosys -q -l build/rtl/synth.log -c rtl/trim_sar_synth.tcl

build/rtl/trim_sar.spice: build/rtl/trim_sar.json scripts/logic_xspice.py
	$(PYTHON) scripts/logic_xspice.py $< --top trim_sar --out $@

tables:
	$(PYTHON) scripts/gmid_tables.py --out build/gmid

startup: setup rtl layout
	signoff sim signoff/ldo.toml startup --corner tt

test: setup rtl layout
	$(PYTHON) -m pytest -q tests

signoff: setup rtl layout
	signoff run signoff/ldo.toml

blocks:
	for corner in tt slow fast; do \
	  signoff sim benches/blocks.toml comparator --corner $$corner && \
	  signoff sim benches/blocks.toml calsw --corner $$corner || exit 1; \
	done

layout: build/layout/ota.gds build/layout/stage2.gds build/layout/pass.gds build/layout/level_up.gds build/extracted/pass_merged.spice \
	build/layout/comparator.gds build/layout/calsw.gds build/layout/core.gds build/extracted/core_merged.spice

build/layout/%.gds: layout/%.py layout/kit.py build/setup.stamp
	mkdir -p build/layout
	$(PYTHON) layout/$*.py $@

# the level shifter is drawn once and placed whole by both its parents
build/layout/comparator.gds build/layout/calsw.gds: build/layout/level_up.gds

# the core places every drawn leaf whole and joins them over the top
build/layout/core.gds: build/layout/ota.gds build/layout/stage2.gds build/layout/pass.gds build/layout/comparator.gds build/layout/calsw.gds

# the pass block's extraction with its 200 fingers merged into one instance, as
# the schematic writes it; with the fingers apart the sign-off's spec check
# took 1502 s against 1083 s
build/extracted/pass_merged.spice: build/layout/pass.gds analog/pass.spice scripts/merge_fingers.py
	signoff extract signoff/pass.toml pass
	$(PYTHON) scripts/merge_fingers.py build/extracted/pass.spice $@

# the core's extraction with the same merge, for its own configuration, which
# names this file as its extraction; -D merged= lets magic extract it afresh
build/extracted/core_merged.spice: build/layout/core.gds analog/ldo_core.spice analog/ota.spice analog/stage2.spice \
		analog/pass.spice analog/comparator.spice analog/calsw.spice analog/level_up.spice scripts/merge_fingers.py
	signoff extract signoff/core.toml ldo_core -D merged=
	$(PYTHON) scripts/merge_fingers.py build/extracted/ldo_core.spice $@

# start-ups with the clock phase moved in 5 ns steps, none of which may stop
PHASES = 0.202u,0.207u,0.212u,0.217u,0.222u,0.227u,0.232u,0.237u,0.242u,0.247u,0.252u,0.257u,0.262u,0.267u,0.272u,0.277u,0.282u,0.287u,0.292u,0.297u,0.302u,0.307u,0.312u,0.317u

batch: setup rtl layout
	failed=""; \
	for corner in slow fast; do \
	  signoff sim $(SIM_JOBS) benches/batch.toml batch --corner $$corner --at clock_delay=$(PHASES) --out build/batch/$$corner || failed="$$failed $$corner"; \
	done; \
	$(PYTHON) scripts/run_table.py build/batch/slow/spec/batch build/batch/fast/spec/batch \
	  --figures error_mV,search_cycles,settle_us,tail_mV,settled_error_mV --out doc/records/startup_batch.csv --note "make batch" || exit 1; \
	if [ -n "$$failed" ]; then echo "runs failed at:$$failed (recorded in doc/records/startup_batch.csv)"; exit 1; fi

# 60 mismatch samples of the trim at each corner
samples: setup rtl layout
	failed=""; \
	for corner in tt slow fast; do \
	  signoff sim $(SIM_JOBS) signoff/ldo.toml trim --corner $$corner --samples 60 --out build/samples/$$corner || failed="$$failed $$corner"; \
	done; \
	$(PYTHON) scripts/run_table.py build/samples/tt/spec/trim build/samples/slow/spec/trim build/samples/fast/spec/trim \
	  --figures trim_code,error_mV,residual_mV --out doc/records/trim_samples.csv --note "make samples" || exit 1; \
	if [ -n "$$failed" ]; then echo "runs failed at:$$failed (recorded in doc/records/trim_samples.csv)"; exit 1; fi

# each block's shortest bench at the crossings of the ranges
CROSSINGS = slow_cold_high fast_hot_low ss_bcs ff_wcs
CROSSING_BENCHES = ota_gain offset comparator calsw loadreg stability psrr load_step

crossings: setup rtl layout
	mkdir -p build/crossings
	failed=""; \
	for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do \
	  signoff sim $(SIM_JOBS) benches/crossings.toml $$bench --corner $$corner --samples 0 --out build/crossings/$$corner/$$bench \
	    > build/crossings/$$corner.$$bench.log 2>&1 || failed="$$failed $$corner.$$bench"; \
	done; \
	signoff sim $(SIM_JOBS) benches/crossings.toml stability --corner $$corner --samples 0 --at iload=0 --at vdd=2.5,3.6 \
	  --out build/crossings/$$corner/stability_no_load > build/crossings/$$corner.stability_no_load.log 2>&1 \
	  || failed="$$failed $$corner.stability_no_load"; \
	done; \
	if [ -n "$$failed" ]; then echo "failed:$$failed"; exit 1; fi

# the logic through the stock OpenROAD flow, timed at slow and fast
flow:
	$(PYTHON) flow/run_flow.py

# the model's loop gain and supply rejection over the whole load and supply range,
# with its parameters taken again from the block runs at every point
model_records: setup rtl layout
	failed=""; \
	for corner in tt slow fast; do \
	  signoff sim $(SIM_JOBS) model/records.toml model_records --corner $$corner --out build/model_records/$$corner \
	    > build/model_records.$$corner.log 2>&1 || failed="$$failed $$corner"; \
	done; \
	$(PYTHON) model/model_bench.py --collect build/model_records/*/spec/model_records/* \
	  --out doc/records/model_sweep.csv --note "make model_records" || exit 1; \
	if [ -n "$$failed" ]; then echo "sweeps failed at:$$failed (recorded in doc/records/model_sweep.csv)"; exit 1; fi

# the RTL's search around the model over a fine sweep of offsets, at the model's
# defaults and at the parameters of each corner's block runs
trim_sweep: setup rtl layout
	$(PYTHON) benches/logic/trim_sweep.py default tt slow fast --offsets 2000 --jobs $(SWEEP_JOBS) \
	  --out doc/records/trim_sweep.csv --note "make trim_sweep"

# datasheet plots and table from the last make signoff
datasheet: setup
	$(PYTHON) scripts/datasheet.py build/signoff/ldo/spec --out doc

clean:
	rm -rf build spec

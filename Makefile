# jewelholdfront build, tests and sign-off

PYTHON ?= /usr/bin/python3
PYTHON_EXE ?= $(firstword $(wildcard /opt/eda/bin/python3) python3)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all setup build startup test unit signoff check crossings offsets hd3-tolerance hd3-frequencies plots clean

# the main job: start-up and calibration of the whole circuit at typical
all: startup

# Debian packages and a check of the machine's tools, once
setup: build/setup.done

build/setup.done: .ci/setup
	.ci/setup

startup: build
	signoff sim signoff/jewelholdfront.toml startup --corner typical --samples 0 --out build/startup
	@grep -h -E "^(first_valid_us|offset_cal_mv) = " build/startup/spec/startup/typical/run.log

# co-simulation library of the calibration logic, and the drawn blocks
build: setup build/logic/cal_sar_cosim.so build/gds/sampler.gds build/gds/boot_drv.gds build/gds/boot_drv_dummy.gds \
  build/gds/ota_fc.gds build/gds/trim_dac.gds build/lvs/ota_fc.sp build/lvs/trim_dac.sp

build/logic/cal_sar_cosim.so: rtl/cal_sar.sv rtl/cal_sar_cosim.sv tests/cosim/build_cosim.sh
	tests/cosim/build_cosim.sh

build/gds/sampler.gds: layout/sampler.py layout/kit.py
	$(PYTHON_EXE) layout/sampler.py $@

build/gds/boot_drv.gds build/gds/boot_drv_dummy.gds: layout/boot_drv.py layout/kit.py
	$(PYTHON_EXE) layout/boot_drv.py $@

build/gds/ota_fc.gds: layout/ota_fc.py layout/kit.py
	$(PYTHON_EXE) layout/ota_fc.py $@

build/gds/trim_dac.gds: layout/trim_dac.py layout/kit.py
	$(PYTHON_EXE) layout/trim_dac.py $@

# The drawn OTA and trim DAC are compared with their schematics less the estimated wire loads,
# which the whole circuit keeps until it simulates their extraction.
build/lvs/%.sp: cells/%.sp
	@mkdir -p build/lvs
	grep -v -E '^(xw|\* wire loads)' $< > $@

# the OTA and the trim DAC as Magic extracts them, with their parallel fingers as one device each
build/merged/%.spice: build/gds/%.gds tools/merge_fingers.py build/lvs/%.sp
	signoff extract signoff/$*.toml $*
	$(PYTHON) tools/merge_fingers.py build/extracted/$*.spice $@

# unit tests, generated files and logic benches, then every configuration whole
test: unit signoff
	@echo "open items (signoff/pending):"
	@cat signoff/pending

unit: build
	$(PYTHON) -m pytest -q tests
	$(PYTHON) tools/make_hold_loop.py --check
	$(PYTHON) tools/make_stress_saves.py --check
	$(PYTHON) tools/floorplan.py --check
	tb/run_logic.sh

# The configurations run side by side, each with a log of its own, so that the drawn sampler's
# checks fill the cores that the models configuration leaves idle near its end.
signoff: build
	@mkdir -p build/logs
	@pids=""; for config in $(CONFIGS); do \
	  log=build/logs/$$(basename $$config .toml).log; \
	  echo "signoff run $$config (log in $$log)"; \
	  signoff run $$config > $$log 2>&1 & pids="$$pids $$!"; \
	done; \
	failed=0; for pid in $$pids; do wait $$pid || failed=1; done; \
	for config in $(CONFIGS); do cat build/logs/$$(basename $$config .toml).log; done; \
	exit $$failed

check: test

# block benches at the crossings of the ranges, outside CI; records doc/crossings.md
crossings:
	$(PYTHON) tools/crossings.py

# offset before calibration over the mismatch seeds and at both supply ends, outside CI; records
# doc/offset_before_calibration.md
offsets: build
	signoff sim tools/records.toml hold --corner typical --out build/records/offsets
	$(PYTHON) tools/record.py offsets build/records/offsets

# the coherent transient at three record tolerances, outside CI, about 70 minutes on 6 cores;
# records doc/attempts/hd3_tolerance.md
hd3-tolerance: build
	signoff sim tools/records.toml tolerance --corner typical,slow_hot --out build/records/tolerance; \
	status=$$?; $(PYTHON) tools/record.py tolerance build/records/tolerance && exit $$status

# the model against the coherent transient at five input frequencies and every corner, outside CI,
# about 50 minutes on 8 cores; records doc/attempts/hd3_frequencies.md
hd3-frequencies: build
	signoff sim tools/records.toml frequencies --corner typical,slow_cold,slow_hot,fast_hot --out build/records/frequencies; \
	status=$$?; $(PYTHON) tools/record.py frequencies build/records/frequencies && exit $$status

# datasheet plots from the last sign-off run, the floorplan and the drawn front end
plots: build/gds/sampler.gds build/gds/boot_drv.gds build/gds/boot_drv_dummy.gds
	$(PYTHON) tools/plots.py
	$(PYTHON) tools/floorplan.py
	$(PYTHON_EXE) tools/layout_png.py

clean:
	rm -rf build

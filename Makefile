# jewelholdfront build, tests and sign-off

PYTHON ?= python3
PYTHON_EXE ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all build test signoff check crossings plots clean

all: build

# co-simulation library of the calibration logic, and the drawn sampler
build: build/logic/cal_sar_cosim.so build/gds/sampler.gds

build/logic/cal_sar_cosim.so: rtl/cal_sar.sv rtl/cal_sar_cosim.sv tests/cosim/build_cosim.sh
	tests/cosim/build_cosim.sh

build/gds/sampler.gds: layout/sampler.py
	$(PYTHON_EXE) layout/sampler.py $@

# unit tests of the measurement code and the model, generated files, logic benches
test: build
	$(PYTHON) -m pytest -q tests
	$(PYTHON) tools/make_hold_loop.py --check
	tb/run_logic.sh

# every configuration, whole
signoff: build
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

check: test signoff

# block benches at the crossings of the ranges, outside CI; records doc/crossings.md
crossings:
	$(PYTHON) tools/crossings.py

# datasheet plots from the last sign-off run, and the sampler's layout
plots: build/gds/sampler.gds
	$(PYTHON) tools/plots.py
	$(PYTHON_EXE) tools/layout_png.py

clean:
	rm -rf build

# =============================================================================
# Makefile  Snarl build, main run and checks
# =============================================================================

PYTHON  ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all setup rtl cal test signoff check crossings plots clean

all: rtl

# -----------------------------------------------------------------------------
# Set-up and build
# -----------------------------------------------------------------------------
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

rtl: build/rtl/snarl_cal.vvp build/rtl/xtal_4mhz.txt

# The logic has no delays. A 100 ns time step keeps the Icarus shim quiet when
# ngspice rejects an analog step and backs up by less than that.
build/rtl/snarl_cal.vvp: rtl/snarl_cal.sv rtl/snarl_cal_cosim.sv
	mkdir -p build/rtl
	printf '+timescale+100ns/100ns\n' > build/rtl/cosim.cmd
	iverilog -g2012 -Wall -c build/rtl/cosim.cmd -s snarl_cal_cosim -o $@ $^

build/rtl/xtal_4mhz.txt: benches/xtal_clock.py
	$(PYTHON) $< $@

# -----------------------------------------------------------------------------
# Main run: calibration at the typical corner
# -----------------------------------------------------------------------------
cal: setup rtl
	signoff sim signoff/snarl.toml cal --corner tt

# -----------------------------------------------------------------------------
# Checks
# -----------------------------------------------------------------------------
test: setup
	$(PYTHON) -m pytest -q tests

signoff: rtl
	@set -e; for config in $(CONFIGS); do signoff run $$config; done

check: test signoff
	@echo "Pending items (signoff/pending):"
	@cat signoff/pending

# short benches at the crossings of the ranges, outside continuous integration
CROSSING_BENCHES := cal startup bias_start pdamp_loop comp step range dac jitter
crossings: setup rtl
	@set -e; for corner in ss_cold_rclow ff_hot_lowv; do \
	  for bench in $(CROSSING_BENCHES); do \
	    signoff sim benches/crossings.toml $$bench --corner $$corner \
	      --out build/crossings/$$bench.$$corner; \
	  done; \
	done

# datasheet plots from the latest sign-off run
plots:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib
	$(PYTHON) doc/plots.py

clean:
	rm -rf build

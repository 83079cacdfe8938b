# =============================================================================
# Makefile  Snarl build, main run and checks
# =============================================================================

PYTHON  ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all setup rtl cal test signoff check clean

all: rtl

# -----------------------------------------------------------------------------
# Set-up and build
# -----------------------------------------------------------------------------
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

rtl: build/rtl/snarl_cal.vvp

build/rtl/snarl_cal.vvp: rtl/snarl_cal.sv rtl/snarl_cal_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -s snarl_cal_cosim -o $@ $^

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

clean:
	rm -rf build

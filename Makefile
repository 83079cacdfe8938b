# =============================================================================
# Makefile  Snarl build, main run and checks
# =============================================================================

PYTHON     ?= python3
PYTHON_EXE ?= python3
CONFIGS    := $(wildcard signoff/*.toml)
CONFIGS    := $(filter-out %.limits.toml,$(CONFIGS))

MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all setup rtl layout flow cal test signoff check crossings mismatch spread power schematic plots layout-plot clean

all: rtl

# -----------------------------------------------------------------------------
# Set-up and build
# -----------------------------------------------------------------------------
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

rtl: build/rtl/snarl_cal.vvp build/rtl/xtal_4mhz.txt

build/rtl/kit_cells.v: rtl/kit_cells.py
	mkdir -p build/rtl
	$(PYTHON) $< $@

# The logic has no delays. A 100 ns time step keeps the Icarus shim quiet when
# ngspice rejects an analog step and backs up by less than that.
build/rtl/snarl_cal.vvp: rtl/snarl_cal.sv rtl/snarl_cal_cosim.sv build/rtl/kit_cells.v
	mkdir -p build/rtl
	printf '+timescale+100ns/100ns\n' > build/rtl/cosim.cmd
	iverilog -g2012 -Wall -c build/rtl/cosim.cmd -s snarl_cal_cosim -o $@ $^

build/rtl/xtal_4mhz.txt: benches/xtal_clock.py
	$(PYTHON) $< $@

# The core's GDS is rebuilt every time, because it takes a second and a stale
# one would be signed off in place of the script.
layout:
	mkdir -p build/layout
	rm -f build/layout/snarl_core.gds
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/snarl_core.tcl \
	  < /dev/null > build/layout/magic.log 2>&1
	@grep "^snarl_core bounding box" build/layout/magic.log
	@test -s build/layout/snarl_core.gds || { cat build/layout/magic.log; exit 1; }

# place and route of the calibration logic in the stock OpenROAD flow
flow:
	flow/run.sh build/flow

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

signoff: rtl layout
	@set -e; for config in $(CONFIGS); do signoff run $$config; done

check: test signoff
	@echo "Pending items (signoff/pending):"
	@cat signoff/pending

# short benches at the crossings of the ranges, outside continuous integration
# Each bench and crossing is its own target, so `make -k -j4 crossings` runs
# four at once and reports every miss.
CROSSING_BENCHES := cal startup bias_start pdamp_loop comp step range dac jitter hold
CROSSING_CORNERS := ss_cold_rclow ff_hot_lowv ss_hot_rclow fs_hot_rclow
CROSSING_RUNS    := $(foreach corner,$(CROSSING_CORNERS),$(addsuffix .$(corner),$(addprefix crossing-,$(CROSSING_BENCHES))))

.PHONY: $(CROSSING_RUNS)
crossings: $(CROSSING_RUNS)

$(CROSSING_RUNS): crossing-%: setup rtl
	@bench=$(word 1,$(subst ., ,$*)); corner=$(word 2,$(subst ., ,$*)); \
	signoff sim benches/crossings.toml $$bench --corner $$corner --out build/crossings/$*

# the timer's benches on the schematic core at the three corners, for the
# schematic column of the datasheet, outside continuous integration
SCHEMATIC_BENCHES := cal startup bias_start pdamp_loop hold tc supply comp step range jitter
schematic: setup rtl
	signoff sim signoff/snarl.toml $(SCHEMATIC_BENCHES) --corner tt,ss_cold,ff_hot \
	  --schematic --samples 0 -j 6 --out build/schematic

# box TC and trim code of fixed-seed mismatch samples, outside continuous
# integration; the summary is written even when the run fails
MISMATCH_SAMPLES := 6
MISMATCH_RUN     := signoff sim signoff/snarl.toml tc --corner tt \
                    --samples $(MISMATCH_SAMPLES) --seed 1 --out build/mismatch
mismatch: setup
	@mkdir -p build; status=0; \
	$(MISMATCH_RUN) > build/mismatch.log 2>&1 || status=$$?; \
	cat build/mismatch.log; \
	$(PYTHON) -m snarl.mismatch build/mismatch --log build/mismatch.log \
	  --samples $(MISMATCH_SAMPLES) --command "$(MISMATCH_RUN)" && exit $$status

# period spread over twelve fixed-seed mismatch samples at the two extreme
# corners, for the check of the code range against three sigma at each corner,
# outside continuous integration (the comparator_mismatch row gives tt)
spread: setup rtl
	signoff sim signoff/snarl.toml comp --corner ss_cold,ff_hot --samples 12 --seed 1 \
	  -j 4 --out build/spread

# supply current by block and by core branch on the schematic core, outside
# continuous integration; the branch deck reads devices by instance name
power:
	signoff sim benches/power.toml power power_branches --corner tt,ss_cold,ff_hot \
	  --schematic -j 1 --out build/power/schematic

# datasheet plots from the latest sign-off run
plots:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib
	$(PYTHON) doc/plots.py

# picture of the drawn core
layout-plot: layout
	$(PYTHON_EXE) doc/layout_plot.py

clean:
	rm -rf build

# LADCOL build and test

PYTHON ?= python3
CONFIG := signoff/ladcol.toml
PIXEL_CONFIG := signoff/ladcol_pixel.toml
PYTHON_EXE ?= python3
CELLS := $(wildcard cells/*.spice)
BUILD := build
COSIM := $(BUILD)/rtl/ladcol_decimator_cosim.vvp $(BUILD)/rtl/ladcol_decimator_sclk_cosim.vvp

.PHONY: all setup rtl layout layout-png column block row-position test pytest signoff clean

all: rtl

# install the Python packages the measurement and tests import
setup: $(BUILD)/setup.stamp

$(BUILD)/setup.stamp: pyproject.toml
	@mkdir -p $(BUILD)
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check numpy pytest klayout matplotlib
	@touch $@

# compile the decimator for ngspice's d_cosim
# The column bench runs the wrapper that holds the slot clock, the block
# benches the one that takes it as an input.
rtl: $(COSIM)

$(BUILD)/rtl/%.vvp: rtl/ladcol_decimator.sv benches/cosim/%.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $^

# pixel layouts, ordinary and dark row, and their LVS schematics without estimated wire loads
PIXEL_CELLS := ladcol_pixel ladcol_pixel_dark
layout: $(PIXEL_CELLS:%=$(BUILD)/gds/%.gds) $(PIXEL_CELLS:%=$(BUILD)/lvs/%.spice)

# The script holds its own devices and connections, so the block files are no input of the GDS.
# One run of each script writes both cells.
$(BUILD)/gds/ladcol_pixel.gds $(BUILD)/gds/ladcol_pixel_dark.gds &: layout/ladcol_pixel.py
	$(PYTHON_EXE) layout/ladcol_pixel.py

$(BUILD)/lvs/ladcol_pixel.spice $(BUILD)/lvs/ladcol_pixel_dark.spice &: layout/lvs_netlist.py $(CELLS)
	$(PYTHON) layout/lvs_netlist.py

# three abutted columns of one row, the middle one mirrored: DRC, and coupling between neighbours
.PHONY: wide-extract
wide-extract: setup
	$(PYTHON_EXE) layout/ladcol_pixel.py --row
	$(PYTHON) layout/wide_extract.py --harness benches/column_harness.sp

# redraw the committed picture of the layout
layout-png:
	$(PYTHON_EXE) layout/ladcol_pixel.py --png

# main job: the column at the typical corner
column: setup rtl layout
	signoff sim $(CONFIG) column --corner tt

# one block bench at one corner, outside CI (make block BENCH=integrator CORNER=ss)
BENCH ?= integrator
CORNER ?= tt
block: setup rtl
	signoff sim benches/blocks/blocks.toml $(BENCH) --corner $(CORNER)

# power-up, mirror and crossing runs, outside CI, one process each
CROSSINGS := benches/crossings/crossings.toml
CROSSING_CORNERS := ss_1v62_70c,ff_1v62_70c,ff_1v98_0c,tt_rc_high,tt_rc_low
CROSSING_BENCHES := bias integrator dac_packet comparator column_line decimator_cosim drift supply pd_headroom
RUNS := $(BUILD)/sim/corners

.PHONY: powerup mirror-corners crossings crossings-column

powerup: setup
	signoff sim benches/blocks/blocks.toml powerup --corner tt,ss,ff -j 1 --out $(RUNS)/powerup

mirror-corners: setup
	signoff sim benches/blocks/blocks.toml integrator --corner ss,ff -j 1 --out $(RUNS)/mirror

# the dark pixel's integrator from power-up to the dark settling time, about a minute a corner
.PHONY: dark-settling
dark-settling: setup
	signoff sim benches/blocks/blocks.toml dark_settling --corner tt,ss,ff -j 1 --out $(BUILD)/sim/dark_settling

CROSSING_RUNS := $(BUILD)/sim/crossings
CROSSING_REFERENCE := integrator dac_packet column_line

# crossing corners and mismatch samples, then the signed-off corners for reference
crossings: setup rtl
	signoff sim $(CROSSINGS) $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) --samples 0 -j 1 --out $(CROSSING_RUNS)/corners
	signoff sim $(CROSSINGS) match --corner $(CROSSING_CORNERS) --samples 3 -j 1 --out $(CROSSING_RUNS)/match
	signoff sim benches/blocks/blocks.toml $(CROSSING_REFERENCE) --corner tt,ss,ff -j 1 --out $(CROSSING_RUNS)/reference

# full scale at ss on the drawn pixel, then 100 nA in row 0 for one frame, about 40 minutes
crossings-column: setup rtl layout
	signoff sim $(CONFIG) column --corner ss -j 1 --out $(CROSSING_RUNS)/column_ss
	signoff sim $(CROSSINGS) column_overrange pd_headroom light_step --corner ss -j 1 --out $(CROSSING_RUNS)/overrange_ss

# ngspice .noise on the integrator and the comparator, outside CI, one run at a time
NOISE := benches/noise/noise.toml
NOISE_RUNS := $(BUILD)/sim/noise
NOISE_CORNER ?= tt

.PHONY: noise curves flow

noise: setup
	signoff sim $(NOISE) integrator_noise --corner $(NOISE_CORNER) -j 1 --out $(NOISE_RUNS)/$(NOISE_CORNER)
	signoff sim $(NOISE) comparator_noise --corner $(NOISE_CORNER) -j 1 --out $(NOISE_RUNS)/$(NOISE_CORNER)_comparator
	$(PYTHON) -m ladcol.noise $(NOISE_RUNS)/$(NOISE_CORNER)/spec/integrator_noise/$(NOISE_CORNER) \
		$(NOISE_RUNS)/$(NOISE_CORNER)_comparator/spec/comparator_noise/$(NOISE_CORNER)/comparator_noise.dat

# datasheet curves from the recorded tables in doc/curves
curves: setup
	@mkdir -p $(BUILD)/sim/curves
	$(PYTHON) doc/curves/plot.py

# decimator through the stock OpenROAD flow, outside the sign-off
flow: setup
	$(PYTHON) flow/run.py

# estimated wire loads against the extraction of the last pixel sign-off run
EXTRACTED ?= $(BUILD)/signoff/ladcol_pixel/netlists/ladcol_pixel.spice
.PHONY: wire-loads
wire-loads:
	$(PYTHON) layout/wire_loads.py $(EXTRACTED)

# the drift bench with 2 uA drawn from V_int, which must give no figure, outside CI
.PHONY: drift-leak
drift-leak: setup
	signoff sim benches/blocks/blocks.toml drift_leak --corner ff -j 1 --out $(BUILD)/sim/drift_leak

# two-channel match outside CI: the same 20 seeds at tt with one device group's
# mismatch removed at a time, and 100 samples at tt, ss and ff (doc/attempts.rst)
.PHONY: match-split match-spread
match-split: setup
	$(PYTHON) -m ladcol.match split --corner tt --samples 20 -j 3

SPREAD_OUT ?= $(BUILD)/sim/match_spread
match-spread: setup
	$(PYTHON) -m ladcol.match spread --corners tt,ss,ff --samples 100 -j 3 --out $(SPREAD_OUT)

# the same 30 nA in rows 0 and 99, outside CI
row-position: setup rtl
	signoff sim benches/blocks/blocks.toml row_position --corner tt -j 1 --out $(BUILD)/sim/row_position

# column A beside column B held quiet and switching, at tt, outside CI
WIDE := benches/wide/wide.toml
WIDE_RUNS := $(BUILD)/sim/wide_compare
.PHONY: wide-compare
wide-compare: setup rtl layout
	signoff sim $(WIDE) column_quiet column_switching --corner tt -j 2 --out $(WIDE_RUNS)
	$(PYTHON) -m ladcol.wide_compare $(WIDE_RUNS)

# tests: measurement code, then the whole sign-off
test: pytest signoff

# The tests that run a whole bench on a planted copy take 4 of pytest's 5 minutes
# on one core, so they run as two more pytest processes beside the others.
# Each process keeps its temporary files in its own folder outside the project,
# because pytest's shared numbered folders are pruned by whichever process
# starts last, even while another process works in them.
DARK_TESTS := tests/test_dark_refusal.py
REFUSAL_TESTS := tests/test_drift_fault.py tests/test_bench_refusal.py tests/test_neighbour_refusal.py
PYTEST := $(PYTHON) -m pytest -q -p no:cacheprovider

pytest: setup rtl
	@mkdir -p $(BUILD)/logs
	@echo "pytest: $(DARK_TESTS) and $(REFUSAL_TESTS) beside the rest"
	@status=0; scratch=$$(mktemp -d); \
	$(PYTEST) --basetemp=$$scratch/dark $(DARK_TESTS) > $(BUILD)/logs/pytest_dark.log 2>&1 & dark=$$!; \
	$(PYTEST) --basetemp=$$scratch/refusal $(REFUSAL_TESTS) > $(BUILD)/logs/pytest_refusal.log 2>&1 & refusal=$$!; \
	$(PYTEST) --basetemp=$$scratch/main $(addprefix --ignore=,$(DARK_TESTS) $(REFUSAL_TESTS)) || status=1; \
	wait $$dark || status=1; wait $$refusal || status=1; \
	cat $(BUILD)/logs/pytest_dark.log $(BUILD)/logs/pytest_refusal.log; \
	rm -rf $$scratch; \
	exit $$status

# split the cores between the two configurations
# The pixel's configuration, about 9 CPU minutes against the column's 150, runs
# on one job and ends within about ten minutes. The column's configuration gets
# every other core, because its flow bench, the longest run, starts only once
# the benches of the rows listed before it have started. The column keeps at
# least two jobs, so that a 2-core machine still runs it within CI's time.
CORES := $(shell nproc)
PIXEL_JOBS := 1
COLUMN_JOBS := $(shell jobs=$$(( $(CORES) - $(PIXEL_JOBS) )); echo $$(( jobs > 2 ? jobs : 2 )))

# both configurations side by side, the pixel's report printed after the column's
signoff: setup rtl layout
	@mkdir -p $(BUILD)/logs
	@echo "signoff: $(CORES) cores, $(PIXEL_CONFIG) -j $(PIXEL_JOBS), $(CONFIG) -j $(COLUMN_JOBS)"
	@signoff run $(PIXEL_CONFIG) -j $(PIXEL_JOBS) > $(BUILD)/logs/signoff_pixel.log 2>&1 & pixel=$$!; \
	signoff run $(CONFIG) -j $(COLUMN_JOBS); column=$$?; \
	wait $$pixel; pixel_status=$$?; \
	cat $(BUILD)/logs/signoff_pixel.log; \
	echo "signoff: $(CONFIG) exit $$column, $(PIXEL_CONFIG) exit $$pixel_status"; \
	test $$column -eq 0 && test $$pixel_status -eq 0

clean:
	rm -rf $(BUILD)

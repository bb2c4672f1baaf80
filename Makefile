# Yards top-level build

BUILD    := build
COSIM    := $(BUILD)/cosim
RTL      := rtl/yards_cal.sv
WRAPPER  := rtl/yards_cal_cosim.sv
PYTHON   ?= python3
VENV     := $(BUILD)/venv
VPYTHON  := $(VENV)/bin/python3

.PHONY: all cosim layout extract python convert test reset logic logic-cases flow cross plots clean

all: cosim

cosim: $(COSIM)/yards_cal_cosim.so

# vlnggen names its output after the first argument ending in .v, so the
# wrapper is copied under that name and parsed as SystemVerilog with -sv. It
# exits 0 even when Verilator fails, hence the final existence check.
$(COSIM)/yards_cal_cosim.so: $(RTL) $(WRAPPER)
	rm -rf $(COSIM)
	mkdir -p $(COSIM)
	cp $(WRAPPER) $(COSIM)/yards_cal_cosim.v
	cd $(COSIM) && ngspice vlnggen -- -sv --top-module yards_cal_cosim \
		yards_cal_cosim.v $(abspath $(RTL)) > vlnggen.log 2>&1
	test -f $@ || { cat $(COSIM)/vlnggen.log; exit 1; }

# The PCells come from the kit's KLayout library, found through KLAYOUT_PATH.
layout:
	mkdir -p $(BUILD)/layout
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout INTEG1_GDS=$(BUILD)/layout/integ1.gds \
		klayout -zz -r layout/integ1.py

# Magic's netlist of the drawn first integrator has a device for every finger,
# which slows the long decks about 1.7 times. The merged copy, with parallel
# fingers joined as the schematic draws them, is the one the configurations simulate.
extract: layout
	signoff extract signoff/integ1.toml integ1 -D integ1_merged= --to $(BUILD)/extracted/magic
	$(PYTHON) scripts/merge_fingers.py $(BUILD)/extracted/magic/integ1.spice $(BUILD)/extracted/integ1_merged.spice

# Python environment for the post scripts, the plots and the tests. The venv sees
# the system packages, and numpy, pytest or matplotlib is installed into it only
# when missing there.
# pydsm builds from source against libopenblas-dev, which is taken from apt where
# it is missing and apt can be used. It is only the outside reference of two model
# tests, which are marked as misses where it cannot be installed, so a failed
# install does not stop the build.
python: $(VENV)/ready

$(VENV)/ready:
	rm -rf $(VENV)
	$(PYTHON) -m venv --system-site-packages $(VENV)
	for package in numpy pytest matplotlib; do \
		$(VPYTHON) -c "import $$package" 2>/dev/null && continue; \
		$(VPYTHON) -m pip install --quiet --disable-pip-version-check $$package || exit 1; \
		$(VPYTHON) -c "import $$package" || exit 1; \
	done
	dpkg -s libopenblas-dev >/dev/null 2>&1 || \
		{ command -v apt-get >/dev/null && apt-get update -qq && apt-get install -y -qq libopenblas-dev; } || \
		echo "python: libopenblas-dev could not be installed, so pydsm will not build"
	$(VPYTHON) -c "import pydsm" 2>/dev/null || \
		$(VPYTHON) -m pip install --quiet --disable-pip-version-check pydsm || \
		echo "python: pydsm could not be installed, so the model's pydsm test will be marked as a miss"
	touch $@

# The post scripts run as python3 from PATH, so the venv goes first there
convert: cosim python extract
	PATH=$(abspath $(VENV))/bin:$$PATH signoff sim signoff/yards.toml convert --corner tt --samples 0

test: python
	$(VPYTHON) -m pytest -q tests

# Crossed corners, outside CI. ff_wcs and ss_bcs cross the MOS process against
# capacitors and resistors and exist only in corners/cross.toml. One run at a time.
CROSSINGS      := ss_cold:vdd=1.32 ff_hot:vdd=1.08 ff_wcs:temp=85 ff_wcs:temp=-20 ss_bcs:temp=-20 ss_bcs:temp=85
CROSS_BENCHES  := ota2 trimdac bootswitch clocks ota1 noise switches

cross: cosim python extract
	mkdir -p $(BUILD)/cross
	status=0; \
	for bench in $(CROSS_BENCHES); do \
		for crossing in $(CROSSINGS); do \
			corner=$${crossing%%:*}; at=$${crossing#*:}; \
			log=$(BUILD)/cross/$$bench.$$corner.$$at.log; \
			PATH=$(abspath $(VENV))/bin:$$PATH signoff sim corners/cross.toml $$bench \
				--corner $$corner --at $$at > $$log 2>&1 || status=1; \
			echo "== $$bench $$corner $$at"; grep -E "^(row|$$bench )" $$log || status=1; \
		done; \
	done; \
	exit $$status

# Plots of the datasheet, remade from kept run folders and not run in CI. The
# model plots read the params.json of each corner under PLOT_MODEL, by default
# that of the last whole run of signoff/yards.toml, so name that run in
# PLOT_MODEL_RUN (the committed plots took the CI run at ab8e5cd). The ota1
# tables come from PLOT_OTA1, which is simulated at tt and ff_hot when it holds
# no run yet, and the commit of that run is kept in its folder. Give the name of
# the run in PLOT_MODEL_RUN or PLOT_OTA1_RUN when pointing either at another
# folder, as it is printed in the plot's title.
PLOT_MODEL     ?= $(BUILD)/signoff/yards/spec/model
PLOT_MODEL_RUN ?= last signoff run
PLOT_OTA1      ?= $(BUILD)/signoff/plot_ota1
PLOT_OTA1_RUN  ?=

plots: python $(PLOT_OTA1)/spec/values.csv
	$(VPYTHON) scripts/plot_spectrum.py --params $(PLOT_MODEL)/ss_hot/params.json \
		--run "$(PLOT_MODEL_RUN)" --output doc/spectrum_ss_hot.png
	$(VPYTHON) scripts/plot_offset.py --params $(PLOT_MODEL)/ff_hot/params.json \
		--run "$(PLOT_MODEL_RUN)" --output doc/offset_sweep.png
	run="$(PLOT_OTA1_RUN)"; \
	[ -n "$$run" ] || run="integ1.toml run at $$(cat $(PLOT_OTA1)/commit)" || exit 1; \
	$(VPYTHON) scripts/plot_ota1.py $(PLOT_OTA1)/spec/ota1/tt/ota1_loop.dat \
		$(PLOT_OTA1)/spec/ota1/ff_hot/ota1_loop.dat --run "$$run" --output doc/ota1_loop.png

# signoff empties the --out folder first, so both corners go in one run
$(PLOT_OTA1)/spec/values.csv:
	PATH=$(abspath $(VENV))/bin:$$PATH signoff sim signoff/integ1.toml ota1 \
		--corner tt,ff_hot -j 2 --out $(PLOT_OTA1)
	git describe --always --dirty > $(PLOT_OTA1)/commit

reset:
	SIGNOFF_DIR=$(BUILD)/reset sh tests/reset_test.sh

logic:
	SIGNOFF_DIR=$(BUILD)/logic sh tests/logic_test.sh

# The logic bench's cases come from the model, and are committed with it
logic-cases: python
	$(VPYTHON) scripts/logic_cases.py

# OpenROAD flow of the calibration logic, from $(FLOW_HOME). NUM_CORES=3 limits its threads.
flow:
	SIGNOFF_DIR=$(BUILD)/flow bash flow/run.sh

clean:
	rm -rf $(BUILD)

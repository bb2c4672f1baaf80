# Yards top-level build

BUILD    := build
COSIM    := $(BUILD)/cosim
RTL      := rtl/yards_cal.sv
WRAPPER  := rtl/yards_cal_cosim.sv
PYTHON   ?= python3
VENV     := $(BUILD)/venv
VPYTHON  := $(VENV)/bin/python3

.PHONY: all cosim layout extract python convert test reset flow cross clean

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

# Python environment for the post scripts and the tests. The venv sees the system
# packages, and numpy or pytest is installed into it only when missing there.
# pydsm builds from source against libopenblas-dev, which is taken from apt where
# it is missing and apt can be used. It is only the outside reference of two model
# tests, which are marked as misses where it cannot be installed, so a failed
# install does not stop the build.
python: $(VENV)/ready

$(VENV)/ready:
	rm -rf $(VENV)
	$(PYTHON) -m venv --system-site-packages $(VENV)
	for package in numpy pytest; do \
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

reset:
	SIGNOFF_DIR=$(BUILD)/reset sh tests/reset_test.sh

# OpenROAD flow of the calibration logic, from $(FLOW_HOME). NUM_CORES=3 limits its threads.
flow:
	SIGNOFF_DIR=$(BUILD)/flow bash flow/run.sh

clean:
	rm -rf $(BUILD)

# Yards top-level build

BUILD    := build
COSIM    := $(BUILD)/cosim
RTL      := rtl/yards_cal.sv
WRAPPER  := rtl/yards_cal_cosim.sv
PYTHON   ?= python3

.PHONY: all cosim test reset clean layout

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

test:
	$(PYTHON) -m pytest -q tests

reset:
	SIGNOFF_DIR=$(BUILD)/reset sh tests/reset_test.sh

clean:
	rm -rf $(BUILD)

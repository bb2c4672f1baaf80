#!/bin/sh
# Icarus reset test of the calibration logic, run from the project root
set -eu

work="${SIGNOFF_DIR:-build/reset}"
mkdir -p "$work"
iverilog -g2012 -Wall -o "$work/reset_test.vvp" tests/reset_test.sv rtl/yards_cal.sv
vvp -n "$work/reset_test.vvp" | tee "$work/reset_test.log"
grep -q "^samples = " "$work/reset_test.log"

#!/bin/sh
# Icarus logic bench of the calibration logic against the model's cases, run from the project root
set -eu

work="${SIGNOFF_DIR:-build/logic}"
mkdir -p "$work"

# Every case file, in name order
: > "$work/logic_cases.list"
for case in tests/cases/logic/*.txt; do
    if [ -f "$case" ]; then
        echo "$case" >> "$work/logic_cases.list"
    fi
done

iverilog -g2012 -Wall -o "$work/logic_bench.vvp" tests/logic_bench.sv rtl/yards_cal.sv
vvp -n "$work/logic_bench.vvp" "+cases=$work/logic_cases.list" | tee "$work/logic_bench.log"
grep -q "^checks = " "$work/logic_bench.log"
grep -q "^failures = " "$work/logic_bench.log"

#!/usr/bin/env bash
# OpenROAD flow of the calibration logic, run from the project root
set -u
: "${FLOW_HOME:?must name the flow folder of OpenROAD-flow-scripts}"

root=$(pwd)
work="${SIGNOFF_DIR:-build/flow}"
mkdir -p "$work" && work=$(cd "$work" && pwd) || exit 1
results="$work/results/ihp-sg13g2/yards_cal/base"
logs="$work/logs/ihp-sg13g2/yards_cal/base"
reports="$work/reports/ihp-sg13g2/yards_cal/base"
libs="$FLOW_HOME/platforms/ihp-sg13g2/lib"

# yosys-abc hangs with a long TMPDIR or without a terminal type
export TMPDIR=/tmp
case "${TERM:-dumb}" in dumb) export TERM=xterm ;; esac

status=0
fail() {
    echo "flow: $*" >&2
    status=1
}

# Flow
# Every run starts from synthesis, so that no figure comes from an earlier one.
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"
SECONDS=0
(cd "$work" && make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" NUM_CORES="${NUM_CORES:-$(nproc)}") > "$work/flow.log" 2>&1
flow_status=$?
{ echo "wall_s $SECONDS"; times; } > "$work/flow_times.txt"
if [ "$flow_status" -ne 0 ]; then
    tail -n 30 "$work/flow.log" >&2
    echo "flow: make failed, see $work/flow.log" >&2
    exit 1
fi

for file in 6_final.odb 6_final.sdc 6_final.spef 6_final.gds; do
    [ -s "$results/$file" ] || fail "missing $results/$file"
done
for derate in "-early 0.95" "-late 1.05"; do
    grep -q -- "^set_timing_derate $derate" "$results/6_final.sdc" || fail "6_final.sdc lacks set_timing_derate $derate"
done

# Timing
# Each corner is read in a session of its own, with its Liberty alone, on the
# flow's final database, SDC and extracted parasitics. The flow's own report
# mixes both corners in one session.
cat > "$work/corner_timing.tcl" <<'EOF'
read_db $::env(FLOW_RESULTS)/6_final.odb
read_liberty $::env(CORNER_LIB)
read_sdc $::env(FLOW_RESULTS)/6_final.sdc
read_spef $::env(FLOW_RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

proc worst_slack { path_delay } {
  sta::redirect_string_begin
  report_worst_slack -$path_delay -digits 4
  return [lindex [sta::redirect_string_end] end]
}
puts "figure setup_slack_ns [worst_slack max]"
puts "figure hold_slack_ns [worst_slack min]"

# Geometry, fill cells left out
set block [ord::get_db_block]
set micron [$block getDbUnitsPerMicron]
set die [$block getDieArea]
set core [$block getCoreArea]
set cells 0
set cell_area 0.0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if { [$master isFiller] } {
    continue
  }
  incr cells
  set cell_area [expr { $cell_area + double([$master getWidth]) * [$master getHeight] }]
}
set square [expr { double($micron) * $micron }]
set core_area [expr { double([$core dx]) * [$core dy] / $square }]
puts "figure die_area_um2 [format %.1f [expr { double([$die dx]) * [$die dy] / $square }]]"
puts "figure core_area_um2 [format %.1f $core_area]"
puts "figure cell_count $cells"
puts "figure cell_area_um2 [format %.1f [expr { $cell_area / $square }]]"
puts "figure utilisation_pct [format %.1f [expr { 100.0 * $cell_area / $square / $core_area }]]"
EOF

number='^-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$'

# figure CORNER NAME: the value that the corner's session printed
figure() {
    value=$(sed -n "s/^figure $2 //p" "$work/timing_$1.log")
    echo "$value" | grep -Eq "$number" || { echo "flow: no $2 in $work/timing_$1.log" >&2; return 1; }
    echo "$value"
}

for corner in slow fast; do
    case $corner in
        slow) lib="$libs/sg13g2_stdcell_slow_1p08V_125C.lib" ;;
        fast) lib="$libs/sg13g2_stdcell_fast_1p32V_m40C.lib" ;;
    esac
    FLOW_RESULTS="$results" CORNER_LIB="$lib" \
        openroad -no_init -no_splash -exit "$work/corner_timing.tcl" > "$work/timing_$corner.log" 2>&1 \
        || fail "openroad failed on the $corner corner, see $work/timing_$corner.log"
done

setup_slow=$(figure slow setup_slack_ns) || status=1
setup_fast=$(figure fast setup_slack_ns) || status=1
hold_slow=$(figure slow hold_slack_ns) || status=1
hold_fast=$(figure fast hold_slack_ns) || status=1

# Routing violations
# The flow's count after the last detailed-routing pass, which must agree with
# its DRC report (empty when clean).
violations=$(python3 -c '
import json, sys
print(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"])' "$logs/5_2_route.json" 2>/dev/null)
echo "$violations" | grep -Eq '^[0-9]+$' || { fail "no violation count in $logs/5_2_route.json"; violations=; }
if [ ! -f "$reports/5_route_drc.rpt" ]; then
    fail "missing $reports/5_route_drc.rpt"
    violations=
elif [ "$violations" = 0 ] && [ -s "$reports/5_route_drc.rpt" ]; then
    fail "5_route_drc.rpt lists violations where the flow counted none"
    violations=
fi

# Figures
lesser() {
    [ -n "$1" ] && [ -n "$2" ] && awk -v a="$1" -v b="$2" 'BEGIN { print (a < b) ? a : b }'
}
emit() {
    [ -z "$2" ] || echo "$1 = $2"
}
emit setup_slack_ns "$(lesser "$setup_slow" "$setup_fast")"
emit hold_slack_ns "$(lesser "$hold_slow" "$hold_fast")"
emit route_violations "$violations"
emit setup_slack_slow_ns "$setup_slow"
emit setup_slack_fast_ns "$setup_fast"
emit hold_slack_slow_ns "$hold_slow"
emit hold_slack_fast_ns "$hold_fast"
for name in die_area_um2 core_area_um2 cell_count cell_area_um2 utilisation_pct; do
    value=$(figure slow "$name") || status=1
    emit "$name" "$value"
done
exit "$status"

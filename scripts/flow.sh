#!/bin/sh
set -eu
cd "$(dirname "$0")/.."
root=$(pwd)
work=$root/build/flow
results=$work/results/ihp-sg13g2/sar_logic/base
reports=$work/reports/ihp-sg13g2/sar_logic/base
logs=$work/logs/ihp-sg13g2/sar_logic/base
kit_lib=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
cells=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog

fail() {
    echo "flow: $1" >&2
    exit 1
}

# last number that a pattern finds in a file
read_count() {
    [ -f "$2" ] || fail "$2 is missing"
    count=$(sed -n "s/$1/\1/p" "$2" | tail -n 1)
    [ -n "$count" ] || fail "no count in $2"
    echo "$count"
}

# items of a KLayout report database
count_items() {
    python3 -c 'import sys, xml.etree.ElementTree as et
items = et.parse(sys.argv[1]).getroot().find("items")
sys.exit("no items in " + sys.argv[1]) if items is None else print(len(items.findall("item")))' "$1"
}

rm -rf "$work"
mkdir -p "$work"

# stock flow
export PROJECT_ROOT="$root"
for target in finish drc; do
    if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 \
        "$target" > "$work/$target.log" 2>&1; then
        tail -n 30 "$work/$target.log" >&2
        fail "make $target failed"
    fi
done

# routing and DRC
route_log=$(read_count '.*DRT-0199\] *Number of violations = \([0-9][0-9]*\).*' "$logs/5_2_route.log")
[ -f "$reports/5_route_drc.rpt" ] || fail "the detailed route DRC report is missing"
route=$(grep -c '^ *violation type' "$reports/5_route_drc.rpt" || true)
[ "$route" -eq "$route_log" ] || fail "the route DRC report has $route markers and its log $route_log"
antenna=$(read_count '.*ANT-0002\] Found \([0-9][0-9]*\) net violations.*' "$logs/5_2_route.log")

# The density rules hold for a whole die after fill, so the block is judged without them, as the
# kit's deck allows. The stock run with them is kept, and the markers it adds are printed apart.
if ! klayout -zz -rd in_gds="$results/6_final.gds" -rd report_file="$work/drc_block.lyrdb" \
    -rd densityRules=false -r "$FLOW_HOME/platforms/ihp-sg13g2/drc/sg13g2_minimal.lydrc" \
    > "$work/drc_block.log" 2>&1; then
    tail -n 30 "$work/drc_block.log" >&2
    fail "KLayout DRC failed"
fi
drc=$(count_items "$work/drc_block.lyrdb")
drc_stock=$(count_items "$reports/6_drc.lyrdb")

# routed timing, one corner at a time
: > "$work/slack.txt"
for corner in slow_1p08V_125C fast_1p32V_m40C; do
    log=$work/timing_$corner.log
    if ! TIMING_LIBERTY=$kit_lib/sg13g2_stdcell_$corner.lib TIMING_NETLIST=$results/6_final.v \
        TIMING_SDC=$root/flow/constraint.sdc TIMING_SPEF=$results/6_final.spef \
        sta -no_init -no_splash -exit flow/timing.tcl > "$log" 2>&1; then
        tail -n 20 "$log" >&2
        fail "OpenSTA failed at $corner"
    fi
    grep -q '^Found 0 unannotated drivers' "$log" || fail "parasitics missing at $corner"
    grep -q '^Found 0 partially unannotated drivers' "$log" || fail "parasitics incomplete at $corner"
    corner_setup=$(read_count '^setup_slack_ns = \(-*[0-9][0-9]*\.[0-9]*\)$' "$log")
    corner_hold=$(read_count '^hold_slack_ns = \(-*[0-9][0-9]*\.[0-9]*\)$' "$log")
    echo "$corner_setup $corner_hold" >> "$work/slack.txt"
done
setup=$(awk 'NR == 1 || $1 < low { low = $1 } END { print low }' "$work/slack.txt")
hold=$(awk 'NR == 1 || $2 < low { low = $2 } END { print low }' "$work/slack.txt")

# a design without timed paths reports an infinite slack
awk '$1 >= 1e6 || $2 >= 1e6 { exit 1 }' "$work/slack.txt" || fail "no timed path"

# routed netlist in the logic benches
if ! LOGIC_SOURCES="$results/6_final.v $cells/sg13g2_stdcell.v $cells/sg13g2_udp.v" LOGIC_DEFINES=-DROUTED_NETLIST \
    LOGIC_WORK=build/flow/logic tests/logic/run.sh > "$work/logic.log" 2> "$work/logic.err"; then
    cat "$work/logic.log" >&2
    fail "a logic bench could not run on the routed netlist"
fi
routed_failures=$(read_count '^failures = \([0-9][0-9]*\)$' "$work/logic.log")
routed_unknowns=$(read_count '^reset_unknowns = \([0-9][0-9]*\)$' "$work/logic.log")

echo "violations = $((route + antenna + drc))"
echo "density_markers = $((drc_stock - drc))"
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "routed_failures = $routed_failures"
echo "routed_reset_unknowns = $routed_unknowns"

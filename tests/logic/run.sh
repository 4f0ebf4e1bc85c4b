#!/bin/sh
set -u
cd "$(dirname "$0")/../.."

# the logic under test; the routed netlist and the kit's cell models can stand in
cells=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
sources=${LOGIC_SOURCES:-rtl/sar_logic.sv $cells/sg13g2_stdcell.v $cells/sg13g2_udp.v}
work=${LOGIC_WORK:-build/logic}
# -DROUTED_NETLIST where the routed netlist stands in, which has no pd_sync variable to place
defines=${LOGIC_DEFINES:-}
mkdir -p "$work"

passed=0
failed=0
broken=0
for bench in sar_logic_tb sar_logic_reset_tb buffer_linearity_tb; do
    log=$work/$bench.log
    rm -f "$log"
    # the kit's cell models draw a 'sorry' for every ifnone path, so the compile log is shown only on failure
    if iverilog -g2012 -I rtl $defines -s "$bench" -o "$work/$bench.vvp" $sources rtl/buffer_model.sv "tests/logic/$bench.sv" \
        > "$work/$bench.compile.log" 2>&1; then
        vvp -n "$work/$bench.vvp" > "$log" 2>&1
    else
        cat "$work/$bench.compile.log"
    fi

    grep '^FAIL' "$log" 2>/dev/null
    grep -E '^[a-z_]+ = -?[0-9.]+$' "$log" 2>/dev/null

    # a bench that stops before its tally counts as one failure
    tally=$(grep -E '^[0-9]+ passed, [0-9]+ failed$' "$log" 2>/dev/null | tail -n 1)
    if [ -z "$tally" ]; then
        echo "$bench: no result"
        failed=$((failed + 1))
        broken=$((broken + 1))
        continue
    fi
    set -- $tally
    passed=$((passed + $1))
    failed=$((failed + $3))
done

echo "$passed passed, $failed failed"

# failed cases are figures for the logic rows; only a bench that could not run is an error
[ "$broken" -eq 0 ]

#!/bin/sh
set -eu
cd "$(dirname "$0")/.."
mkdir -p build/cosim
rm -f build/cosim/sar_logic.vvp
cells=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog

# the kit's cell models draw a 'sorry' for every ifnone path, so the log is shown only on failure
if ! iverilog -g2012 -s sar_logic -o build/cosim/sar_logic.vvp rtl/sar_logic.sv \
    "$cells/sg13g2_stdcell.v" "$cells/sg13g2_udp.v" > build/cosim/iverilog.log 2>&1; then
    cat build/cosim/iverilog.log
    exit 1
fi

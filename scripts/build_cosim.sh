#!/bin/sh
set -eu
cd "$(dirname "$0")/.."
mkdir -p build/cosim
rm -f build/cosim/sar_logic.vvp
iverilog -g2012 -o build/cosim/sar_logic.vvp rtl/sar_logic.sv

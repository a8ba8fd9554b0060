#!/bin/sh
# "install" also copies the netlist to cells/seq.spice
set -eu
cd "$(dirname "$0")/.."
mkdir -p build/seq
TMPDIR=${TMPDIR:-/tmp} yosys -q -l build/seq/yosys.log syn/seq.ys
python3 tools/v2spice.py build/seq/seq.json -o build/seq/seq.spice --source rtl/seq.sv
if [ "${1:-}" = install ]; then
  cp build/seq/seq.spice cells/seq.spice
fi

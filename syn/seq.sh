#!/bin/sh
# synthesise rtl/seq.sv and write cells/seq.spice
set -eu
cd "$(dirname "$0")/.."
mkdir -p build
TMPDIR=${TMPDIR:-/tmp} yosys -q -l build/seq_yosys.log syn/seq.ys
python3 tools/v2spice.py build/seq.json -o cells/seq.spice --source rtl/seq.sv

#!/bin/sh
# routed netlist of the flow to SPICE: the routed Verilog read by yosys with the kit's
# cells as blackboxes (JSON beside the output), then tools/v2spice.py with each net's
# total capacitance from the SPEF and the port order of a reference subcircuit
# usage: sh syn/routed.sh VERILOG SPEF OUTPUT.spice [PORTS.spice]
# With ROUTED_SUPPLIED set (comma-separated kit cells that the including netlist
# defines), the kit's subcircuits of the other cells used are appended: signoff
# includes a [[cell]]'s netlist as it is
set -eu
[ $# -ge 3 ] || { echo "usage: sh syn/routed.sh VERILOG SPEF OUTPUT.spice [PORTS.spice]" >&2; exit 2; }
verilog=$1
spef=$2
output=$3
ports=${4:-}
kit=${PDK_ROOT:-/opt/pdk}/sky130A/libs.ref/sky130_fd_sc_hd
liberty=$kit/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
tool=$(dirname "$0")/../tools/v2spice.py
for file in "$verilog" "$spef" "$liberty" ${ports:+"$ports"}; do
  [ -f "$file" ] || { echo "routed: $file not found" >&2; exit 1; }
done
json=${output%.spice}.json
mkdir -p "$(dirname "$output")"
rm -f "$json" "$output"
# no hierarchy -check: a cell that is not the kit's is left to v2spice to name
TMPDIR=${TMPDIR:-/tmp} yosys -q -l "${output%.spice}.yosys.log" \
  -p "read_liberty -lib $liberty; read_verilog $verilog; hierarchy -auto-top; write_json $json"
python3 "$tool" "$json" -o "$output" --source "$verilog" --spef "$spef" \
  --spice "$kit/spice/sky130_fd_sc_hd.spice" --liberty "$liberty" ${ports:+--ports "$ports"} \
  ${ROUTED_SUPPLIED:+--with-cells --supplied "$ROUTED_SUPPLIED"}

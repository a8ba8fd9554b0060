#!/bin/sh
set -eu
root=$(cd "$(dirname "$0")/.." && pwd)
work=$(mkdir -p "${1:?usage: flow/run.sh WORK}" && cd "$1" && pwd)
export TMPDIR=/tmp
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}

orfs() {
  make -C "$work/orfs" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
    SEQ_NETLIST="$work/synth/build/seq/seq.v" "$@"
}

# synthesis by the project's own script, into this run's folder
rm -rf "$work/synth" "$work/orfs"
mkdir -p "$work/synth/build/seq" "$work/orfs"
ln -s "$root/rtl" "$work/synth/rtl"
(cd "$work/synth" && yosys -q -l yosys.log "$root/syn/seq.ys")

# stock flow to the final report and gds. Its own "make lvs" is left out,
# because as installed its deck can't read a resistor of the cells' cdl.
orfs finish > "$work/orfs.log" 2>&1 || {
  tail -n 30 "$work/orfs.log" >&2
  echo "flow: orfs failed, see $work/orfs.log" >&2
  exit 1
}

# sign-off timing, one corner's liberty a session
for corner in SLOW FAST; do
  libraries=$(orfs -s --no-print-directory print-${corner}_LIB_FILES | sed -n "s/^${corner}_LIB_FILES: //p")
  name=$(echo "$corner" | tr A-Z a-z)
  [ -n "$libraries" ] || { echo "flow: no liberty for the $name corner" >&2; exit 1; }
  FLOW_LIBERTY="$libraries" FLOW_RESULTS="$work/orfs/results/sky130hd/seq/base" \
  FLOW_SDC="$root/flow/constraint.sdc" \
    openroad -exit -no_init -threads 1 -log "$work/sta_$name.log" "$root/flow/sta.tcl" \
    > /dev/null 2>&1 || {
    tail -n 20 "$work/sta_$name.log" >&2
    echo "flow: sta at $name failed" >&2
    exit 1
  }
done

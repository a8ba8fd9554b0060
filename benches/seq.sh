#!/bin/sh
set -u
cd "$(dirname "$0")/.."
mkdir -p build/seq
mode=${1:-rtl}
cells=/opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/verilog

case "$mode" in
  rtl)
    iverilog -g2012 -s seq_tb -o build/seq/tb_rtl.vvp tb/seq_tb.sv rtl/seq.sv \
      model/spelter_trip.sv || {
      echo "seq: rtl compilation failed" >&2; exit 1; }
    ;;
  gate)
    sh syn/seq.sh >/dev/null || { echo "seq: synthesis failed" >&2; exit 1; }
    iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -s seq_tb -o build/seq/tb_gate.vvp \
      tb/seq_tb.sv model/spelter_trip.sv build/seq/seq.v "$cells/primitives.v" \
      "$cells/sky130_fd_sc_hd.v" || {
      echo "seq: gate-level compilation failed" >&2; exit 1; }
    ;;
  *)
    echo "usage: benches/seq.sh [rtl|gate] [check]" >&2; exit 2
    ;;
esac

vvp -n "build/seq/tb_$mode.vvp" > "build/seq/tb_$mode.log" 2>&1 || {
  echo "seq: simulation failed" >&2; cat "build/seq/tb_$mode.log" >&2; exit 1; }
grep '^FAIL' "build/seq/tb_$mode.log" >&2

status=0
for name in failures periods_checked unknown_outputs; do
  line=$(grep "^$name = [0-9][0-9]*\$" "build/seq/tb_$mode.log")
  if [ -z "$line" ]; then
    echo "seq: $name missing from the output" >&2
    status=1
  else
    echo "$line"
  fi
done
[ $status -eq 0 ] || exit 1

# the rows judge the figures; "check" also fails on a failed check, for make tests
if [ "${2:-}" = check ]; then
  grep -q '^failures = 0$' "build/seq/tb_$mode.log" || exit 1
  grep -q '^unknown_outputs = 0$' "build/seq/tb_$mode.log" || exit 1
fi
exit 0

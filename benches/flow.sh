#!/bin/sh
set -u
cd "$(dirname "$0")/.."
work=${SIGNOFF_DIR:-build/flow}

start=$(date +%s)
sh flow/run.sh "$work" || { echo "flow: the flow failed" >&2; exit 1; }
echo "flow: routed and timed in $(( $(date +%s) - start )) s" >&2

orfs=$work/orfs
python3 tools/flowreport.py \
  --route-log "$orfs/logs/sky130hd/seq/base/5_2_route.log" \
  --drc "$orfs/reports/sky130hd/seq/base/5_route_drc.rpt" \
  --sta slow="$work/sta_slow.log" --sta fast="$work/sta_fast.log"

#!/usr/bin/env bash
# snotrack_seq through the stock OpenROAD flow
set -euo pipefail

root="$(cd "$(dirname "$0")/.." && pwd)"
flow_home="${FLOW_HOME:-/opt/orfs/flow}"
work="$root/build/flow"
design=ihp-sg13g2/snotrack_seq/base

export SNOTRACK_ROOT="$root"

# start from an empty work folder, so that no report of an older run is read
rm -rf "$work"
mkdir -p "$work"

# run the flow stage by stage, two threads at most
for stage in synth floorplan place cts route finish; do
  echo "flow: $stage"
  if ! make -C "$flow_home" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
      NUM_CORES=2 "$stage" >> "$work/flow.log" 2>&1; then
    echo "flow: $stage failed, see $work/flow.log"
    tail -n 20 "$work/flow.log"
    exit 1
  fi
done

# read the final figures
python3 "$root/flow/read_reports.py" \
  --route "$work/logs/$design/5_2_route.json" \
  --drc "$work/reports/$design/5_route_drc.rpt" \
  --final "$work/logs/$design/6_report.json" \
  --corners "$work/reports/$design/6_corner_slack.rpt" \
  --corner slow --corner fast

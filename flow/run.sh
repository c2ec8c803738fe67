#!/usr/bin/env bash
# ------------------------------------------------------------------
# run.sh   stock OpenROAD flow on trim_search
# ------------------------------------------------------------------
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD flow}"
: "${PDK_ROOT:?PDK_ROOT must name the kit}"

# a fresh run each time, so that no report of an earlier run is read
rm -rf "$work"
mkdir -p "$work"
cd "$root"
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG=flow/config.mk WORK_HOME="$work" finish > "$work/flow.log" 2>&1 || {
  tail -n 40 "$work/flow.log"
  echo "run.sh: the stock flow failed, log in $work/flow.log" >&2
  exit 1
}
echo "run.sh: reports in $work/reports/sky130hd/trim_search/base"

#!/bin/bash
# COBLIN controller flow

set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work="$root/build/flow"
step="ihp-sg13g2/coblin_ctrl/base"
log="$work/flow.log"
flow_args=(-f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work")

# Yosys's abc hangs with a long TMPDIR or without a terminal type.
export TMPDIR=/tmp
export TERM=${TERM:-xterm}

stop() {
  echo "flow: $1 failed, last lines of $log:"
  tail -n 40 "$log"
  exit 1
}

# clear the last run
echo "flow: clearing $work"
rm -rf "$work"
mkdir -p "$work"
cd "$root"

# synthesis to a filled, routed layout
echo "flow: running the stock flow for ihp-sg13g2, log in $log"
make "${flow_args[@]}" finish > "$log" 2>&1 || stop "the flow"

# the flow's DRC on the final GDS
echo "flow: running the flow's DRC"
make "${flow_args[@]}" drc >> "$log" 2>&1 || stop "the DRC"

# The kit's global density rules hold for a whole chip, whose fill is placed at assembly, so
# run the same deck once more without them and keep both reports.
echo "flow: running the same DRC without the density rules"
klayout -zz -rd in_gds="$work/results/$step/6_final.gds" \
  -rd report_file="$work/reports/$step/6_drc_no_density.lyrdb" \
  -rd densityRules=false \
  -r "$FLOW_HOME/platforms/ihp-sg13g2/drc/sg13g2_minimal.lydrc" >> "$log" 2>&1 \
  || stop "the DRC without density rules"

echo "flow: done, results in $work"

#!/usr/bin/env bash
# Divrise controller through the OpenROAD flow

set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
run=$(realpath -m "${1:-$root/build/flow}")
: "${FLOW_HOME:?FLOW_HOME must name the flow folder of OpenROAD-flow-scripts}"
: "${PDK_ROOT:?PDK_ROOT must name the folder that holds sky130A}"

# Yosys's abc hangs when TMPDIR is long.
export TMPDIR=/tmp

# copy the design to a fresh run folder
if [[ "$run" == / || "$root/" == "$run"/* ]]; then
  echo "flow: the run folder $run holds the repository"
  exit 1
fi
rm -rf "$run"
mkdir -p "$run"
cp "$root/flow/config.mk" "$root/flow/constraint.sdc" "$root/flow/final.tcl" "$root/rtl/controller.sv" "$run/"

# run each step of the flow
for step in synth floorplan place cts route finish; do
  echo "flow: $step"
  if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$run/config.mk" WORK_HOME="$run" NUM_CORES=2 "$step" \
      > "$run/$step.log" 2>&1; then
    tail -n 30 "$run/$step.log"
    echo "flow: $step failed, log in $run/$step.log"
    exit 1
  fi
done

# time and check the final layout
echo "flow: final checks"
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$run/config.mk" WORK_HOME="$run" NUM_CORES=2 run \
    RUN_SCRIPT="$run/final.tcl" RUN_LOG_NAME_STEM=final > "$run/final.log" 2>&1; then
  tail -n 30 "$run/final.log"
  echo "flow: final checks failed, log in $run/final.log"
  exit 1
fi

# print the figures
logs="$run/logs/sky130hd/controller/base"
reports="$run/reports/sky130hd/controller/base"
cd "$root"
python3 -m divrise.flow --route-log "$logs/5_2_route.log" --drc "$reports/5_route_drc.rpt" \
  --final "$logs/final.log" --final-drc "$reports/final_drc.rpt"

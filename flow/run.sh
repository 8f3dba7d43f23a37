#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
: "${FLOW_HOME:?FLOW_HOME must name the flow folder of OpenROAD-flow-scripts}"
: "${PDK_ROOT:?PDK_ROOT must name the kit folder}"
for tool in make openroad yosys klayout python3; do
  command -v "$tool" >/dev/null || { echo "flow: missing tool $tool" >&2; exit 1; }
done

work=$(realpath -m "${SIGNOFF_DIR:-$root/build/flow}")/orfs
rm -rf "$work"
mkdir -p "$work"
cd "$work"

# the stock flow, its every folder under ours
start=$(date +%s)
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=1 finish \
  >flow.log 2>&1; then
  tail -30 flow.log >&2
  echo "flow: the stock flow stopped, see $work/flow.log" >&2
  exit 1
fi

# timing of the routed database, one corner a session
results=$work/results/ihp-sg13g2/benlift_seq/base
liberty=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
for corner in slow_1p08V_125C fast_1p32V_m40C; do
  if ! BENLIFT_RESULTS=$results BENLIFT_SDC=$root/flow/constraint.sdc \
    BENLIFT_LIBERTY=$liberty/sg13g2_stdcell_$corner.lib BENLIFT_TIMING=$work/timing_$corner.txt \
    openroad -exit -no_init -threads 1 "$root/flow/timing.tcl" >timing_$corner.log 2>&1; then
    tail -30 timing_$corner.log >&2
    echo "flow: timing at $corner stopped, see $work/timing_$corner.log" >&2
    exit 1
  fi
done
echo "flow: $(( $(date +%s) - start )) s from synthesis to timing" >&2

python3 "$root/flow/figures.py" "$work/logs/ihp-sg13g2/benlift_seq/base/5_2_route.json" \
  "$work/timing_slow_1p08V_125C.txt" "$work/timing_fast_1p32V_m40C.txt"

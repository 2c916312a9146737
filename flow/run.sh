#!/usr/bin/env bash
# Stock ORFS flow for slitau_ctrl, then the figures of the routed block
set -euo pipefail

if [[ -z "${FLOW_HOME:-}" || ! -f "$FLOW_HOME/Makefile" ]]; then
  echo "run.sh: FLOW_HOME does not point at OpenROAD-flow-scripts" >&2
  exit 2
fi

flow_dir=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
project_dir=$(dirname "$flow_dir")
work=${1:-${SIGNOFF_DIR:-}}
if [[ -z "$work" ]]; then
  echo "usage: $0 WORK_FOLDER (or set SIGNOFF_DIR)" >&2
  exit 2
fi
work=$(realpath -m "$work")

# Inside the project only build/ is scratch space.
case "$work/" in
  "$(realpath "$FLOW_HOME")"/*) echo "run.sh: $work is inside FLOW_HOME" >&2; exit 2 ;;
  "$project_dir"/build/*) ;;
  "$project_dir"/*) echo "run.sh: $work is in the source tree" >&2; exit 2 ;;
esac
mkdir -p "$work"

# Flow
# Four threads, because signoff starts the flow last and few other runs share the cores then.
# Two and four threads gave the same routed block and figures.
cd "$work"
rm -rf logs objects reports results figures_*.txt
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$flow_dir/config.mk" WORK_HOME="$work" \
    NUM_CORES=4 finish > flow.log 2>&1; then
  tail -40 flow.log >&2
  echo "run.sh: flow failed, see $work/flow.log" >&2
  exit 1
fi

# Figures, one corner loaded at a time
results="$work/results/ihp-sg13g2/slitau_ctrl/base"
for corner in slow fast; do
  if ! FIGURES_CORNER=$corner FIGURES_RESULTS=$results FIGURES_OUT="$work/figures_$corner.txt" \
      SLITAU_FLOW_SDC="$flow_dir/constraint.sdc" \
      openroad -no_init -no_splash -threads 2 -exit "$flow_dir/figures.tcl" > "figures_$corner.log" 2>&1; then
    tail -20 "figures_$corner.log" >&2
    echo "run.sh: figures at $corner failed, see $work/figures_$corner.log" >&2
    exit 1
  fi
done

cat figures_slow.txt figures_fast.txt > figures.txt
for name in route_violations setup_slack_slow_ns hold_slack_slow_ns setup_slack_fast_ns \
    hold_slack_fast_ns logic_area_um2 cell_count; do
  if [[ $(grep -Ec "^$name = -?[0-9]+(\.[0-9]+)?$" figures.txt) != 1 ]]; then
    echo "run.sh: $name is missing or not a number in $work/figures.txt" >&2
    exit 1
  fi
done
cat figures.txt

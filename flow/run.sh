#!/usr/bin/env bash
# Stock OpenROAD flow on cal_ctrl at its slow and fast corners, then slack, routing violations and
# standby power
set -euo pipefail
cd "$(dirname "$0")/.."

: "${FLOW_HOME:?FLOW_HOME is not set}"
work=$(realpath -m "${SIGNOFF_DIR:-build}")/flow
log=$work/flow.log

# An earlier run's reports must never stand in, so every run starts empty.
rm -rf "$work"
mkdir -p "$work"
flow=(make -C "$FLOW_HOME" DESIGN_CONFIG="$PWD/flow/config.mk" WORK_HOME="$work" NUM_CORES=2)

start=$SECONDS
if ! "${flow[@]}" > "$log" 2>&1; then
  tail -n 30 "$log"
  echo "Error: the flow stopped, see $log"
  exit 1
fi

# make run pipes through tee and so keeps no exit status; the parser checks the report instead
if ! "${flow[@]}" run RUN_SCRIPT="$PWD/flow/corner_slack.tcl" >> "$log" 2>&1; then
  echo "Error: the corner report failed, see $log"
  exit 1
fi

# The power report adds the kit's typical Liberty as a third corner, closer to the IP's own range
# than the two corners that the flow times at.
if ! "${flow[@]}" run RUN_SCRIPT="$PWD/flow/standby_power.tcl" CORNERS="slow fast typ" >> "$log" 2>&1; then
  echo "Error: the power report failed, see $log"
  exit 1
fi
echo "flow run took $((SECONDS - start)) s"

python3 flow/flow_figures.py "$work"

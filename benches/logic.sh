#!/usr/bin/env bash
# Logic bench: the self-checking testbench and the reset test of cal_ctrl in Icarus
set -euo pipefail
cd "$(dirname "$0")/.."

out=${SIGNOFF_DIR:-build/logic}
mkdir -p "$out"

# The clock gate's model is read from the kit. We compile its module alone, because Icarus prints
# a "sorry" for every edge-sensitive ifnone path in the rest of the kit's library.
: "${PDK_ROOT:?PDK_ROOT is not set}"
kit=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
awk '/^\/\/ type: lgcp / {keep = 1} keep {print} keep && /^`endcelldefine/ {exit}' \
  "$kit/sg13g2_stdcell.v" > "$out/sg13g2_lgcp_1.v"
if ! grep -q '^module sg13g2_lgcp_1 ' "$out/sg13g2_lgcp_1.v"; then
  echo "Error: no sg13g2_lgcp_1 in $kit/sg13g2_stdcell.v"
  exit 1
fi

# run one testbench and print its figure; a failed compile, a run stopped by the testbench's
# own watchdog or a missing figure ends the bench with an error
run_testbench() {
  local name=$1 figure=$2
  local log=$out/$name.log
  if ! iverilog -g2012 -o "$out/$name.vvp" "rtl/tb/$name.sv" rtl/cal_ctrl.sv \
      "$kit/sg13g2_udp.v" "$out/sg13g2_lgcp_1.v"; then
    echo "Error: $name does not compile"
    exit 1
  fi
  if ! vvp -n "$out/$name.vvp" > "$log" 2>&1; then
    # figures of an unfinished run must not reach the output
    grep -v ' = ' "$log" | tail -n 20
    echo "Error: $name did not finish"
    exit 1
  fi
  grep -E '^(FAIL|UNKNOWN) ' "$log" | head -n 50 || true
  local line
  line=$(grep -E "^$figure = [0-9]+$" "$log" || true)
  if [ "$(printf '%s' "$line" | grep -c .)" -ne 1 ]; then
    echo "Error: $name printed no single $figure"
    exit 1
  fi
  echo "$line"
}

run_testbench cal_ctrl_tb failures
run_testbench cal_ctrl_reset_tb reset_unknowns

#!/usr/bin/env bash
# Logic bench: the self-checking testbench and the reset test of cal_ctrl in Icarus
set -euo pipefail
cd "$(dirname "$0")/.."

out=${SIGNOFF_DIR:-build/logic}
mkdir -p "$out"

# run one testbench and print its figure; a failed compile, a run stopped by the testbench's
# own watchdog or a missing figure ends the bench with an error
run_testbench() {
  local name=$1 figure=$2
  local log=$out/$name.log
  if ! iverilog -g2012 -o "$out/$name.vvp" "rtl/tb/$name.sv" rtl/cal_ctrl.sv; then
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

#!/usr/bin/env bash
set -euo pipefail

if [[ ! -f rtl/puktrim_cal.sv ]]; then
  echo "run.sh: start from the project's root" >&2
  exit 1
fi

out="${SIGNOFF_DIR:-build/rtl}"
mkdir -p "$out"

# COMPILE
for bench in puktrim_cal_tb puktrim_cal_reset_tb; do
  iverilog -g2012 -Wall -s "$bench" -o "$out/$bench.vvp" rtl/puktrim_cal.sv "benches/rtl/$bench.sv"
done

# SIMULATE
# A missing figure line fails the run, so a bench that stops early never reads as a pass.
run_bench() {
  local bench=$1
  shift
  vvp -n "$out/$bench.vvp" > "$out/$bench.log"
  grep -v '\$finish called' "$out/$bench.log" || true
  for figure in "$@"; do
    if [[ $(grep -cE "^$figure = [0-9]+\$" "$out/$bench.log") -ne 1 ]]; then
      echo "run.sh: $bench printed no single $figure line" >&2
      exit 1
    fi
  done
}

run_bench puktrim_cal_tb failures cycles_to_done
run_bench puktrim_cal_reset_tb unknown_outputs

#!/usr/bin/env bash
set -euo pipefail

cd "$(dirname "$0")/.."
work=${SIGNOFF_DIR:-build}/flow
rm -rf "$work"
mkdir -p "$work"

# FLOW
if ! make -f "${FLOW_HOME:-/opt/orfs/flow}/Makefile" DESIGN_CONFIG=flow/config.mk WORK_HOME="$work" > "$work/flow.log" 2>&1; then
  tail -n 30 "$work/flow.log" >&2
  echo "run.sh: the flow failed, see $work/flow.log" >&2
  exit 1
fi

# FIGURES
python3 flow/figures.py "$work"

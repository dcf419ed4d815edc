#!/usr/bin/env bash
# ============================================================================
# run_flow.sh    Trim register through the stock ORFS flow
# ============================================================================
set -euo pipefail

root="$(cd "$(dirname "$0")/.." && pwd)"
work="$root/build/flow"
threads="${FLOW_THREADS:-2}"

if [ -z "${FLOW_HOME:-}" ] || [ ! -f "$FLOW_HOME/Makefile" ]; then
  echo "flow: FLOW_HOME does not hold the ORFS Makefile" >&2
  exit 1
fi

# Fresh run
rm -rf "$work"
mkdir -p "$work"

# Stock flow to a routed and filled layout
# make runs from the work folder with WORK_HOME set, so nothing is written
# under FLOW_HOME; its output goes to a log, away from the figures.
start=$(date +%s)
if ! (cd "$work" && make -f "$FLOW_HOME/Makefile" \
        DESIGN_CONFIG="$root/flow/config.mk" \
        WORK_HOME="$work" \
        NUM_CORES="$threads" \
        finish > "$work/make.log" 2>&1); then
  echo "flow: ORFS failed; see $work/make.log" >&2
  tail -n 20 "$work/make.log" >&2
  exit 1
fi
echo "flow: ORFS took $(( $(date +%s) - start )) s on $threads threads" >&2

# Figures
PYTHONPATH="$root/python" python3 -m ramuf.orfs_reports "$work"

#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# run.sh    test_ctrl through the stock flow on sky130hd
# ----------------------------------------------------------------------------

set -euo pipefail

root=$(pwd)
work=$(realpath -m "${SIGNOFF_DIR:-build/flow}")
rm -rf "$work/orfs"
mkdir -p "$work"

# stock flow, every product under the run folder
make -C "$FLOW_HOME" \
    DESIGN_CONFIG="$root/flow/config.mk" \
    PROJECT_ROOT="$root" \
    WORK_HOME="$work/orfs" \
    NUM_CORES=2 \
    finish > "$work/flow.log" 2>&1 || { tail -n 40 "$work/flow.log" >&2; exit 1; }

# figures from the flow's own reports
python3 "$root/flow/figures.py" "$work/orfs"

#!/usr/bin/env bash
# =============================================================================
# run.sh : the logic through the stock OpenROAD flow
# =============================================================================
# Every output goes under build/flow (or DENIM_FLOW_WORK), and make runs
# there, because the flow's scripts also write into the working folder.

set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${DENIM_FLOW_WORK:-$root/build/flow}
cores=${DENIM_FLOW_CORES:-2}

: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"
test -f "$FLOW_HOME/Makefile" || { echo "no Makefile in $FLOW_HOME" >&2; exit 1; }

# Fresh folder, so that no old report can stand in
rm -rf "$work"
mkdir -p "$work"
cd "$work"

make -f "$FLOW_HOME/Makefile" \
    FLOW_HOME="$FLOW_HOME" \
    DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" \
    NUM_CORES="$cores"

#!/usr/bin/env bash
# Stock ORFS flow of poisebank_seq on ihp-sg13g2, into WORK (default build/flow)
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(mkdir -p "${1:-$root/build/flow}" && cd "${1:-$root/build/flow}" && pwd)
: "${FLOW_HOME:?FLOW_HOME is not set}"

# The flow runs from the work folder, so that nothing lands in the project or in FLOW_HOME.
cd "$work"
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" FLOW_HOME="$FLOW_HOME" \
    WORK_HOME="$work" NUM_CORES=1 finish

# each corner alone on the routed design
results=$work/results/ihp-sg13g2/poisebank_seq/base
for corner in slow fast; do
    POISEBANK_CORNER=$corner POISEBANK_RESULTS=$results POISEBANK_SDC="$root/flow/constraint.sdc" \
        openroad -no_init -no_splash -threads 1 -exit "$root/flow/report.tcl" > "$work/timing_$corner.rpt"
done

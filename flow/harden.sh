#!/usr/bin/env bash
# Harden the controller through ORFS
set -euo pipefail

if [ $# -ne 1 ]; then
    echo "usage: flow/harden.sh OUTDIR" >&2
    exit 2
fi
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"
command -v openroad > /dev/null || { echo "harden: openroad not found" >&2; exit 1; }
command -v yosys > /dev/null || { echo "harden: yosys not found" >&2; exit 1; }

root=$(cd "$(dirname "$0")/.." && pwd)
mkdir -p "$1"
out=$(cd "$1" && pwd)

# Point every ORFS folder into OUTDIR, so that nothing is written under FLOW_HOME.
# One core, because the power bench runs a transient beside the flow.
echo "harden: ORFS into $1"
start=$(date +%s)
if ! make -C "$FLOW_HOME" --no-print-directory \
        DESIGN_CONFIG="$root/flow/config.mk" PROJECT_ROOT="$root" \
        FLOW_HOME="$FLOW_HOME" WORK_HOME="$out" \
        RESULTS_DIR="$out/results" LOG_DIR="$out/logs" \
        REPORTS_DIR="$out/reports" OBJECTS_DIR="$out/objects" \
        NUM_CORES=1 \
        > "$out/flow.log" 2>&1; then
    tail -30 "$out/flow.log" >&2
    echo "harden: FAILED, see $1/flow.log" >&2
    exit 1
fi

for result in 6_final.odb 6_final.v 6_final.spef 6_final.sdc; do
    if [ ! -s "$out/results/$result" ]; then
        echo "harden: FAILED, no $result" >&2
        exit 1
    fi
done
echo "harden: done in $(( $(date +%s) - start )) s"

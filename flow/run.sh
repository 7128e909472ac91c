#!/bin/bash
# stock ORFS flow on rtl/sequencer.sv up to the filled layout, in build/flow/NAME
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
name=${1:-run}
work=$root/build/flow/$name
: "${FLOW_HOME:?FLOW_HOME is not set}"

rm -rf "$work"
mkdir -p "$work"

# the stock make lvs fails as installed, so the flow stops at finish
start=$(date +%s)
status=0
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 finish \
    > "$work/flow.log" 2>&1 < /dev/null || status=$?
echo "flow wall time $(( $(date +%s) - start )) s" >> "$work/flow.log"

if [ $status -ne 0 ]; then
    tail -n 30 "$work/flow.log" >&2
    echo "flow failed ($status), log in $work/flow.log" >&2
    exit $status
fi

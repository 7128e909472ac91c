#!/usr/bin/env bash
# run a deck at every corner, one ngspice each in parallel, and record its figures:
# design/record.sh NAME [run_deck options] DECK
# POST=BENCH adds the figures of python3 -m portlase.post BENCH, JOBS=N runs at most N corners at once
set -uo pipefail
name=$1
shift
root=$(cd "$(dirname "$0")/.." && pwd)
result=$root/design/results/$name.txt
corners=${CORNERS:-tt ss_hot ss_cold ff_cold}
runs=$root/build/design/$name
mkdir -p "$runs"

for corner in $corners; do
    while [ "$(jobs -rp | wc -l)" -ge "${JOBS:-4}" ]; do sleep 1; done
    "$root/design/run_deck.sh" "$@" "$corner" "$runs/$corner" 2> "$runs/$corner.err" &
    pids+=($!)
done
failed=()
for pid in "${pids[@]}"; do
    wait "$pid"
    failed+=($?)
done

{
    echo "$name: design/record.sh $name $*"
    echo "made by make ${TARGET:-$name}, ngspice $(ngspice -v 2>/dev/null | grep -o 'ngspice-[0-9]*' | head -n 1)"
    echo
} > "$result"
status=0
index=0
for corner in $corners; do
    if [ "${failed[$index]}" = 0 ]; then
        echo "$corner:" >> "$result"
    else
        reason=$(grep -o -m 1 -iE '(error|fatal|timestep too small)[^)]*' "$runs/$corner.err" | cut -c 1-200)
        echo "$corner: FAILED (${reason:-see $runs/$corner/run.log})" >> "$result"
        status=1
    fi
    index=$((index + 1))
    grep -E '^(RESULT|[a-z][a-z0-9_]* += |pd error|pd current|mirror output|supply current|pins at|pd [0-9.]+ V:|test mode)' "$runs/$corner/run.log" \
        | sed 's/^/    /' >> "$result" || true
    if [ -n "${POST:-}" ]; then
        python3 -m portlase.post "$POST" "$runs/$corner" 2>&1 | sed 's/^/    /' >> "$result" || status=1
    fi
done
cat "$result"
exit $status

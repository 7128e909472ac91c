#!/usr/bin/env bash
# the '0' to '1' edge of a weak laser and of an open photodiode, and the limit bench, with a ceiling on the
# follower input, each design in a copy of the tree: design/ceiling/attempts.sh ATTEMPT (1, 2 or 3),
# recorded in design/results/ceiling_attempt_ATTEMPT.txt
set -euo pipefail
attempt=$1
root=$(cd "$(dirname "$0")/../.." && pwd)
copy=$root/build/ceiling_attempts/$attempt

case $attempt in
    1) about="the first cut of the ceiling, a fast comparator of sense, blended with a follower replica through a cap, against the drive limit's reference, pulling aout and pd" ;;
    2) about="the first cut with its threshold raised by 0.3 uA out of its input node through the 39 kOhm from sense, about 0.85 mA above I_max" ;;
    3) about="a feed-forward ceiling on aout, a replica of the follower and of one sink unit with its drain held at ldk, whose source a 200 uA comparator holds against vref with a 16 to 15 offset (about 0.45 mA above I_max), pulling aout with at most 400 uA" ;;
    *) echo "attempt 1, 2 or 3" >&2; exit 2 ;;
esac

# ports of the ceiling in the core and the benches, then the attempt's own netlists
"$root/design/copy_tree.sh" "$copy"
patch -s -p1 -d "$copy" < "$root/design/ceiling/ports.patch"
cp "$root/design/ceiling/attempt_$attempt"/*.spice "$copy/spice/"
if [ -f "$root/design/ceiling/attempt_$attempt/portlase.sed" ]; then
    sed -i -f "$root/design/ceiling/attempt_$attempt/portlase.sed" "$copy/spice/portlase.spice"
fi

# a failed corner is written into the record, so the other benches still run
cd "$copy"
export TARGET=ceiling_attempts JOBS=2
POST=drive_weak design/record.sh weak --cells benches/drive_weak.sp > /dev/null || true
POST=drive_open design/record.sh open --cells benches/drive_open.sp > /dev/null || true
POST=limit design/record.sh limit --cells benches/limit.sp > /dev/null || true

# an attempt's own design decks, run on its block netlists
decks=()
for deck in "$root/design/ceiling/attempt_$attempt"/*.sp; do
    [ -e "$deck" ] || continue
    name=$(basename "$deck" .sp)
    cp "$deck" "$copy/design/ceiling/$name.sp"
    design/record.sh "$name" "design/ceiling/$name.sp" > /dev/null || true
    decks+=("$name")
done

{
    echo "design: $about"
    echo "netlist change against spice/:"
    diff -ruN "$root/spice" "$copy/spice" | sed -E -e "s#$copy/##g" -e "s#$root/##g" -e 's/^((---|\+\+\+) [^\t]+)\t.*/\1/' -e 's/^/    /' || true
    for bench in weak open limit "${decks[@]}"; do
        echo
        cat "$copy/design/results/$bench.txt"
    done
} > "$root/design/results/ceiling_attempt_$attempt.txt"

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
    3) about="a feed-forward ceiling, a replica of the follower and of one sink unit with its drain held near ldk, driven from the follower input and compared 0.5 mA above I_max against vref by a 200 uA comparator that pulls aout" ;;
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

{
    echo "design: $about"
    echo "netlist change against spice/:"
    diff -ruN "$root/spice" "$copy/spice" | sed -E -e "s#$copy/##g" -e "s#$root/##g" -e 's/^((---|\+\+\+) [^\t]+)\t.*/\1/' -e 's/^/    /' || true
    for bench in weak open limit; do
        echo
        cat "$copy/design/results/$bench.txt"
    done
} > "$root/design/results/ceiling_attempt_$attempt.txt"

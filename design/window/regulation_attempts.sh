#!/usr/bin/env bash
# designs of the window's out-of-regulation decision that failed, each in a copy of the tree:
# design/window/regulation_attempts.sh ATTEMPT (0 to 3), recorded in
# design/results/window_regulation_attempt_ATTEMPT.txt
set -euo pipefail
attempt=$1
root=$(cd "$(dirname "$0")/../.." && pwd)
copy=$root/build/window_attempts/$attempt
"$root/design/copy_tree.sh" "$copy"

# 0 leaves the decision out of the nand, as the window was before it; 1 to 3 are pmos pairs
case $attempt in
    0) sed -i -e 's/^xand_p3 inside_b regulated /xand_p3 inside_b tmode /' \
              -e 's/^xand_n3 and_low regulated /xand_n3 and_low tmode /' "$copy/spice/window.spice"
       about="in_window without the out-of-regulation decision, the production test of an open cathode and of a laser with 2 V more forward voltage" ;;
    1) patch -s -d "$copy" -p1 < "$root/design/window/attempts/1.patch"
       about="a pmos pair like the lower comparator, the threshold string switched at its bottom and pd_out parked at vdd" ;;
    2) patch -s -d "$copy" -p1 < "$root/design/window/attempts/2.patch"
       about="a pmos pair like the lower comparator, the threshold string switched at its bottom and pd_out and regulated parked low" ;;
    3) patch -s -d "$copy" -p1 < "$root/design/window/attempts/3.patch"
       about="a pmos pair like the lower comparator, the threshold string switched at its top and pd_out and regulated parked low" ;;
    *) echo "attempt 0 to 3" >&2; exit 2 ;;
esac

cd "$copy"
if [ "$attempt" = 0 ]; then
    TARGET=window_regulation_attempts design/record.sh open --cells --param cathode_open=1 benches/testmode.sp > /dev/null || true
    TARGET=window_regulation_attempts design/record.sh forward --cells --param laser_extra_v=2.0 benches/testmode.sp > /dev/null || true
    records=(open forward)
else
    TARGET=window_regulation_attempts design/record.sh sweep design/window/sweep.sp > /dev/null || true
    TARGET=window_regulation_attempts design/record.sh start design/window/start_out.sp > /dev/null || true
    records=(sweep start)
fi
{
    echo "design: $about"
    echo "netlist change against spice/window.spice:"
    diff "$root/spice/window.spice" "$copy/spice/window.spice" | sed 's/^/    /' || true
    for record in "${records[@]}"; do
        echo
        cat "$copy/design/results/$record.txt"
    done
} > "$root/design/results/window_regulation_attempt_$attempt.txt"

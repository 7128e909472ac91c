#!/usr/bin/env bash
# the '0' to '1' edge of a weak laser and of an open photodiode with three designs of the drive limit,
# each in a copy of the tree: design/drive_limit/edge_attempts.sh ATTEMPT (1, 2 or 3), recorded in
# design/results/limit_edge_attempt_ATTEMPT.txt
set -euo pipefail
attempt=$1
root=$(cd "$(dirname "$0")/../.." && pwd)
copy=$root/build/edge_attempts/$attempt
"$root/design/copy_tree.sh" "$copy"

# 1 drops the fast branch, so the slow integrator alone acts; 2 is the drive limit as built;
# 3 doubles the input pair's tail current to 160 uA
case $attempt in
    1) sed -i -e 's/^xfast pull_drain q vss vss/xfast pull_drain vss vss vss/' \
              -e 's/^xfast_pd pd q vss vss/xfast_pd pd vss vss vss/' "$copy/spice/drive_limit.spice"
       about="the slow integrating branch alone, the fast branch's pull-downs held off" ;;
    2) about="the drive limit as built, with the fast branch, its dead zone and the clamps on y and q" ;;
    3) sed -i 's/^xtail tail pbias vdd vdd sg13_hv_pmos w=96u l=1u ng=8/xtail tail pbias vdd vdd sg13_hv_pmos w=192u l=1u ng=16/' \
           "$copy/spice/drive_limit.spice"
       about="the drive limit as built with its input pair's tail doubled to 160 uA" ;;
    *) echo "attempt 1, 2 or 3" >&2; exit 2 ;;
esac

cd "$copy"
TARGET=limit_edge_attempts POST=drive_weak design/record.sh weak --cells benches/drive_weak.sp > /dev/null
TARGET=limit_edge_attempts POST=drive_open design/record.sh open --cells benches/drive_open.sp > /dev/null
{
    echo "design: $about"
    echo "netlist change against spice/drive_limit.spice:"
    diff "$root/spice/drive_limit.spice" "$copy/spice/drive_limit.spice" | sed 's/^/    /' || true
    echo
    cat "$copy/design/results/weak.txt"
    echo
    cat "$copy/design/results/open.txt"
} > "$root/design/results/limit_edge_attempt_$attempt.txt"

#!/usr/bin/env bash
# run one deck at one corner: design/run_deck.sh [--cells] [--param NAME=VALUE]... DECK CORNER OUTDIR
# --cells includes every leaf block of signoff/portlase.toml, as signoff does for the benches
set -euo pipefail
cells=0
overrides=()
while [ $# -gt 3 ]; do
    case $1 in
        --cells) cells=1; shift ;;
        --param) overrides+=(".param $2"); shift 2 ;;
        *) echo "unknown option $1" >&2; exit 2 ;;
    esac
done
deck=$1
corner=$2
out=$3
root=$(cd "$(dirname "$0")/.." && pwd)
pdk=${PDK_ROOT:?PDK_ROOT is not set}/ihp-sg13g2

mkdir -p "$out"
{
    echo "set num_threads=1"
    for model in psp103 psp103_nqs r3_cmc mosvar; do
        echo "osdi $pdk/libs.tech/ngspice/osdi/$model.osdi"
    done
    echo "setcs sourcepath = ( \$sourcepath $pdk/libs.tech/ngspice/models $root )"
} > "$out/.spiceinit"

{
    head -n 1 "$root/$deck"
    cat "$root/design/corners/$corner.spice"
    if [ $cells = 1 ]; then
        python3 -c 'import sys, tomllib; print("\n".join(tomllib.load(open(sys.argv[1], "rb"))["library"]["cells"]))' \
            "$root/signoff/portlase.toml" | while read -r cell; do
            echo ".include $root/spice/$cell.spice"
        done
    fi
    tail -n +2 "$root/$deck" | sed '/^\.end$/d'
    for line in "${overrides[@]}"; do
        echo "$line"
    done
    echo ".end"
} > "$out/run.sp"

cd "$out"
ngspice -b run.sp > run.log 2>&1 || { tail -n 20 run.log >&2; exit 1; }
if grep -qiE '^error|fatal|simulation interrupted|timestep too small' run.log; then
    grep -iE '^error|fatal|interrupted|timestep too small' run.log | head -n 5 >&2
    exit 1
fi

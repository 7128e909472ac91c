#!/usr/bin/env bash
# a fresh copy of the netlists, benches, design decks, configuration and model code, with the compiled sequencer,
# for a design run on a changed netlist: design/copy_tree.sh FOLDER
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
copy=$1
rm -rf "$copy"
mkdir -p "$copy/build"
cp -r "$root/spice" "$root/benches" "$root/design" "$root/signoff" "$root/portlase" "$copy/"
cp -r "$root/build/rtl" "$copy/build/"

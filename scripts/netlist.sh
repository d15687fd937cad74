#!/bin/sh
# -----------------------------------------------------------------------------
# netlist.sh  spice netlist of one xschem cell
# -----------------------------------------------------------------------------

set -eu

if [ $# -ne 2 ]; then
    echo "usage: $0 CELL OUTDIR" >&2
    exit 2
fi
cell=$1
root=$(cd "$(dirname "$0")/.." && pwd)
mkdir -p "$2"
outdir=$(cd "$2" && pwd)
: "${PDK_ROOT:=/opt/pdk}"
export PDK_ROOT

# xschem needs a writable ~/.xschem; keep it out of the real home
scratch=$(mktemp -d)
trap 'rm -rf "$scratch"' EXIT
trap 'exit 130' INT TERM

# undo_type memory: runs started in the same second collide on disk undo files
HOME=$scratch xschem -n -s -q -x --rcfile "$root/xschem/xschemrc" \
    --tcl 'set undo_type memory; set top_is_subckt 1' \
    -o "$outdir" -N "$cell.spice" "$root/xschem/$cell.sch" >"$scratch/log" 2>&1 || {
    cat "$scratch/log" >&2
    exit 1
}

if ! grep -qi "^\.subckt $cell " "$outdir/$cell.spice"; then
    cat "$scratch/log" >&2
    echo "netlist.sh: no .subckt $cell in $outdir/$cell.spice" >&2
    exit 1
fi

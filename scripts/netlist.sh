#!/usr/bin/env bash
# ==========================================================================
# netlist.sh  xschem leaf schematic to SPICE subcircuit
# ==========================================================================
set -euo pipefail

schematic=$1
outdir=$2
name=$(basename "$schematic" .sch)
rcfile="${PDK_ROOT:?PDK_ROOT is not set}/ihp-sg13g2/libs.tech/xschem/xschemrc"

[ -f "$schematic" ] || { echo "netlist.sh: no schematic $schematic" >&2; exit 1; }
[ -f "$rcfile" ] || { echo "netlist.sh: no xschemrc at $rcfile" >&2; exit 1; }

# xschem exits 1 without a netlist when HOME has no .xschem folder
mkdir -p "${HOME:?HOME is not set}/.xschem"
mkdir -p "$outdir"
outdir=$(cd "$outdir" && pwd)
rm -f "$outdir/$name.spice"

PDK=ihp-sg13g2 xschem -n -s -q -x --rcfile "$rcfile" \
    --tcl "set top_is_subckt 1; set netlist_dir {$outdir}; set undo_type memory" \
    "$schematic" >/dev/null

# a netlist without its .subckt line is a failed run
grep -q "^\.subckt $name " "$outdir/$name.spice" \
    || { echo "netlist.sh: xschem wrote no subcircuit for $name" >&2; exit 1; }

# keep the machine's paths out of the netlist
sed -i '/^\*\* sch_path:/d' "$outdir/$name.spice"

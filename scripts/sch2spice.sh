#!/usr/bin/env bash
# sch2spice.sh CELL OUTDIR
# Netlist schematics/CELL.sch with xschem (batch, kit xschemrc, lvs_netlist=1) and write
# OUTDIR/CELL.cdl holding only ".subckt CELL <pins>" ... ".ends" (M-prefixed MOS lines,
# CDL-like, for netgen and KLayout LVS).  Log: OUTDIR/CELL.sch2spice.log
set -u
die() { echo "error: $*" >&2; exit 1; }
[ $# -eq 2 ] || die "usage: scripts/sch2spice.sh CELL OUTDIR"
cell=$1; outdir=$2
root=$(cd "$(dirname "$0")/.." && pwd)
export PDK=ihp-sg13g2
sch=schematics/$cell.sch
[ -f "$root/$sch" ] || die "no schematic for $cell: $sch"
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
rc=$PDK_ROOT/$PDK/libs.tech/xschem/xschemrc
[ -f "$rc" ] || die "nokit: no $PDK kit under PDK_ROOT=$PDK_ROOT ($rc missing)"
command -v xschem >/dev/null || die "xschem not found in PATH"
mkdir -p "$outdir" || die "cannot create $outdir"
outdir=$(cd "$outdir" && pwd)
tmp=$(mktemp -d "$outdir/.sch2spice.XXXXXX") || die "cannot make temp dir in $outdir"
trap 'rm -rf "$tmp"' EXIT
log=$outdir/$cell.sch2spice.log
# xschem resolves symbols through the kit xschemrc library path plus the schematic's dir.
# Where HOME has no .xschem some runs exit 1 with no netlist (FACTS.md): make it first;
# undo in memory keeps runs that start together from clashing.
[ -n "${HOME:-}" ] && mkdir -p "$HOME/.xschem" 2>/dev/null
( cd "$root" && xschem -n -s -q -x --rcfile "$rc" \
    --tcl 'set lvs_netlist 1; set top_is_subckt 1; set undo_type memory' \
    -o "$tmp" -N "$cell.spice" "$sch" ) >"$log" 2>&1 \
  || die "xschem failed on $sch (see $log)"
raw=$tmp/$cell.spice
[ -s "$raw" ] || die "xschem wrote no netlist for $sch (see $log)"
if grep -Eiq 'not found|error|cannot|unable' "$log"; then
  die "xschem reported problems on $sch: $(grep -Eim1 'not found|error|cannot|unable' "$log") (see $log)"
fi
awk -v c="$cell" '
  tolower($1)==".subckt" && $2==c {on=1}
  on {print}
  on && tolower($1)==".ends" {exit}
' "$raw" >"$tmp/$cell.cdl"
head -1 "$tmp/$cell.cdl" | grep -qi "^\.subckt $cell " || die "no .subckt $cell in xschem output (see $log)"
tail -1 "$tmp/$cell.cdl" | grep -qi '^\.ends' || die "no .ends for $cell in xschem output (see $log)"
# every device must be M-prefixed (lvs_format); an X-line means a symbol without lvs_format
if grep -Eq '^[Xx]' "$tmp/$cell.cdl"; then die "non-M device line in $cell netlist: $(grep -Em1 '^[Xx]' "$tmp/$cell.cdl")"; fi
mv "$tmp/$cell.cdl" "$outdir/$cell.cdl"
echo "wrote $outdir/$cell.cdl"

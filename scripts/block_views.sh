#!/usr/bin/env bash
# block_views.sh TREE RUN_DIR
# Gathers the views of our cells used by blocks/TREE (listed in blocks/TREE/cells.txt)
# into RUN_DIR/views, the only place the flow and the sign-off steps read them from.
#   LEF:     lef/<c>.lef            (committed; make release)
#   Liberty: lib/<c>_tt.lib         (committed; make release)
#   GDS:     run/<c>/<c>.gds        (make cell C=<c>; run here when missing or stale)
#   CDL:     run/<c>/<c>.cdl        (make cell C=<c>, from the schematic; likewise)
set -euo pipefail
tree=$1; run=$2
root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"
views=$run/views
rm -rf "$views"; mkdir -p "$views"
cp tech/me_site.lef "$views/me_site.lef"
: > "$views/SOURCES.txt"
for c in $(cat "blocks/$tree/cells.txt"); do
  # GDS and CDL of make cell, built first when missing or older than the sources
  tclsh scripts/cell.tcl "$c" -ifstale || exit 1
  for f in lef/$c.lef lib/${c}_tt.lib run/$c/$c.gds run/$c/$c.cdl; do
    [ -f "$f" ] || { echo "error: block $tree needs $f (make cell C=$c; make release C=$c)"; exit 1; }
  done
  cp lef/$c.lef "$views/$c.lef"; cp lib/${c}_tt.lib "$views/${c}_tt.lib"
  cp run/$c/$c.gds "$views/$c.gds"; cp run/$c/$c.cdl "$views/$c.cdl"
  echo "$c lef=lef/$c.lef lib=lib/${c}_tt.lib gds=run/$c/$c.gds cdl=run/$c/$c.cdl" >> "$views/SOURCES.txt"
done

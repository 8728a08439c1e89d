#!/usr/bin/env bash
# block_views.sh TREE RUN_DIR [auto|real|standin]
# Gathers the views of our cells used by blocks/TREE (listed in blocks/TREE/cells.txt)
# into RUN_DIR/views, the only place the flow and the sign-off steps read them from.
#   LEF:     lef/<c>.lef            else run/<c>/<c>.lef
#   Liberty: lib/<c>_tt.lib         else run/<c>/char/<c>_tt.lib
#   GDS:     run/<c>/<c>.gds        (make cell C=<c> regenerates it)
#   CDL:     run/<c>/<c>.cdl
# auto (default): real views when all four exist, else the stand-in (loud warning);
# real: fail if any real view is missing; standin: always the stand-in.
set -euo pipefail
tree=$1; run=$2; mode=${3:-auto}
root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"
views=$run/views
rm -rf "$views"; mkdir -p "$views"
cp tech/me_site.lef "$views/me_site.lef"
: > "$views/SOURCES.txt"
for c in $(cat "blocks/$tree/cells.txt"); do
  lef=$(ls lef/$c.lef run/$c/$c.lef 2>/dev/null | head -1 || true)
  lib=$(ls lib/${c}_tt.lib run/$c/char/${c}_tt.lib 2>/dev/null | head -1 || true)
  gds=$(ls run/$c/$c.gds 2>/dev/null || true)
  cdl=$(ls run/$c/$c.cdl 2>/dev/null || true)
  use=real
  if [ -z "$lef" ] || [ -z "$lib" ] || [ -z "$gds" ] || [ -z "$cdl" ]; then
    if [ "$mode" = real ]; then
      echo "block_views: FAIL real views of $c missing (lef='$lef' lib='$lib' gds='$gds' cdl='$cdl'); run make cell C=$c" >&2
      exit 1
    fi
    use=standin
  fi
  [ "$mode" = standin ] && use=standin
  if [ $use = standin ]; then
    [ "$c" = me_dand2_x1 ] || { echo "block_views: no stand-in for $c" >&2; exit 1; }
    sd=run/block_standin
    klayout -b -r scripts/block_standin.py -rd out=$sd >/dev/null
    lef=$sd/$c.lef; lib=$sd/${c}_tt.lib; gds=$sd/$c.gds; cdl=$sd/$c.cdl
    echo "block_views: WARNING using the STAND-IN views for $c (real views not all present)" >&2
  fi
  cp "$lef" "$views/$c.lef"; cp "$lib" "$views/${c}_tt.lib"
  cp "$gds" "$views/$c.gds"; cp "$cdl" "$views/$c.cdl"
  printf '%s %s lef=%s lib=%s gds=%s cdl=%s\n' "$c" "$use" "$lef" "$lib" "$gds" "$cdl" >> "$views/SOURCES.txt"
done
cat "$views/SOURCES.txt"

#!/usr/bin/env bash
# block_drc.sh RUN_DIR TREE: the kit's KLayout DRC (maximal rule set, no density) on the
# block's final merged GDS; errors counted from the .lyrdb reports; 0 required.
set -uo pipefail
run=$1; tree=$2
root=$(cd "$(dirname "$0")/.." && pwd)
PY=${PYTHON_EXE:-python3}
deck=${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py
gds=$run/results/6_final.gds
[ -f "$gds" ] || { echo "FAIL block_drc $tree: no $gds"; exit 1; }
mp=$(awk '$2=="MC(drc_threads)"{print $3}' "$root/tech/params.tcl"); mp=${mp:-2}
d=$run/drc; rm -rf "$d"; mkdir -p "$d"
t0=$(date +%s)
$PY "$deck" --path="$gds" --topcell="$tree" --run_dir="$d" --no_density --mp="$mp" --density_thr="$mp" \
  > "$d/drc.log" 2>&1; rc=$?
dt=$(( $(date +%s) - t0 ))
n=$(ls "$d"/*.lyrdb 2>/dev/null | wc -l)
if [ "$n" -eq 0 ]; then echo "FAIL block_drc $tree: no .lyrdb (run_drc exit $rc, see $d/drc.log)"; exit 1; fi
python3 "$root/scripts/block_lyrdb_count.py" "$d" > "$d/count.txt"
tot=$(awk '/^LYRDB_TOTAL/{print $2}' "$d/count.txt")
if [ "$tot" = 0 ]; then
  echo "PASS block_drc $tree: 0 DRC errors (maximal deck, no density; ${dt}s; $d)"
else
  echo "FAIL block_drc $tree: $tot DRC errors: $(grep '^LYRDB_RULE' "$d/count.txt" | head -5 | awk '{printf "%s %s, ",$2,$3}')(${dt}s; $d)"; exit 1
fi

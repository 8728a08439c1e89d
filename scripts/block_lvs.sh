#!/usr/bin/env bash
# block_lvs.sh RUN_DIR TREE: LVS of the block's final GDS against the netlist that
# openroad writes (write_cdl -include_fillers; masters = kit CDL + our cell CDL), with the
# kit's KLayout LVS deck in deep mode.  Nothing is black-boxed: our cells are compared
# down to their transistors.  PASS only when the deck reports a match.
set -uo pipefail
run=$1; tree=$2
root=$(cd "$(dirname "$0")/.." && pwd)
PY=${PYTHON_EXE:-python3}
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
deck=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py
gds=$run/results/6_final.gds
[ -f "$gds" ] || { echo "FAIL block_lvs $tree: no $gds"; exit 1; }
d=$run/lvs; rm -rf "$d"; mkdir -p "$d"
t0=$(date +%s)
BLOCK_RUN=$run openroad -no_init -exit "$root/scripts/block_cdl.tcl" > "$d/write_cdl.log" 2>&1 \
  || { echo "FAIL block_lvs $tree: write_cdl failed (see $d/write_cdl.log)"; exit 1; }
$PY "$deck" --layout="$gds" --netlist="$d/$tree.cdl" --topcell="$tree" --run_dir="$d" \
  --run_mode=deep > "$d/lvs.log" 2>&1; rc=$?
dt=$(( $(date +%s) - t0 ))
klayout -b -r "$root/scripts/block_lvsdb.py" -rd f="$(ls "$d"/*.lvsdb 2>/dev/null | head -1)" > "$d/xref.txt" 2>&1
if grep -q "Congratulations! Netlists match" "$d/lvs.log" && grep -qE "Outcome.*PASS" "$d/lvs.log" \
   && ! grep -qE "Netlists don't match" "$d/lvs.log"; then
  echo "PASS block_lvs $tree: layout matches the netlist, deep mode (${dt}s; $d)"
else
  echo "FAIL block_lvs $tree: netlists do not match (run_lvs exit $rc; ${dt}s; $(grep -c "MISMATCH\|NOMATCH" "$d/xref.txt") bad items, see $d/xref.txt, $d/lvs.log)"; exit 1
fi

#!/usr/bin/env bash
# block_drc.sh RUN_DIR TREE: the kit's KLayout DRC on the block's final merged GDS through
# the project's one kit DRC call, scripts/drc.tcl (the call make check and make libcheck
# use, whose rule groups t1 and t6 show with planted cases: README "What the kit DRC call
# runs"); 0 errors required.  Last line: PASS block_drc TREE: ... or FAIL block_drc TREE: ...
set -uo pipefail
run=$1; tree=$2
root=$(cd "$(dirname "$0")/.." && pwd)
gds=$run/results/6_final.gds
[ -f "$gds" ] || { echo "FAIL block_drc $tree: no $gds"; exit 1; }
d=$run/drc
t0=$(date +%s)
out=$(tclsh "$root/scripts/drc.tcl" "$gds" "$tree" "$d" 2>&1); rc=$?
dt=$(( $(date +%s) - t0 ))
last=$(printf '%s\n' "$out" | tail -1)
if [ "$rc" -eq 0 ] && [[ "$last" == "DRC PASS $tree (0 errors)" ]]; then
  echo "PASS block_drc $tree: 0 DRC errors (scripts/drc.tcl; ${dt}s; $d)"
else
  echo "FAIL block_drc $tree: $last (${dt}s; $d)"; exit 1
fi

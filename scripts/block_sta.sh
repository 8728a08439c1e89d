#!/usr/bin/env bash
# block_sta.sh RUN_DIR TREE: sign-off STA of a finished block; one PASS/FAIL line.
# Fails on: any error, any warning about our Liberty (read or use), a domino output
# without a constrained max/min path, a negative max or min slack, unclocked registers
# or unconstrained endpoints in check_timing.
set -uo pipefail
run=$1; tree=$2
root=$(cd "$(dirname "$0")/.." && pwd)
export BLOCK_RUN=$run BLOCK_TREE=$tree FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
[ -f "$run/results/6_final.v" ] || { echo "FAIL block_sta $tree: no finished run in $run"; exit 1; }
log=$run/sta.log
t0=$(date +%s)
sta -no_init -no_splash -exit "$root/scripts/block_sta.tcl" > "$log" 2>&1; rc=$?
why=""
[ $rc -ne 0 ] && why="sta exit $rc"
grep -qiE '^(error|\[?error)' "$log" && why="${why:+$why; }errors in $log"
# warnings while our Liberty is read, or naming our cells/libs anywhere
ourwarn=$(awk '/^STA_READ_LIB /{on=1;next} /^STA_READ_LIB_DONE/{on=0;next} on && /[Ww]arning|[Ee]rror/' "$log"; \
          grep -iE 'warning' "$log" | grep -E 'me_|/views/' || true)
[ -n "$ourwarn" ] && why="${why:+$why; }warnings about our library: $(echo "$ourwarn" | head -1)"
n=$(awk '/^STA_UNCONSTRAINED /{print $2}' "$log"); n=${n:-?}
[ "$n" != 0 ] && why="${why:+$why; }$n unconstrained domino paths"
nd=$(awk '/^STA_DOMINO_COUNT /{print $2}' "$log")
[ "${nd:-0}" -gt 0 ] || why="${why:+$why; }no domino cell found"
wmax=$(awk '/^STA_WNS_MAX /{print $2}' "$log"); wmin=$(awk '/^STA_WNS_MIN /{print $2}' "$log")
awk -v a="${wmax:-0}" -v b="${wmin:-0}" 'BEGIN{exit !(a<0||b<0)}' && why="${why:+$why; }negative slack (max $wmax, min $wmin)"
cs=$(sed -n '/^### check_setup/,/^### summary/p' "$run/sta.rpt" | grep -vE '^(###|\s*$)' || true)
[ -n "$cs" ] && why="${why:+$why; }check_setup: $(echo "$cs" | head -1)"
dt=$(( $(date +%s) - t0 ))
if [ -z "$why" ]; then
  echo "PASS block_sta $tree: $nd domino gates, all paths constrained, worst slack max $wmax ns min $wmin ns (${dt}s, $run/sta.rpt)"
else
  echo "FAIL block_sta $tree: $why (see $log, $run/sta.rpt)"; exit 1
fi

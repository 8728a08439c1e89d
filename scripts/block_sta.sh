#!/usr/bin/env bash
# block_sta.sh RUN_DIR TREE: sign-off STA of a finished block at every corner of its spec
# (blocks/TREE/spec.tcl, SPEC(corners)), one OpenSTA session per corner
# (scripts/block_sta.tcl); summary in RUN_DIR/sta.rpt; one PASS/FAIL line.
# A corner fails on: any error, any warning about our Liberty (read or use), a domino
# output (every output pin of the cell in cells/LIST) without a constrained max/min path, a
# negative setup (max), hold (min) or precharge race slack (each judged unrounded and named
# in the verdict; a slack missing or unreadable in the log, or no race path at all, fails
# too), a driven net without parasitics in the SPEF, a max slew or
# capacitance violation, or any check_setup finding (unclocked registers, unconstrained
# endpoints, missing I/O delays, loops).
set -uo pipefail
run=$1; tree=$2
root=$(cd "$(dirname "$0")/.." && pwd)
export BLOCK_RUN=$run BLOCK_TREE=$tree BLOCK_ROOT=$root FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
[ -f "$run/results/6_final.v" ] || { echo "FAIL block_sta $tree: no finished run in $run"; exit 1; }
spec=$root/blocks/$tree/spec.tcl
[ -f "$spec" ] || { echo "error: no $spec"; exit 1; }
corners=$(tclsh <(echo "source $spec; puts \$SPEC(corners)"))
period=$(tclsh <(echo "source $spec; puts \$SPEC(period)"))
t0=$(date +%s)
sum=$run/sta.rpt
{ echo "# sign-off STA, block $tree, spec blocks/$tree/spec.tcl (period $period ns); details in sta_<corner>.rpt"
  printf '%-6s %-42s %-4s %10s %10s %10s %12s  %s\n' corner "Liberty (kit + ours)" RC "setup ns" "hold ns" "race ns" "min period" verdict
} > "$sum"
line=""; fail=0
for c in $corners; do
  log=$run/sta_$c.log
  rm -f "$run/sta_$c.rpt"   # never read a report an earlier session left
  BLOCK_CORNER=$c sta -no_init -no_splash -exit "$root/scripts/block_sta.tcl" > "$log" 2>&1; rc=$?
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
  no=$(awk '/^STA_DOMINO_OUTPUTS /{print $2}' "$log")
  [ "${no:-0}" -ge "${nd:-0}" ] || why="${why:+$why; }fewer domino outputs ($no) than cells ($nd)"
  wmax=$(awk '/^STA_WNS_MAX /{print $2}' "$log"); wmin=$(awk '/^STA_WNS_MIN /{print $2}' "$log")
  race=$(awk '/^STA_RACE /{print $2}' "$log"); pmin=$(awk '/^STA_MIN_PERIOD /{$1="";print substr($0,2)}' "$log")
  # the three slacks, unrounded (STA_SLACK lines): each must be there once, a number, >= 0;
  # the race must exist (no race path found = undecided, never a pass)
  for k in setup hold race; do
    sv=$(awk -v k=$k '$1=="STA_SLACK" && $2==k {print $3}' "$log")
    case $k in setup) kn="setup" ;; hold) kn="hold" ;; race) kn="precharge race" ;; esac
    if [ -z "$sv" ]; then why="${why:+$why; }no $kn slack in $log"
    elif [ "$(printf '%s\n' "$sv" | wc -l)" != 1 ]; then why="${why:+$why; }more than one $kn slack in $log"
    elif [ "$k" = race ] && [ "$sv" = none ]; then why="${why:+$why; }no precharge race path found (domino CLK fall -> output fall -> capture)"
    elif ! [[ $sv =~ ^-?([0-9]+[.]?[0-9]*|[.][0-9]+)([eE][-+]?[0-9]+)?$ ]]; then why="${why:+$why; }unreadable $kn slack '$sv' in $log"
    elif awk -v a="$sv" 'BEGIN{exit !(a+0<0)}'; then
      why="${why:+$why; }negative $kn slack $sv ns"
      [ $k = setup ] && why="$why (shortest passing period $pmin ns)"
    fi
  done
  ua=$(awk '/^STA_UNANNOTATED /{print $2}' "$log")
  [ "$ua" = 0 ] || why="${why:+$why; }${ua:-?} driven nets without parasitics in the SPEF (results/6_final.spef)"
  viol=$(awk '/^STA_VIOLATORS /{print $2+$3}' "$log")
  [ "${viol:-1}" != 0 ] && why="${why:+$why; }${viol:-?} max slew/capacitance violations"
  # the report must be whole: its check_setup section and its summary (the session's last words)
  grep -q '^### check_setup' "$run/sta_$c.rpt" 2>/dev/null && grep -q '^### summary' "$run/sta_$c.rpt" \
    || why="${why:+$why; }sta_$c.rpt incomplete (no check_setup section or summary)"
  cs=$(sed -n '/^### check_setup/,/^### summary/p' "$run/sta_$c.rpt" 2>/dev/null | grep -vE '^(###|\s*$)' || true)
  [ -n "$cs" ] && why="${why:+$why; }check_setup: $(echo "$cs" | head -1)"
  read -r kit ours rcset < <(tclsh <(echo "source $spec; puts \"\$SPEC($c,kit_lib) \$SPEC($c,our_lib) \$SPEC($c,rc)\""))
  if [ -z "$why" ]; then v=PASS; else v="FAIL: $why"; fail=1; fi
  printf '%-6s %-42s %-4s %10s %10s %10s %12s  %s\n' "$c" "$kit + me_*_$ours" "$rcset" "$wmax" "$wmin" "$race" "$pmin" "$v" >> "$sum"
  line="${line:+$line; }$c ${v%%:*} setup $wmax hold $wmin race $race ns (min period $pmin)${why:+ [$why]}"
done
dt=$(( $(date +%s) - t0 ))
echo "race = the precharge race: domino CLK fall -> output fall -> falling-edge capture on that same edge (worst hold slack)" >> "$sum"
if [ $fail = 0 ]; then
  echo "PASS block_sta $tree: $nd domino gates ($no outputs), all paths constrained; $line (${dt}s, $sum)"
else
  echo "FAIL block_sta $tree: $line (${dt}s, $sum)"; exit 1
fi

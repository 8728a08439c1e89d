#!/usr/bin/env bash
# LVS self-test: tests/cases/lvs/run.sh [OUTDIR]   (default run/lvs_selftest)
# 1. netgen (scripts/lvs.sh): each hand-written layout-side netlist me_dand2_x1.CASE.spice
#    against the frozen schematic me_dand2_x1.ref.cdl.
# 2. schematic side: ref.cdl and each me_dand2_x1.sch_CASE.cdl against the real layout of
#    me_dand2_x1 (run/me_dand2_x1/, from make cell), once with netgen (.lvs.spice) and once
#    with the kit's KLayout deck (scripts/lvs_kit.tcl on the .gds).
# Each case: NAME|verdict|text the FAIL reason must contain (fields split at |).
set -u
here=$(cd "$(dirname "$0")" && pwd); root=$(cd "$here/../../.." && pwd)
out=${1:-$root/run/lvs_selftest}
views=$root/run/me_dand2_x1
fails=0
judge() {  # judge NAME WANT REASON LINE
  local got=FAIL
  case $4 in "LVS PASS "*|"KLVS PASS "*) got=PASS ;; esac
  if [ "$got" = "$2" ] && { [ -z "$3" ] || [ "${4#*"$3"}" != "$4" ]; }; then
    echo "ok   $1: $4"
  else
    echo "BAD  $1 (want $2${3:+ with \"$3\"}): $4"; fails=$((fails+1))
  fi
}

# 1. layout-side netlists, netgen
for spec in "good|PASS|" "mform|PASS|" "badw|FAIL|property mismatch: w " \
            "keeperl|FAIL|property mismatch: l " "missing|FAIL|devices count" "swapab|FAIL|pin mismatch"; do
  IFS='|' read -r c want why <<<"$spec"
  line=$("$root/scripts/lvs.sh" "$here/me_dand2_x1.$c.spice" "$here/me_dand2_x1.ref.cdl" me_dand2_x1 "$out/$c" | tail -1)
  judge "netgen $c" "$want" "$why" "$line"
done

# 2. schematic side against the real layout, netgen and the kit's KLayout deck
if [ ! -f "$views/me_dand2_x1.gds" ] || [ ! -f "$views/me_dand2_x1.lvs.spice" ]; then
  echo "error: no views in $views (run make cell C=me_dand2_x1 first)"; exit 1
fi
for spec in "ref|PASS||PASS|" \
            "sch_w0p5|PASS||FAIL|device MNB: W layout 0.3 vs schematic 0.3015" \
            "sch_w1p5|FAIL|property mismatch: w |FAIL|device MNB: W layout 0.3 vs schematic 0.3045" \
            "sch_swapab|FAIL|pin mismatch|FAIL|pin A of the layout is pin B of the schematic" \
            "sch_swappwr|FAIL|pin mismatch|FAIL|pin VDD of the layout is pin VSS of the schematic"; do
  IFS='|' read -r c nwant nwhy kwant kwhy <<<"$spec"
  cdl=$here/me_dand2_x1.$c.cdl
  line=$("$root/scripts/lvs.sh" "$views/me_dand2_x1.lvs.spice" "$cdl" me_dand2_x1 "$out/netgen_$c" | tail -1)
  judge "netgen $c" "$nwant" "$nwhy" "$line"
  line=$(tclsh "$root/scripts/lvs_kit.tcl" "$views/me_dand2_x1.gds" "$cdl" me_dand2_x1 "$out/klvs_$c" | tail -1)
  judge "kit deck $c" "$kwant" "$kwhy" "$line"
done
[ $fails -eq 0 ] && echo "lvs self-test: all ok" || { echo "lvs self-test: $fails unexpected"; exit 1; }

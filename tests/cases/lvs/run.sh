#!/usr/bin/env bash
# LVS self-test: tests/cases/lvs/run.sh [OUTDIR]   (default run/lvs_selftest)
# 1. netgen (scripts/lvs.sh): each hand-written layout-side netlist me_dand2_x1.CASE.spice
#    against the frozen schematic me_dand2_x1.ref.cdl.
# 2. schematic side: ref.cdl and each me_dand2_x1.sch_CASE.cdl against the real layout of
#    me_dand2_x1 (run/me_dand2_x1/, from make cell), once with netgen (.lvs.spice) and once
#    with the kit's KLayout deck (scripts/lvs_kit.tcl on the .gds); the W/L cases print
#    MNB's value before and after.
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

# mnb FILE w|l: the value of w= or l= on the MNB line of a CDL, as written (e.g. 0.3033u)
mnb() { awk -v k="$2" '$1 == "MMNB" { for (i = 2; i <= NF; i++) if (index($i, k "=") == 1) print substr($i, length(k) + 2) }' "$1"; }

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
# W and L of MNB (drawn W 0.30, L 0.13) just past netgen's 1 % (+-1.1 %) and just inside it
# (+-0.9 %); the kit deck has no MOS tolerance (1e-6): the inside cases fail there too
# (README.md, UNMET.md row 11)
for spec in "ref|PASS||PASS|" \
            "sch_wp1p1|FAIL|property mismatch: w |FAIL|device MNB: W layout 0.3 vs schematic 0.3033" \
            "sch_wm1p1|FAIL|property mismatch: w |FAIL|device MNB: W layout 0.3 vs schematic 0.2967" \
            "sch_lp1p1|FAIL|property mismatch: l |FAIL|device MNB: L layout 0.13 vs schematic 0.13143" \
            "sch_lm1p1|FAIL|property mismatch: l |FAIL|device MNB: L layout 0.13 vs schematic 0.12857" \
            "sch_wp0p9|PASS||FAIL|device MNB: W layout 0.3 vs schematic 0.3027" \
            "sch_wm0p9|PASS||FAIL|device MNB: W layout 0.3 vs schematic 0.2973" \
            "sch_lp0p9|PASS||FAIL|device MNB: L layout 0.13 vs schematic 0.13117" \
            "sch_lm0p9|PASS||FAIL|device MNB: L layout 0.13 vs schematic 0.12883" \
            "sch_swapab|FAIL|pin mismatch|FAIL|pin A of the layout is pin B of the schematic" \
            "sch_swappwr|FAIL|pin mismatch|FAIL|pin VDD of the layout is pin VSS of the schematic"; do
  IFS='|' read -r c nwant nwhy kwant kwhy <<<"$spec"
  cdl=$here/me_dand2_x1.$c.cdl
  [ -f "$cdl" ] || { echo "BAD  $c: no case file $cdl"; fails=$((fails+1)); continue; }
  name=$c
  case $c in sch_[wl][pm]*)  # the W or L of MNB before (ref.cdl) and after (the case), as written
    k=${c:4:1}
    was=$(mnb "$here/me_dand2_x1.ref.cdl" "$k"); now=$(mnb "$cdl" "$k")
    if [ -z "$was" ] || [ -z "$now" ] || [ "$was" = "$now" ]; then
      echo "BAD  $c: MNB $k not changed ('$was' -> '$now')"; fails=$((fails+1)); continue
    fi
    name="$c (MNB $k $was -> $now, $(awk -v a="${was%u}" -v b="${now%u}" 'BEGIN { printf "%+.3f %% of the drawn, %.3f %% of the mean", 100*(b-a)/a, 200*(b>a?b-a:a-b)/(a+b) }'))" ;;
  esac
  line=$("$root/scripts/lvs.sh" "$views/me_dand2_x1.lvs.spice" "$cdl" me_dand2_x1 "$out/netgen_$c" | tail -1)
  judge "netgen $name" "$nwant" "$nwhy" "$line"
  line=$(tclsh "$root/scripts/lvs_kit.tcl" "$views/me_dand2_x1.gds" "$cdl" me_dand2_x1 "$out/klvs_$c" | tail -1)
  judge "kit deck $name" "$kwant" "$kwhy" "$line"
done
[ $fails -eq 0 ] && echo "lvs self-test: all ok" || { echo "lvs self-test: $fails unexpected"; exit 1; }

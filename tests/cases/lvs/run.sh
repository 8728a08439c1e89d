#!/usr/bin/env bash
# LVS self-test: tests/cases/lvs/run.sh [OUTDIR]   (default run/lvs_selftest)
# Runs scripts/lvs.sh on each case against me_dand2_x1.ref.cdl and checks the verdict.
set -u
here=$(cd "$(dirname "$0")" && pwd); root=$(cd "$here/../../.." && pwd)
out=${1:-$root/run/lvs_selftest}
fails=0
for spec in good:PASS mform:PASS badw:FAIL keeperl:FAIL missing:FAIL swapab:FAIL; do
  c=${spec%%:*}; want=${spec##*:}
  line=$("$root/scripts/lvs.sh" "$here/me_dand2_x1.$c.spice" "$here/me_dand2_x1.ref.cdl" me_dand2_x1 "$out/$c" | tail -1)
  rc=$?
  got=FAIL; [ "${line#LVS PASS}" != "$line" ] && got=PASS
  if [ "$got" = "$want" ]; then echo "ok   $c: $line"; else echo "BAD  $c (want $want): $line"; fails=$((fails+1)); fi
done
[ $fails -eq 0 ] && echo "lvs self-test: all ok" || { echo "lvs self-test: $fails unexpected"; exit 1; }

#!/usr/bin/env bash
# lvs.sh LAYOUT_SPICE SCHEM_CDL CELL OUTDIR
# netgen LVS via scripts/lvs.tcl; writes OUTDIR/lvs.report and OUTDIR/lvs.log,
# exit 0 only on a clean unique match.  Last line: "LVS PASS CELL" / "LVS FAIL CELL: ...".
set -u
if [ $# -ne 4 ]; then echo "LVS FAIL ?: usage: scripts/lvs.sh LAYOUT_SPICE SCHEM_CDL CELL OUTDIR"; exit 2; fi
here=$(cd "$(dirname "$0")" && pwd)
export PDK=ihp-sg13g2
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
setup=${PDK_ROOT:-}/$PDK/libs.tech/netgen/$PDK"_setup.tcl"
if [ -z "${PDK_ROOT:-}" ] || [ ! -f "$setup" ]; then
  echo "LVS FAIL $3: nokit: no $PDK netgen setup under PDK_ROOT=${PDK_ROOT:-<unset>}"; exit 1
fi
command -v netgen >/dev/null || { echo "LVS FAIL $3: netgen not found in PATH"; exit 1; }
mkdir -p "$4" || { echo "LVS FAIL $3: cannot create $4"; exit 1; }
export LVS_LAYOUT=$1 LVS_SCHEM=$2 LVS_CELL=$3 LVS_OUTDIR=$4
netgen -batch source "$here/lvs.tcl" >"$4/lvs.log" 2>&1
rc=$?
last=$(grep -E '^LVS (PASS|FAIL) ' "$4/lvs.log" | tail -1)
if [ -z "$last" ]; then
  echo "LVS FAIL $3: netgen ended without a verdict (rc=$rc, see $4/lvs.log)"
  exit 1
fi
echo "$last"
case $last in "LVS PASS "*) [ $rc -eq 0 ] && exit 0 ;; esac
[ $rc -ne 0 ] && exit $rc || exit 1

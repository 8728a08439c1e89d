#!/usr/bin/env bash
# Installs what the project uses and the machine lacks (idempotent: nothing is installed
# when every tool is on PATH).  Debian packages by name; OpenROAD, OpenSTA,
# OpenROAD-flow-scripts and the kit are not Debian packages: their absence is reported
# by `make setup` (scripts/setup.tcl) with one line.
set -u
need=()
want() { command -v "$1" >/dev/null 2>&1 || need+=("$2"); }
want tclsh    tcl
want make     make
want git      git
want magic    magic
want netgen   netgen-lvs
want xschem   xschem
want klayout  klayout
want ngspice  ngspice
want iverilog iverilog
want vvp      iverilog
want yosys    yosys
want python3  python3
echo 'package require json' | tclsh >/dev/null 2>&1 || need+=(tcllib)
command -v taskset >/dev/null 2>&1 || need+=(util-linux)
# Python: the klayout module, which our scripts and the kit's run_drc.py/run_lvs.py import
py=${PYTHON_EXE:-$(command -v /opt/eda/bin/python3 || command -v python3)}
if [ -n "$py" ] && ! "$py" -c 'import klayout.db' >/dev/null 2>&1; then
  echo "install: PyPI klayout for $py"
  "$py" -m pip install -q klayout || { echo "error: install: pip could not install klayout for $py"; exit 1; }
fi
if [ ${#need[@]} -eq 0 ]; then
  echo "install: every tool is on PATH"
  exit 0
fi
pkgs=$(printf '%s\n' "${need[@]}" | sort -u | tr '\n' ' ')
echo "install: Debian packages $pkgs"
if [ "$(id -u)" -ne 0 ]; then echo "error: install: not root, cannot install $pkgs"; exit 1; fi
export DEBIAN_FRONTEND=noninteractive
apt-get update -qq && apt-get install -y -qq $pkgs || { echo "error: install: apt-get failed for $pkgs"; exit 1; }

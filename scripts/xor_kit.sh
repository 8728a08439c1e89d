#!/bin/sh
# Wrapper: scripts/xor_kit.sh OUR.gds CELLNAME [--out DIR]  (see scripts/xor_kit.py)
exec "${PYTHON_EXE:-python3}" "$(dirname "$0")/xor_kit.py" "$@"

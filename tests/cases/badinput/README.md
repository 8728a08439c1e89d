# Bad-input cases of make cell (tests/t8_badinput.tcl)

Each `NAME.case` breaks a copy of a committed cell, in t8's scratch copy of the tree
(`run/tests/badinput/`), as the new cell `me_NAME_x1` (its .mag, the same schematic and
a line in the copy's `cells/LIST`).  `make cell C=me_NAME_x1` must fail with exactly one
line, `error: WANT` (a glob; `%C` is the new cell's name), and change no file of the tree.

The file is a Tcl dict (`#` lines are comments) with the keys:

- `cell` the committed cell to copy
- `edit` edits of its .mag, applied in order, each a Tcl list:
  `truncate N` keep the first N lines; `sub RE TEXT` regsub on the first line matching RE;
  `delete RE N` delete the first line matching RE and the N-1 lines after it
- `registry` (optional) a dict that replaces entries of the cell's `cells/LIST` dict
- `env` (optional) a dict of environment variables set for the `make cell` run
- `want` the error line after `error: `

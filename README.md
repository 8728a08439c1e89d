# merit-carry

A small cell library for IHP SG13G2 (the open kit, `sg13_lv` devices) and, later, a test
die that puts the compound-domino (CDL) radix-4 prefix modules of Perri and Corsonello
beside their conventional domino versions (`../shared/refs/`).  Today the library holds
one cell, `me_dand2_x1` (footed domino AND2 with keeper), taken through every sign-off
step; the figures not met yet are listed in [UNMET.md](UNMET.md).

## Quick start (fresh machine)

Set up and run the main job (build, check and characterise every cell):

    make setup lib

Run the tests:

    make test

Both use the tools on PATH (magic, netgen, xschem, klayout, ngspice, iverilog, openroad,
yosys, OpenROAD-flow-scripts in `$FLOW_HOME`) and the kit in `$PDK_ROOT/ihp-sg13g2`
(`PDK_ROOT` defaults to `/opt/pdk`; the Makefile sets `PDK=ihp-sg13g2`, whatever the
machine's default).  `make setup` checks for them and stops with one line naming what
is missing (`nokit` for the kit).

## Everyday commands

| command | what it does | output |
|---|---|---|
| `make cell C=me_dand2_x1` | Magic (batch, kit tech) reads `cells/C.mag`, runs Magic DRC, writes GDS (plus the pSD bands of `tech/params.tcl`), LEF, the LVS netlist (`ext2spice lvs`), the extracted netlist with C and with R+C (`extresist`), and the CDL of the xschem schematic | `run/C/` |
| `make check C=me_dand2_x1` | kit KLayout DRC (`run_drc.py --no_density`, maximal rule set) on the cell and on its abutment array (beside itself, mirrored, rotated, stacked, and beside kit cells in both rows it spans), then netgen LVS against the schematic; a property error fails like a topology error (runs `make cell` first when run/C/ is missing or older than the sources) | `run/C/check/` |
| `tclsh char/run.tcl C -corners tt,ss` | one ngspice session per corner on the extracted netlist: every input vector against `cells/C.v`, then Liberty per corner and Verilog with specify (`char/README.md`); builds the cell's views first when missing or stale | `run/C/char/` |
| `make release C=me_dand2_x1` | copies the regenerated LEF, Liberty and Verilog into `lef/`, `lib/`, `verilog/` (the committed views) | |
| `make block TREE=spine` | the spine block through OpenROAD-flow-scripts (committed LEF and Liberty; GDS and CDL from `make cell`, run first when missing or stale), then `make block_signoff TREE=spine` for placement, STA, DRC and LVS of the routed block (`blocks/README.md`) | `run/block/spine/` |
| `make test` | the test suite | `run/tests/` |

Corners: tt = `mos_tt` 1.20 V 25 C, ss = `mos_ss` 1.08 V 125 C.

## Layout

- `tech/` the conventions, written once: `params.tcl` (numbers every script reads),
  `README.md` (what they mean), `me_site.lef` (our double-height site).
- `cells/` hand-placed Magic layouts (`.mag`), Verilog models, `LIST` (the library).
- `schematics/` xschem schematics, sizing notes and the keeper sizing bench.
- `char/` characterisation; `scripts/` the view, check and report scripts;
  `blocks/` test blocks for OpenROAD-flow-scripts.
- `lef/`, `lib/`, `verilog/` committed views; `reports/` one short report per cell.
- `tests/` the suite; `tests/cases/` inputs the project wrote, `tests/fixtures/` inputs
  taken from elsewhere (none yet).
- `run/` everything generated (git-ignored): GDS, extraction, logs, flow results.

## Tests

`make test` runs `tests/run.tcl`, which ends with `N passed, N failed`:

1. `t1_cell` every cell rebuilt from source; DRC 0 on cell and abutment array; LVS match.
2. `t2_func` post-extraction function for all vectors at tt and ss.
3. `t3_views` committed LEF equals the regenerated one and its pins sit on the GDS
   shapes; committed Liberty within 1 % (or 0.5 ps) of the regenerated one; specify
   delays equal the Liberty's; one arc re-simulated within 5 % or 2 ps.
4. `t4_xor` no kit cell reproduced (KLayout XOR of Activ, GatPoly, Metal1 per half-row,
   both orientations).
5. `t5_block` the routed spine block: OpenSTA reads our Liberty without error, merged
   GDS DRC 0, KLayout LVS match.
6. `t6_faults` planted faults, each of which must fail its check.
7. `t7_nokit` with `PDK_ROOT` at an empty folder every stage stops with one `nokit` line
   and the suite fails.
8. `t8_badinput` an unknown cell, a missing `.mag`, a missing schematic: one clear
   error line each, committed files untouched.

`.ci/run` prints UNMET.md and runs the command under "Run the tests:" above.

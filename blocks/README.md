# blocks/: place-and-route test blocks with our cells

A block is a small Verilog design in `blocks/<TREE>/` that instantiates our cells by hand
and goes through OpenROAD-flow-scripts (platform ihp-sg13g2) and the kit's sign-off decks.
The rules live in `blocks/block.mk` (included by the top Makefile).

## spine
`blocks/spine/spine.v`: 8 inputs launched by kit flops (sg13g2_dfrbpq_1, falling edge),
4 x `me_dand2_x1` (level 1) on their outputs, 2 x `me_dand2_x1` (level 2), 2 outputs
captured by kit flops on the falling edge. All domino CLK pins are on `clk` (evaluate
while high). Clock 5 ns (`constraint.sdc`), die 100 x 96 um (the platform PDN's TopMetal
ring and straps need > 53.6 um of core), OR_SEED = MC(or_seed) = 42, 4 cores.

## Commands (all from the repo root)
| command | what it does | time (8-core machine) |
| --- | --- | --- |
| `make block TREE=spine` | fresh run in `run/block/spine/` (ORFS WORK_HOME, results/, logs/, objects/, reports/ inside): gathers the views (runs `make cell` first when a cell's views are missing or stale), synth .. finish | 1-2 min |
| `make block_check TREE=spine` | placement/PDN check of the final DEF (below) | 2 s |
| `make block_sta TREE=spine` | sign-off STA -> `run/block/spine/sta.rpt` | 1 s |
| `make block_drc TREE=spine` | kit KLayout DRC on 6_final.gds -> `run/block/spine/drc/` | 60-85 s |
| `make block_lvs TREE=spine` | write_cdl + kit KLayout LVS -> `run/block/spine/lvs/` | 5 s |
| `make block_signoff TREE=spine` | the four checks above | 1.5 min |
| `make block_orfs TREE=spine T=<target>` | any ORFS target in the block's folder (e.g. `gui_final`) | |

Each sign-off step prints one `PASS ...`/`FAIL ...` line and exits non-zero on failure; the
scripts can also be called directly: `scripts/block_{sta,drc,lvs}.sh RUN_DIR TREE`.
`BLOCK_RUN=<dir>` moves the run folder (one job per folder); `BLOCK_CORES` (default 4).

## Where the cell views come from
`scripts/block_views.sh` copies them into `run/block/<TREE>/views/` (the flow and the checks
read only that folder; `views/SOURCES.txt` says what was used): LEF `lef/<c>.lef` and
Liberty `lib/<c>_tt.lib` (committed, `make release`), GDS and CDL `run/<c>/<c>.{gds,cdl}`
(`make cell C=<c>`).  A missing view stops the block with one `error:` line.

Flow settings (blocks/spine/config.mk): `ADDITIONAL_LEFS` = me_site.lef + cell LEF,
`ADDITIONAL_TYP_LIBS` (this platform builds LIB_FILES from the typ list;
ADDITIONAL_LIBS is not used), `ADDITIONAL_GDS`, `ADDITIONAL_SITES=me_site`. Our cells are
in DONT_USE_CELLS so neither ABC nor the resizer picks them; synthesis sees them only as
Liberty black boxes, so the hand instances stay. No instance dont_touch in P&R: it makes
global_connect skip the VDD/VSS pins and CTS fail to drive the domino CLK pins (ODB-0370);
block_check verifies the instances instead. FILL_CELLS = fill cells only (decaps next to
our cells break M1.b).

## What each step checks
* **flow**: `make finish` succeeded and 6_final.gds exists.
* **block_check** (`scripts/block_check.tcl`, openroad on 6_final.def): every `me_*` instance
  of the block Verilog is in the final DEF with its master and all pins connected; the
  master is SITE me_site, 2 kit rows high, with full-width Metal1 VSS rails at both edges
  and VDD in the middle; every me_site row and every instance bottom is on an even kit row
  (a VSS rail; ORFS row 0 is N with VSS at the bottom); the PDN Metal1 follow-pins of
  VSS/VDD/VSS cover the cell's bottom/middle/top edges over its width; VDD/VSS pins on
  nets VDD/VSS; `check_power_grid` on VDD and VSS. R0 and MX placements are both legal
  (the frame is symmetric: VSS-VDD-VSS), and detailed placement uses both.
* **block_sta** (`scripts/block_sta.{sh,tcl}`, OpenSTA, typ Liberty + our Liberty, final
  netlist, SDC and SPEF): the max and min path through every domino output, the worst
  max/min path into every register data pin (the falling-edge captures: OpenSTA names the
  inverted clock `clk'` rise), max slew/cap violators, `check_setup -verbose`. Fails on
  any error, any warning while reading our Liberty or naming our cells, a domino output
  without a constrained max or min path, negative slack, or any check_setup finding
  (unclocked registers, unconstrained endpoints, missing I/O delays, loops).
* **block_drc** (`scripts/block_drc.sh`): `run_drc.py --no_density --mp=2 --density_thr=2`
  with the maximal rule set (no --disable_extra_rules); errors counted from the .lyrdb
  (`scripts/block_lyrdb_count.py`, per-rule counts in `drc/count.txt`), 0 required. The
  flow's GDS here has Metal pins on datatype 2 (the deck's pin layer), so no datatype copy
  is needed.
* **block_lvs** (`scripts/block_lvs.sh`, `scripts/block_cdl.tcl`): openroad
  `write_cdl -include_fillers` with the kit CDL and our cell CDL as masters (write_cdl
  writes only the top subcircuit, so the masters are appended to form `lvs/<tree>.cdl`);
  `run_lvs.py --run_mode=deep`; PASS on "Netlists match". Nothing is black-boxed: our
  cells are compared down to transistors. `lvs/xref.txt` lists the per-circuit result
  (`scripts/block_lvsdb.py`).

## Results (spine, real me_dand2_x1 views, 8-core machine)
flow 60-100 s (100 s beside other jobs, from a fresh clone with the cell built first); block_check PASS; block_sta PASS (worst max slack 1.548 ns, worst min slack
0.095 ns); block_drc PASS, 0 errors (62-82 s); block_lvs PASS (5-7 s). Total 2-3 min.
Note: the worst hold path is a domino output captured by a flop on the same falling edge
that precharges the gate (u_l2_*/CLK fall -> X fall -> q flop D, +0.095 ns): a real
race of this clocking scheme, covered by the Liberty CLK falling_edge arc; it depends on
the clock skew that CTS leaves between the domino CLK pins and the capture flops.

# blocks/: place-and-route test blocks with our cells

A block is a small Verilog design in `blocks/<TREE>/` that instantiates our cells by hand
and goes through OpenROAD-flow-scripts (platform ihp-sg13g2) and the kit's sign-off decks.
The rules live in `blocks/block.mk` (included by the top Makefile).

## spine
`blocks/spine/spine.v` uses every cell of the library (`blocks/spine/cells.txt`; t5 checks
that it lists every cell of `cells/LIST`): 16 inputs launched by kit flops (falling edge);
8 of them into 4 x `me_dand2_x1` (level 1), then 2 x `me_dand2_x1` (level 2), 2 outputs;
the other 8 into `me_g1new_x1` (A0..A3 = d[11:8], B0..B3 = d[15:12]), whose GG and GP are
captured and also drive a `me_dand2_x1` (`u_gg`: a CDL output into a domino input), a
fifth output.  Every output is captured by a kit flop on the falling edge.  All domino
CLK pins are on `clk` (evaluate while high). Constraints from the block's spec (below; clock 5 ns), die 100 x 96 um (the
platform PDN's TopMetal ring and straps need > 53.6 um of core, as found at commit 7a17965,
2026-12-16), OR_SEED = MC(or_seed) = 42.

## The spec: one source of the timing numbers
`blocks/<TREE>/spec.tcl` (one `set SPEC(key) value` a line, ns and pF) states: the clock
and its period, the clock uncertainty for setup and for hold, the I/O delays and the clock
edge they refer to (every input but the clock, every output), the driving cell and pin of
the inputs, the output load, max transition and max capacitance on the design, the flat
derates (early and late on cell and on net delays, data and clock paths; the setup/hold
checks are not derated) and the sign-off corners with their corner-RC pairs.  Nothing
else carries a number: `constraint.sdc` sources the spec (`$BLOCK_SRC/spec.tcl`) and
`config.mk` takes ABC's clock period, driving cell and load from it (instead of the
platform's defaults, buf_4 and 6 fF).

Corner-RC pairs of spine (values as in the spec):
| corner | MOS (tech/params.tcl) | kit Liberty ($PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib) | our Liberty | RC |
| --- | --- | --- | --- | --- |
| tt | mos_tt 1.20 V 25 C | sg13g2_stdcell_typ_1p20V_25C.lib | lib/<cell>_tt.lib, each cell of cells.txt | nom |
| ss | mos_ss 1.08 V 125 C | sg13g2_stdcell_slow_1p08V_125C.lib | lib/<cell>_ss.lib, each cell of cells.txt | nom |

The ihp-sg13g2 platform ships one RC set: the OpenRCX rules
`$FLOW_HOME/platforms/ihp-sg13g2/rcx_patterns.rules` (RCX_RULES, one model, index 0),
byte for byte the kit's `libs.tech/librelane/openrcx/IHP_rcx_patterns.rules` (its "nom").
The flow extracts the routed block with it (`results/6_final.spef`); both corners read
that SPEF.  P&R itself runs at tt only, on the platform's copy of the kit typ Liberty
(revision 0.1.3; the sign-off reads the kit's own files under PDK_ROOT, revision 0.1.4,
whose tables differ in the last digits).  The derates (+-5 % on cells and nets) are
judgement values (the kit has no OCV data; the net derate stands in for the RC corners
the platform lacks).

## Commands (all from the repo root)
| command | what it does | time (wall; the run is named below the table) |
| --- | --- | --- |
| `make block TREE=spine` | fresh run in `run/block/spine/` (ORFS WORK_HOME, results/, logs/, objects/, reports/ inside): gathers the views (runs `make cell` first when a cell's views are missing or stale), synth .. finish | 81 s |
| `make block_check TREE=spine` | placement/PDN check of the final DEF (below) | 0.2 s |
| `make block_sta TREE=spine` | sign-off STA at every corner of the spec -> `run/block/spine/sta.rpt` (summary), `sta_<corner>.rpt` | 0.7 s |
| `make block_spec TREE=spine` | what the flow and the STA used against the spec (after block_sta) -> `run/block/spine/spec/` | 0.02 s |
| `make block_drc TREE=spine` | kit KLayout DRC on 6_final.gds -> `run/block/spine/drc/` | 42 s |
| `make block_lvs TREE=spine` | write_cdl + kit KLayout LVS -> `run/block/spine/lvs/` | 10 s |
| `make block_signoff TREE=spine` | the five checks above | 53 s |
| `make block_orfs TREE=spine T=<target>` | any ORFS target in the block's folder (e.g. `gui_final`) | |

The times: one run of each command, in the order of the table, on a work tree of commit
50f4927 after `make setup` and `make cell` of both cells, on this workplace's 8-core AMD
EPYC (Debian 13) with `taskset -c 6,7` and `MC_JOBS=2`, other jobs on the other cores,
2026-12-18; CPU (user + sys of everything the command started): `make block` 112 s,
`block_drc` 42 s, `block_lvs` 10 s, `block_signoff` 53 s, each of the others under 1 s.

Each sign-off step prints one `PASS ...`/`FAIL ...` line and exits non-zero on failure; the
scripts can also be called directly: `scripts/block_{sta,drc,lvs}.sh RUN_DIR TREE`,
`tclsh scripts/block_spec.tcl RUN_DIR TREE`.
`BLOCK_RUN=<dir>` moves the run folder (one job per folder); `BLOCK_CORES` (default `MC_JOBS`, else `nproc`).

## Where the cell views come from
`scripts/block_views.sh` copies them into `run/block/<TREE>/views/` (the flow and the checks
read only that folder; `views/SOURCES.txt` says what was used): LEF `lef/<c>.lef` and
Liberty `lib/<c>_tt.lib` (committed, `make release`), GDS and CDL `run/<c>/<c>.{gds,cdl}`
(`make cell C=<c>`); `blocks/block.mk` adds the Liberty of the spec's other sign-off
corners (`lib/<c>_ss.lib`).  A missing view stops the block with one `error:` line.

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
* **block_sta** (`scripts/block_sta.{sh,tcl}`, one OpenSTA session per corner of the spec:
  the corner's kit Liberty and our Liberty, final netlist, the flow's 6_final.sdc and
  SPEF): the max and min path through every output of every domino cell (its output
  pins from the registry `cells/LIST`, read with `scripts/common.tcl`'s `cell_info`:
  X of me_dand2_x1, GG and GP of me_g1new_x1), the precharge race (below),
  the worst max/min path into every register data pin (the falling-edge captures:
  OpenSTA names the inverted clock `clk'` rise), max slew/cap violators,
  `check_setup -verbose`, and the shortest period that passes setup and hold (bisection
  to MC(block_period_step), every other constraint as in the spec). A corner fails on
  any error, any warning while reading our Liberty or naming our cells, a domino output
  without a constrained max or min path, a negative setup, hold or precharge race slack
  (judged unrounded from the session's `STA_SLACK` lines, so -0.0004 ns fails though the
  table shows -0.000; the reason names the kind: "negative setup slack ...", "negative
  hold slack ...", "negative precharge race slack ..."; a race path is a hold path, so a
  negative race names hold too), a slack missing, repeated or not a number in the log, no
  race path at all, a driven net the SPEF leaves without parasitics, a report without
  its check_setup section or summary, a slew or capacitance
  violation, or any check_setup finding (unclocked registers, unconstrained endpoints,
  missing I/O delays, loops); the line names the corner with its numbers.  Each session
  also writes what it used (`sta_<c>.sdc` by write_sdc, `sta_<c>.readback`).
  The precharge race: a domino output falls at the CLK falling edge (precharge) while the
  capturing flop samples it on that same edge; its margin is the worst hold slack of the
  paths domino CLK fall -> output fall -> capture.  It does not depend on the period.
* **block_spec** (`scripts/block_spec.tcl`, tclsh): reads back what was really used and
  compares every value with the spec (numbers within MC(block_spec_tol) = 1e-6 relative;
  names exactly; anything read back that the spec does not name fails too): ABC's
  period, driving cell and load (`results/clock_period.txt`, `objects/abc.constr`); the
  SDC the flow wrote (`6_final.sdc`: clock, period, uncertainties, every port's I/O delay,
  edge and clock, driving cell and pin, load, max transition and capacitance, derates);
  the same from each STA session's write_sdc; and queried in each session: the clock
  period, the uncertainty the worst setup and hold paths apply, the limits the slew and
  capacitance checks apply, the Liberty libraries loaded (name, file, nominal V and T
  against MC(corner,<c>)), the SPEF read (the flow's, every driven net annotated) and
  the rules and model it was extracted with (flow log, RCX-0435/0431; the rules file
  must equal the kit's).  `spec/readback.txt` holds the read-back, `spec/mismatches.txt`
  the differences.  `-case FILE` applies a planted fault (tests/cases/blockspec/) to a
  copy of the read-back and runs the same comparison.
* **block_drc** (`scripts/block_drc.sh`): the project's one kit DRC call,
  `scripts/drc.tcl` (`run_drc.py --no_density`, one worker: the call of `make check` and
  `make libcheck`, whose rule groups t1 and t6 show by planted cases just past and just
  inside a rule of each group; README.md, "What the kit DRC call runs"), on the merged
  GDS; errors counted from the .lyrdb reports (per-rule counts in `drc/drc.report`),
  0 required.  The flow's GDS here has Metal pins on datatype 2 (the deck's pin layer),
  so no datatype copy is needed.
* **block_lvs** (`scripts/block_lvs.sh`, `scripts/block_cdl.tcl`): openroad
  `write_cdl -include_fillers` with the kit CDL and our cell CDL as masters (write_cdl
  writes only the top subcircuit, so the masters are appended to form `lvs/<tree>.cdl`);
  `run_lvs.py --run_mode=deep`; PASS on "Netlists match". Nothing is black-boxed: our
  cells are compared down to transistors. `lvs/xref.txt` lists the per-circuit result
  (`scripts/block_lvsdb.py`).

## Results (spine: me_dand2_x1 and me_g1new_x1, real views)
Sign-off STA with the spec (period 5 ns, derates +-5 %, max_capacitance 0.07 pF: below
GP's ss max_capacitance of 0.0713 pF), slacks in ns (`make block` and `make block_sta`
in t5 of the CI run of commit 94ddbb6, a fresh clone on 8 cores, 2026-12-17; the same
numbers from the run of commit 50f4927 named under the command table, AMD EPYC, 2 cores,
2026-12-18):

| corner | worst setup | worst hold | precharge race | shortest passing period |
| --- | --- | --- | --- | --- |
| tt | 1.365 | 0.072 | 0.072 | 2.270 |
| ss | 0.690 | 0.151 | 0.151 | 3.620 |

Both corners pass at 5 ns.  The worst setup path at both corners is the half-cycle
evaluate path from me_g1new_x1 (u_g1 CLK rise -> GG rise, 0.344 ns at tt into 6 fF) into
me_dand2_x1's A (u_gg, setup_falling against its CLK fall: 0.728 ns at tt; both from
`run/block/spine/sta_tt.rpt` of the run of 50f4927), which sets the shortest period.  me_g1new_x1's CLK pin reaches down to y 1.96 so that the detailed
router finds an access point clear of the cell's CLK Metal2 jumper (with the pin ending
at y 2.32 it found none: DRT-0073, commit 98ec324, 2026-12-17).
block_spec: 381 values read back, all equal the spec (`make block_spec`, the run of 50f4927).

Before me_g1new_x1 joined (me_dand2_x1 only; commit a0b01e3, an earlier session's 8-core
machine, 2026-12-16): tt setup 1.487, hold 0.091, race 0.091, period 2.026; ss 0.876,
0.178, 0.178, 3.249; 223 values read back.

Earlier (before the spec; typ only, no derates; commits eb6fc7d (slacks) and c2c6de6
(times), an earlier session's 8-core machine, 2026-12-16; that block and machine are
gone, so these times do not hold for today's, above):
flow 60-100 s (100 s beside other jobs, from a fresh clone with the cell built first); block_check PASS; block_sta PASS (worst max slack 1.548 ns, worst min slack
0.095 ns); block_drc PASS, 0 errors (62-82 s); block_lvs PASS (5-7 s). Total 2-3 min.
Note: the worst hold path is a domino output captured by a flop on the same falling edge
that precharges the gate (u_l2_*/CLK fall -> X fall -> q flop D, +0.095 ns): a real
race of this clocking scheme, covered by the Liberty CLK falling_edge arc; it depends on
the clock skew that CTS leaves between the domino CLK pins and the capture flops.

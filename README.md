# merit-carry

A small cell library for IHP SG13G2 (the open kit, `sg13_lv` devices) and, later, a test
die that puts the compound-domino (CDL) radix-4 prefix modules of Perri and Corsonello
beside their conventional domino versions (`../shared/refs/`).  Today the library holds
two cells: `me_dand2_x1` (footed domino AND2 with keeper), taken through every sign-off
step, and `me_g1new_x1`, the paper's Group1_new (CDL: four footed dynamic nodes read by a
static NOR2 and AOI21; GG and GP of equations (1)-(2); no keepers, so the modules need a
clock of 2.5 MHz or faster: `schematics/me_g1new_x1.md`), drawn, DRC and LVS clean, checked
against the paper's equations, its faults caught, characterised, its Liberty passing the
independent bench, routed in the test block, and reported beside its static equivalent
(`reports/me_g1new_x1.md`).  The figures not met yet are listed in [UNMET.md](UNMET.md).

## Quick start (fresh machine)

Set up and run the main job (build, check and characterise every cell; 8908 s wall
(2 h 28 min), 17541 CPU-s on 2 cores of machine X of "Times", nearly all of it me_g1new_x1's full
characterisation, one core a corner: UNMET.md row 12; the run is named under "Times"):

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
| `make check C=me_dand2_x1` | ONE kit KLayout DRC run (`scripts/drc.tcl`: `run_drc.py --no_density`, so every rule group the kit's runner has on by default but density, and not antenna, which it leaves off: "What the kit DRC call runs" below; one worker) on one GDS (`scripts/libdrc.py`) holding the cell alone, beside itself in every orientation (R0 MX MY R180) in rows stacked at the 7.56 um pitch on shared VSS rails, on top of itself, between kit cells (tie, decap, fill, antenna, flop, latch, logic) in both kit rows it spans, and a kit-only control region; each error is named by the placements it touches; then LVS against the schematic twice: netgen with the kit setup (1 % on w and l; a property error fails like a topology error) and the kit's KLayout deck (`run_lvs.py --run_mode=deep`, strict about top-level ports, verdict read from its log and `.lvsdb`, `scripts/lvs_kit.tcl`); both also compare the port order of the cell's `.subckt` line with the interface of `cells/LIST` (data inputs in registry order, clock, outputs in registry order, power, ground): netgen in the layout netlist and the CDL, the kit deck in the CDL (the GDS holds no order), failing with one line naming the cell, the file and the ports (`LVS FAIL C: port order of .subckt C in F: A1 and A0 exchanged (...)`); runs `make cell` first when run/C/ is missing or older than `cells/C.mag`, `schematics/C.sch` or `schematics/C.sym` | `run/C/check/` |
| `make libcheck` | the same for the whole library in one DRC start-up (the same call and rule groups): every cell beside every other cell in every orientation (a configuration and its mirror image once: 4N^2+2N side-by-side and 8N^2+2N stacked abutments), then both LVS per cell, beside the DRC run (time: "Times" below) | `run/libcheck/` |
| `tclsh char/run.tcl C -corners tt,ss ?-points all\|spec\|replay?` | one ngspice session per corner on the C-only extracted netlist (`run/C/C.cap.spice`): every input vector against `cells/C.v`, then Liberty per corner (every table the worst over its vector set), the record of worst members beside it (`C_<corner>.worst`: the member that gave each value) and Verilog with specify; OpenSTA and Yosys read the Liberty without warning (`char/README.md`, which is also the contract of what each entry means); `-points replay` simulates every point of every table again on the member the committed record (`lib/C_<corner>.worst`) names, for comparison with the committed Liberty; builds the cell's views first when missing or stale | `run/C/char/` |
| `tclsh bench/run.tcl C -corners tt,ss ?-points all\|spec?` | the independent bench: its own decks and measurements re-simulate every Liberty entry kind at the corners and middle of every table and the specify point (`-points spec`: the specify point and the 1 fF report load alone), each over its full vector set, and compare with `lib/C_<corner>.lib` (`bench/README.md`); a corner runs as parts (timing points, pin capacitance, leakage, setup/hold points, max_capacitance loads), MC_JOBS at a time | `run/C/bench/` |
| `make func C=me_g1new_x1` | `tclsh func/run.tcl C -corners tt,ss`: the extraction on every input vector (each also after the all-ones vector), inputs changing in precharge as flops drive them, against the paper's equations computed by the check itself (`func/equations.tcl`), with a glitch limit (0.3 VDD) and supply-current limits in every precharge and evaluate phase (`func/README.md`) | `run/C/func/` |
| `tclsh scripts/vmodel.tcl C verilog/C.v ?-source S.v? ?-out D?` | the delivered Verilog model: `structure` (the file is `cells/C.v`, or S.v, plus exactly `char/run.tcl`'s header line and specify block, byte for byte) and `simulation` (the file under `iverilog -gspecify`, every input vector through CLK low, inputs set, CLK high, CLK low: every output 0 in precharge, the paper's equations in evaluate, rising only in evaluate and falling only in precharge); one line each, then `VMODEL PASS` or `VMODEL FAIL` naming the file and the first difference (the line, or the vector and output) | `run/C/vmodel/` |
| `tclsh schematics/sizing/me_g1new_x1_hold.tcl ?-netlist F? ?-out D? ?-judge D?` | the hold bench behind the keeperless decision: every vector held for `MC(hold_eval_ns)` of evaluate at ss and at tt 125 C, every held dynamic node >= 0.8 VDD, every low output <= 0.1 VDD; `-judge D` gives the verdict on the levels in `D/<condition>/ngspice.log` without simulating | `run/sizing/` |
| `make release C=me_dand2_x1` | copies the regenerated LEF, Liberty with its record of worst members (the corners of `MC(corners)`, each only if its header names its corner, only from a full characterisation (not `-points spec` or `replay`) whose netlist signature, and its record's, is that of `run/C/C.cap.spice` as it is now, and only when the independent bench passes it at every point it checks, `-points all`) and Verilog (only with specify delays from `MC(spec_corner)`, tt, and only when `scripts/vmodel.tcl` passes it: `cells/C.v` plus char's header and specify block, computing the paper's equations on every vector) into `lef/`, `lib/`, `verilog/` (the committed views); refuses with one line otherwise | |
| `make report C=me_g1new_x1` | `reports/C.md` and `.png`: size, devices, longest series stack, the dynamic nodes with their stacks and feet (`scripts/stack.tcl`), DRC and LVS verdicts, CLK->output delays and leakage from the committed Liberty (at the specify point and the 1 fF grid load), CLK->output delays at 5 fF (off the grid: its own simulation of the contract, worst over the full vector sets), energy per cycle (mean and worst vector, its own simulation), and for a module the same function synthesised by Yosys onto sg13g2_stdcell (`ref/`: area, OpenSTA delay) (needs `make check` first) | `reports/` |
| `make lib` | `make cell`, `make check` and `char/run.tcl` for every cell of `cells/LIST` | `run/` |
| `make block TREE=spine` | the spine block through OpenROAD-flow-scripts (committed LEF and Liberty; GDS and CDL from `make cell`, run first when missing or stale): synthesis to the routed GDS, with the constraints of `blocks/spine/spec.tcl` | `run/block/spine/` |
| `make block_signoff TREE=spine` | after `make block`: placement check, sign-off STA at tt and ss (worst slacks, the precharge race, the shortest passing period), the spec read back from what the flow and STA used, kit DRC of the merged GDS and kit KLayout LVS (`blocks/README.md`) | `run/block/spine/` |
| `make test` | the test suite | `run/tests/` |
| `make die`, `make corners`, `make block TREE=bk32` | not built yet: one line naming their row in UNMET.md | |

Times, each from the run named beside it, on one of two machines of this workplace:
**X**, an 8-core Intel Xeon @ 2.00 GHz (Debian; runs of 2026-12-17), and **E**, an 8-core
AMD EPYC (Debian 13; runs of 2026-12-18); "2 cores" = `taskset` to two of them with
`MC_JOBS=2`, "4 cores" likewise; CPU = user + sys of everything the command started.
X is slower than the machine the figures of earlier notes came from (me_dand2_x1's
characterisation: 83 CPU-s a corner on X against 44-45 there, commit 98ec324 of
2026-12-17), so those figures are gone.  One figure a command in this table: where a
command was timed again, the older figure is gone (other docs give runs of their own, each
named).

| command | wall | CPU | run |
|---|---|---|---|
| `make setup lib` (every cell: views, check, libcheck, full characterisation) | 8908 s | 17541 s | X, fresh clone of commit 529170a, 2 cores, empty HOME |
| of which `make cell` | 3 s a cell | | the same run |
| of which `char/run.tcl me_dand2_x1 -corners tt,ss` | 84 s | ngspice 83.2 (tt) + 82.0 (ss) | the same run |
| of which `char/run.tcl me_g1new_x1 -corners tt,ss` (full) | 8740 s | ngspice 8656 (tt) + 8556 (ss) | the same run |
| `char/run.tcl me_g1new_x1 -points replay -record run/me_g1new_x1/char` | 2100 s (both corners, one core each) | ngspice 2045 (tt) + 1949 (ss) | X, work tree of commit 7d36b48, 2 cores, on the record of the run above: every number within 1 % of that run's Liberty |
| `make release C=me_dand2_x1` (its bench `-points all`) | 35 s | 128 s | X, work tree of commit b1dcbd7, 4 cores |
| `make release C=me_g1new_x1` (its bench `-points all`) | 2920 s (bench 2916 s: BENCH PASS, 1066 entries a corner) | 16683 s | X, work tree of commit 7d36b48, 6 cores (`MC_JOBS=6`) |
| `make check C=me_dand2_x1` / `C=me_g1new_x1` | 21.0 s / 21.8 s | 24.4 s / 25.5 s | E, work tree of commit 6b0ad95, 2 cores (`taskset -c 6,7`), other jobs on the other six |
| `make libcheck` | 34.0 s: its one kit DRC run 34 s, beside it the LVS of me_dand2_x1 4 s and of me_g1new_x1 9 s (netgen and kit deck each) | 41.7 s | E, work tree of commit 6b0ad95, 2 cores (`taskset -c 4,5`), other jobs on the other six |
| `tclsh schematics/sizing/me_g1new_x1_hold.tcl -netlist run/me_g1new_x1/me_g1new_x1.cap.spice` | 31 s | 31 s | E, work tree of commit 6b0ad95, 2 cores (`taskset -c 6,7`), other jobs on the other six |
| `make block TREE=spine` + `make block_signoff TREE=spine` + t5's cases (`tests/run.tcl -only t5`) | 259 s | 322 s | X, work tree of commit b870939, 2 cores |
| `.ci/run` (`make test`: 13 passed, 0 failed; t10 2535 s of it, t2 1954 s (side by side), t6 360 s, t12 285 s) | 2943 s | 5531 s | E, fresh clone of commit 7e7b9c4 with a copy of ../shared beside it, CI=true, empty HOME, 2 cores (`taskset -c 0,1`, so `MC_JOBS=2`): within the 60 minutes of the rule (the earlier run of commit 94ddbb6 on 8 cores of X, 2610 s and 12077 CPU-s, would have needed over 100 minutes on 2 cores of X) |

Cores: `MC_JOBS` (environment; default `nproc`) is the most processes one stage runs at
once: `char/run.tcl` simulates at most MC_JOBS corners at a time, `bench/run.tcl` at
most MC_JOBS parts (of every corner together),
`tests/run.tcl` runs at most MC_JOBS tests at a time and passes MC_JOBS on, `make block`
gives the flow `NUM_CORES=$MC_JOBS`, and the kit DRC takes at most MC_JOBS workers.
Anything but a positive integer stops with one `error:` line.  Long stages print one
progress line as each part ends, with its elapsed seconds (`char: C tt done in N s`,
`tests: t2_func ended at N s`).

Corners: tt = `mos_tt` 1.20 V 25 C, ss = `mos_ss` 1.08 V 125 C (the default and released
set, `MC(corners)`); ff, sf and fs are known to char and bench too.  `PDK_ROOT` unset
means `/opt/pdk` everywhere; `make ... PDK=nokit` (any PDK but ihp-sg13g2 on the command
line) stops with one `nokit` line.

### What the kit DRC call runs

`scripts/drc.tcl`, the one kit DRC call of `make check`, `make libcheck` and the suite,
starts the kit's `run_drc.py` with `--no_density` and switches nothing else off (one
worker, `MC(drc_threads)`).  So it runs these rule groups, each shown by a planted case
just past one of its rules (must fail naming that rule on the planted shapes) and one just
inside it (must give 0 errors) in the same DRC run as the library (Tests, item 1;
`tests/cases/drc/groups.tcl`, on a renamed copy of me_dand2_x1, shapes in its empty upper
half-row or, for TopMetal2, over and above it); item 6 adds each flag in turn to a patched
copy of the call and the suite must fail:

| rule group | in the kit (`libs.tech/klayout/tech/drc/`) | flag that drops it | case past (FAIL) / inside (PASS) |
|---|---|---|---|
| front end (FEOL): NWell, PWell block, nBuLay, Activ, ThickGateOx, GatPoly, pSD, Cont, ContBar, npn substrate tie, Schottky diode, latch-up, Activ and GatPoly fillers | `rule_decks/feol/` in `ihp-sg13g2.drc` | `--no_feol` | Gat.a: GatPoly 0.125 / 0.130 wide; c-feol (issue 30): Gat.b, two GatPoly boxes 0.175 / 0.180 apart |
| back end (BEOL): Metal1 to TopMetal2, vias, passivation, pads, seal ring, MIM, metal slits, LBE | `rule_decks/beol/` | `--no_beol` | M2.b: Metal2 gap 0.205 / 0.210 |
| forbidden layers | `rule_decks/forbidden/` | none (always on) | a BasPoly square / the same square on GatPoly (a presence rule: no distance) |
| pins | `rule_decks/pin/` | none (always on) | Pin.e: a Metal1 pin 0.005 past its Metal1 / flush with it |
| off-grid (5 nm) | `rule_decks/geometry/3_1_offgrid.drc` | `--no_offgrid` | a Metal2 edge 1 nm off the grid / on it |
| angle | `rule_decks/geometry/3_2_angle.drc` | `--no_angle` | a Metal2 corner cut at 45.71 / 45 degrees |
| recommended rules of both decks | the `if RECOMMENDED` (main deck) and `if $recommendedRules` (extra-rules deck) blocks | `--no_recommended` | TM2.bR: TopMetal2 lines 4.995 / 5.000 apart |
| extra rules (NW, pSD, Cnt, M1.d, M2.d, LU, ...) | `rule_decks/sg13g2_maximal.drc` | `--disable_extra_rules` | M2.d: a Metal2 box of 0.142 / 0.144 um^2 |
| the main deck's rules outside the foundry precheck set | the `unless PRECHECK_DRC` blocks | `--precheck_drc` (adds the restriction) | TM2.bR (above) |

Not run:
- density (`rule_decks/density.drc`, dropped by `--no_density`): global minimum and
  maximum densities of Activ, GatPoly and every metal over the whole layout, coverage in
  every 800 x 800 um window, and the slit density of metal plates bigger than 35 x 35 um.
  These are rules of a filled die: on the library GDS of `make libcheck` `run_drc.py
  --density_only` (3 s on machine E of "Times", 2026-12-18, commit 91e2d58) reports one error on each minimum global density (AFil.g, GFil.g,
  M1.j to M5.j, TM1.c, TM2.c), the layout being unfilled and mostly empty, whatever the
  cells.
- antenna (`rule_decks/antenna.drc`, off unless `--antenna`): ratios of the metal and via
  area a net collects to the gate area it reaches, which routing decides, not the cell.
  On the library GDS of `make libcheck` (2 cells, 303 placements) `run_drc.py
  --antenna_only` took 5 s (one worker; the call itself took 33 s in that run) and found 0 errors;
  it is not part of the call (measured on machine E of "Times", 2026-12-18, work tree of
  commit 91e2d58).
- (not a group) the block's merged GDS (`make block_signoff`, `scripts/block_drc.sh`)
  goes through the same call, `scripts/drc.tcl`, so the same groups.

## Layout

- `tech/` the conventions, written once: `params.tcl` (numbers every script reads),
  `README.md` (what they mean), `me_site.lef` (our double-height site).
- `cells/` hand-placed Magic layouts (`.mag`), Verilog models, `LIST` (the registry:
  every cell with its pins, its outputs and each output's evaluate function, read by every
  script); `cells/draw/` the small Magic drawing procs and the placement script of a cell
  drawn with them (every device at coordinates chosen by hand; t1 checks that the script
  gives the committed `.mag`).
- `schematics/` xschem schematics, sizing notes, the keeper sizing bench and the hold bench.
- `char/` characterisation; `bench/` the independent Liberty bench; `func/` the equation
  check; `ref/` the static reference of a module (Yosys onto sg13g2_stdcell); `scripts/`
  the view, check and report scripts;
  `blocks/` test blocks for OpenROAD-flow-scripts.
- `lef/`, `lib/`, `verilog/` committed views; `reports/` one short report per cell.
- `tests/` the suite; `tests/cases/` inputs the project wrote, `tests/fixtures/` inputs
  taken from elsewhere (the `../shared/cases/c-*` cases the suite runs, listed in
  `tests/fixtures/README.md`).
- `run/` everything generated (git-ignored): GDS, extraction, logs, flow results.

## Tests

`make test` runs `tests/run.tcl`, which ends with `N passed, N failed`:

1. `t1_cell` every cell rebuilt from source (a cell with a placement script in
   `cells/draw/` redrawn, and the result equal to the committed `.mag`); `make libcheck`: one DRC run, 0 errors on
   every cell and its arrays, LVS match in netgen and in the kit's KLayout deck; in the
   same run three planted mapping cases (`tests/cases/drc/libmap.tcl`): a Metal1 bar that
   breaks M1.b only beside the cell's own mirror image is named against exactly that
   pair, an error in a kit-only region fails as a control failure, an error inside a
   cell is named as inside it; and in the same run the rule-group cases
   (`tests/drccases.tcl`; table under "What the kit DRC call runs"): for each rule group
   the call runs (FEOL, BEOL, forbidden layers, pins, off-grid, angle, recommended, the
   extra-rules deck) a case just past one of its rules that must fail naming exactly that
   rule on its planted shapes and a case just inside it that must give 0 errors in its
   group, each a renamed copy of me_dand2_x1 alone, every size from the rule in
   `tech/params.tcl` (each compared with the kit's own value) and `MC(grid)`; and the
   c-feol rows (issue 30, `tests/fixtures/c-feol/cases.tsv`, and
   `../shared/cases/c-feol/cases.tsv` when present, a row in both run once): two GatPoly
   boxes 0.175 apart must fail naming Gat.b, 0.180 apart must give 0 errors.
2. `t2_func` post-extraction function at tt and ss, twice: char's check against the
   Verilog model (the same run writes the Liberty of a released cell: the full
   characterisation, or for a cell with more than `MC(test_full_inputs)` (4) data
   inputs, me_g1new_x1, whose full characterisation is too costly for CI (UNMET.md row
   12), `-points replay`: every point of every table simulated again on the member the
   committed record `lib/C_<corner>.worst` names, so every committed number is judged;
   a pending cell gets `char/run.tcl -only func`) and `func/run.tcl` against the paper's
   equations (every vector, each also after the all-ones vector, glitch and supply-current
   limits); the stack report of every extraction (`scripts/stack.tcl`: me_g1new_x1 has four
   footed dynamic nodes, stacks 3, 3, 4, 4); their cases (`tests/cases/func/`,
   `tests/cases/stack/`): a reference vector wrong, a device's gate moved to another
   input, an output high level at 0.89 VDD (fails) and 0.91 VDD (passes) against 0.9, a
   glitch just over and just under 0.3 VDD, a supply current just over and just under each
   limit (precharge and evaluate), a missing foot (fails on the precharge current), a
   conventional five-high node and an unfooted node in the stack report.
3. `t3_views` committed LEF equals the regenerated one and its pins sit on the GDS
   shapes; every number of the committed Liberty, at every point of every table and
   every attribute, within 1 % (or 0.5 ps in timing tables) of t2's (`scripts/libcmp.tcl`);
   the committed Liberty, its record and the netlist t2 simulated are one netlist (their
   signatures, `char/lib.tcl` `ch::netsig`); the delivered Verilog model `verilog/C.v` of
   every released cell (the file a user simulates), three ways: its specify delays equal
   the committed Liberty's (`scripts/libcmp.tcl -specify`); it is `cells/C.v` (the model
   t2 checks against the extraction) plus exactly what `char/run.tcl` adds, its header
   line and one specify block before `endmodule` (the paths of `ch::specify_arcs` in
   order, corner `MC(spec_corner)`, the kit grid's slew and load at `MC(spec_point)`),
   byte for byte; and the file itself, compiled with `iverilog -gspecify` under a
   testbench of its own (`scripts/vmodel.tcl`, `vm::testbench`), takes every input vector
   (4 for me_dand2_x1, 256 for me_g1new_x1) through CLK low with the inputs set, CLK high,
   CLK low, every output 0 in both precharge samples and equal to the paper's equations
   (`func/equations.tcl`, not `cells/C.v`) in evaluate, and no output moving other than
   rising in evaluate or falling in precharge; a compiler or simulator message,
   an output line not of the testbench's form, a missing or repeated vector or a wrong
   count fails.  Its cases, each a copy of the committed files with one text edit (it
   must occur exactly once, else the case fails) through the same three checks, with the
   expected verdict, a FAIL naming the file and the line, path or vector and output: the
   rows of `tests/fixtures/c-vmodel/cases.tsv` and of `../shared/cases/c-vmodel/` when it
   is there (issue 29: GG's last term `g0` made `p0`, wrong on 16 of 256 vectors, FAIL;
   unchanged, PASS) and `tests/cases/vmodel/cases.tsv` (each naming the checks that must
   catch it: a specify path made conditional or `*>` and a comment or the header line
   edited (structure alone), a statement added after the specify block (GP set at every
   rising clock edge, or pulsed high for 1 ns there and set back to its function), a
   precharge value 1 or x, GP's term `p0` made `g0`, AND made OR in me_dand2_x1, the
   model stopping the simulation early, printing a line of its own or a forged vector,
   the module renamed (structure and simulation), the issue's edit in both `cells/C.v`
   and `verilog/C.v` (simulation alone), a delay's first digit changed (specify alone),
   an unchanged me_dand2_x1 (PASS)); `tclsh tests/t3_views.tcl -only vmodel` runs this
   part alone (it needs no t1 or t2 output).  Then the planted single-number cases, each
   a copy of the committed Liberty with one number edited (`bench/libfault.tcl` `point`)
   against t2's Liberty: the rows of `tests/fixtures/c-libpoint/cases.tsv` and of
   `../shared/cases/c-libpoint/` when it is there (a number halved, doubled or x1.012,
   max_capacitance doubled, on both cells), `tests/fixtures/c-minmax/cases.tsv` (a point
   of a worst-over-vectors table set to the least vector's value) and
   `tests/cases/libpoint/cases.tsv` (constraint, internal power, transition and pin
   capacitance entries x2, x0.5, x1.012, x0.988 fail, x1.008, x0.992 and a factor-1
   control pass): each FAIL must name the planted entry.
   On the extraction t1 makes, t2's replay of me_g1new_x1 differs from the full run of
   the committed Liberty (on another extraction of the same layout: Magic orders the
   coupling capacitors otherwise; the replay of commit 7d36b48 against the full run of
   commit 529170a, machine X of "Times") at 37 (tt) and 52 (ss) of 6869 numbers, by up to
   0.77 % in internal power at the heaviest load and 0.25 ps in setup/hold; there a
   number moved by 1.2 % toward the replayed value can pass (char/README.md).
   What this does not judge for me_g1new_x1 is whether the recorded member is still the
   worst of its set: the full characterisation and the full bench (`make release`) do;
   in the suite the bench checks every entry kind over the full sets at the specify
   point (t10).
4. `t4_xor` no kit cell reproduced (KLayout XOR of Activ, GatPoly, Metal1 per half-row,
   both orientations); a copy 0.99x the threshold away is caught, 1.01x passes.
5. `t5_block` the routed spine block, which uses every cell whose Liberty is released
   (me_dand2_x1 in two levels, me_g1new_x1 whose GG and GP are captured and drive one more
   me_dand2_x1, all between falling-edge kit flops).  Its timing numbers come from one file,
   `blocks/spine/spec.tcl` (clock period, setup and hold uncertainty, IO delays, driving
   cell, load, max transition and capacitance, +-5 % cell and net derates, and the
   corner-RC pairs); `constraint.sdc` sources it and `config.mk` gives its values to
   ABC.  Sign-off STA at tt (kit typ + our tt Liberty) and ss (kit slow + our ss), both
   with the platform's one RC set (OpenRCX `rcx_patterns.rules`, identical to the kit's
   `IHP_rcx_patterns.rules`) through the flow's SPEF, every output of every domino cell
   (from the registry) timed (the CI run of commit 94ddbb6, a fresh clone on 8 cores,
   2026-12-17): tt setup 1.365, hold 0.072, precharge race 0.072 ns, shortest period
   2.270 ns; ss setup 0.690, hold 0.151, race 0.151 ns, shortest period 3.620 ns (the
   worst setup path: me_g1new_x1's GG into me_dand2_x1's A, a half-cycle
   evaluate path).  `block_spec` reads back what the flow and each STA session really used (381
   values in the CI run of 94ddbb6, and in the runs of blocks/README.md) and compares each with the spec; its cases
   (`tests/cases/blockspec/`: a period 1 % off and one digit off, a derate missing and
   one extra, the corner-RC pairs swapped, no SPEF at ss) must each fail.  Then merged
   GDS DRC 0 and KLayout LVS match.  Then the sign-off STA at its limit
   (`tests/cases/blocksta/`): a patched copy of the scripts reruns only the STA sessions
   on this run's netlist, SDC and SPEF, raising the clock uncertainty on one capture
   clock pin at one corner, from the slacks this run measured, so that the worst setup
   path, the worst hold path not launched by a domino CLK, or the worst precharge race at
   that corner ends at -0.003 ns (that corner must fail naming that kind, the other must
   pass) or +0.003 ns (must pass), setup also at -0.0004 ns (shown as -0.000, must fail);
   no SPEF, a SPEF cut after half its nets, a garbled SPEF value, a session cut before
   its numbers and a garbled slack line must each fail (21 STA runs).
6. `t6_faults` planted faults on every cell (`tests/cases/faults/CELL.tcl`), each of which
   must fail its check: a Metal1 gap under M1.b (and one grid step under it; exactly at
   the rule gives 0 errors), a contact and an inner node cut (LVS and function), a LEF pin
   off its shape; on me_g1new_x1 the user's fault, g_(i+3) and g_i swapped (the a3 b3
   branch wired to A0/B0, the a0 b0 branch to A3/B3: 40 Magic edits on a copy), which
   fails netgen LVS and the equation check.  The views of a faulty layout come from a
   copy of `scripts/views.tcl` in `run/faults/patched/` with the deliberate test bug
   `tests/cases/faults/no_magic_drc.patch` applied (`patch -p1 --fuzz=0`: its Magic DRC
   gate removed, since the contact and inner cuts are Magic DRC errors too); a patch that
   no longer applies fails the test.  The LVS cases of `tests/cases/lvs/` in netgen and
   the kit deck: W and L of one device +-1.1 % (just past netgen's 1 %: both fail) and
   +-0.9 % (just inside: netgen passes; the kit deck, with no MOS tolerance, fails:
   UNMET.md row 11), each printed with the value before and after; A/B and VDD/VSS
   swapped; a device missing.  The c-portswap rows (`tests/fixtures/c-portswap/`, issue
   22; `make_case.sh` of `../shared/cases/c-portswap` when present, else the fixture
   copy, and the test says which) on every cell of `cells/LIST`: two data inputs
   exchanged in the `.subckt` line of the CDL, the two outputs exchanged there
   (me_dand2_x1, with one output: X and CLK), two data inputs exchanged in the layout
   netlist, and unchanged.  These give netgen FAIL, FAIL, FAIL, PASS and the kit deck
   FAIL, FAIL, n/a, PASS, each failure on the port order naming both ports.  The kit deck
   cannot judge the third row: its layout side is the GDS, whose labels carry names but
   no order, and KLayout lists the ports of its own extraction in no fixed order; netgen
   (which reads the layout netlist) fails it, and so does `make check`.  In a scratch copy
   of the tree, A0 and A1 exchanged in `schematics/me_g1new_x1.sym` (so the CDL starts
   `.subckt me_g1new_x1 A1 A0`) make `make check` fail in both LVS.  The kit DRC call
   with one rule group switched off: the deliberate test bugs
   `tests/cases/faults/drc_FLAG.patch` each add one flag (`--no_feol`, `--no_beol`,
   `--no_offgrid`, `--no_angle`, `--no_recommended`, `--disable_extra_rules`,
   `--precheck_drc`) to a copy of `scripts/drc.tcl` (`patch -p1 --fuzz=0`; a patch that
   no longer applies fails the test), which runs on a GDS of t1's rule-group and c-feol
   cases alone (one DRC run a flag, and one of the unpatched call, which
   must judge every case right): each must make the case past the rule of its group give
   no error, so that the suite fails (`--no_beol` also loses TM2.bR, a BEOL rule;
   `--precheck_drc` loses TM2.bR).
7. `t7_nokit` with `PDK_ROOT` at an empty folder every stage (func and the hold bench
   among them) stops with one `nokit` line
   and the suite fails.
8. `t8_badinput` an unknown cell, a missing `.mag`, a missing schematic, a wrong corner
   (char, bench and func), a cell without an equation proc, `MC_JOBS=0`, `make die`, `make corners`, `make block TREE=bk32`, and
   the broken layouts of `tests/cases/badinput/` (a truncated or garbled `.mag`, an
   unknown layer, a pin label or port cut, and a Magic DRC error (a Metal1 box 0.10 um
   above the VDD rail) with `MC_FAULT_NO_MAGIC_DRC=1` in the environment: issue 24, that
   switch is gone and `make cell` stops on every Magic DRC error): one clear error line
   each (Magic's own message for a `.mag` it cannot read), committed files untouched.
9. `t9_gates` every view gate at its limit (`tests/cases/gates/`, `tests/cases/netcap/`):
   the netlist the characteriser simulates against Magic's C-only extraction net by net
   (`scripts/netcap.tcl`: each net's total and each pair's coupling within 2 %; +-2.1 %
   fails, +-1.9 % passes, a coupling moved to ground fails; the R+C netlist's comparison
   is printed, not gated); Liberty x1.012 / x0.988 fail and x1.008 / x0.992 pass, under
   the 0.5 ps floor +-0.6 ps fail and +-0.4 ps pass; a LEF coordinate one database unit
   off fails; a LEF pin 5 nm off its shape fails, 5 nm inside passes; a specify delay
   one last digit off fails; `libcmp -subset` (a Liberty at the specify point, made from
   the committed one): x1.012 / x0.988 fail, x1.008 / x0.992 pass, a table point 0.1 ps
   off the committed grid fails; the characteriser's reduction (`ch::worst_into`,
   `ch::larger`) fed unequal values in both orders (two delays, two negative hold
   times) keeps the larger and names its member.
10. `t10_bench` the independent bench on every cell's committed Liberty at tt and ss (at
   every point it checks, or `-points spec` for a cell with more than
   `MC(test_full_inputs)` data inputs: every entry kind at the specify point and the 1 fF
   load, each over its full vector set; the full bench is `make release`'s gate),
   then the planted Liberty faults of `tests/cases/libfaults/`, 38 on me_dand2_x1 (every entry kind x2 and x0.5, rise and fall tables
   exchanged, rising and falling edge exchanged, setup and hold exchanged, sense
   flipped, a table transposed, the least-leaky state as the cell's leakage, a pin
   capacitance at its smallest condition, a tt table in the ss file) that must each fail
   on their entry, and 12 on me_g1new_x1 (an output's rise or fall table x2 or x0.5, the
   outputs exchanged, a data arc on the wrong output or missing, setup and hold
   exchanged, a floating state's leakage, internal power shared wrongly), and 28
   tolerance boundary cases on each cell (106 in all).
11. `t11_release` `make release` refuses a Verilog with ff delays, a Verilog whose function
   is not the checked model's (issue 29's edit: `scripts/vmodel.tcl` fails it), a Liberty whose
   header names another corner and a Liberty the bench fails (its area doubled), with one
   line and nothing copied (`tests/cases/release/`); the views as char writes them are
   released.
12. `t12_report` the report of every released cell (`reports/C.md`): of a module, one with a
   static reference in `ref/` (me_g1new_x1), every section; of any other cell
   (me_dand2_x1) its figure table and specify-point table, the parts below that it has;
   every figure of each report is checked, and a FAIL names the report line of
   any table cell or number that no check reads (every cell of every table, every number
   outside the tables that is not part of a name):
   - from the views, read by the test itself: the size and sites (the LEF's SIZE, the
     site width of `tech/me_site.lef`), the area ratio to the static reference, the
     transistors (the C-only extraction's sg13_lv_nmos and sg13_lv_pmos), the longest
     series stacks and the dynamic nodes with their stacks and feet (its own derivation,
     which gives 5 footed and 4 unfooted on `tests/cases/stack/five_*.spice`); the DRC and
     LVS rows must be the verdicts t1 gates (0 errors, match);
   - equal to the committed Liberty (which t3 compares with t2's characterisation at every
     point and t10's bench re-simulates at the specify point): the delays at the specify
     point and the 1 fF table load, the leakage, its state count and its least and largest
     states;
   - against its own simulations (its own decks): the 5 fF delays (every vector its own
     instance) within max(3 %, 2 ps), x(1 +- 1.2 tol) failing and x(1 +- 0.8 tol) passing,
     the best vector in place of the worst and evaluate and precharge exchanged failing,
     and each named worst vector's delay within that tolerance of the worst; the energy
     per cycle (mean and worst) within 5 % (x1.06 / x0.94 planted on the numbers fail,
     x1.04 / x0.96 pass), and the named worst vector's energy within 5 % of the worst;
   - the static reference: ref/run.tcl again (cells, area, OpenSTA delays), OpenSTA's
     delay recomputed from the kit Liberty's tables (x1.0012 / x0.9988 fail), a wrong
     static function caught, the CDL delay and ratio columns;
   - the numbers of the method text (slews, loads, vector and event counts, the energy
     sequence, simulator options, tolerances) against `tech/params.tcl`, the Liberty and
     its own counts;
   - planted report cases, each one text edit of a copy of the report judged without new
     simulation, each FAIL naming the edited line: `tests/fixtures/c-report/cases.tsv`
     (size, transistors, stack, a dynamic node's stack, the area ratio, and a control)
     and `../shared/cases/c-report/` when it is there, and `tests/cases/report/cases.tsv`
     (29 rows on me_g1new_x1's report: every other kind of figure, tolerance cases just
     inside and past, a number added that nothing checks, a garbled table header and
     number, and a wording edit that must pass; 6 on me_dand2_x1's: sites, devices,
     stack, leakage, a delay, and a control).
13. `t13_hold` the hold bench behind me_g1new_x1 having no keepers
   (`schematics/sizing/me_g1new_x1_hold.tcl`) on the C-only extraction
   `run/me_g1new_x1/me_g1new_x1.cap.spice`, every one of the 256 vectors held for
   `MC(hold_eval_ns)` (200 ns) of evaluate at ss and at tt 125 C: HOLD PASS required
   (every held dynamic node >= 0.8 VDD, every low output <= 0.1 VDD); its verdict
   (`-judge`, the same proc, on a copy of the measured levels, at each condition in turn)
   fails with the lowest held node at 0.999 x 0.8 VDD and passes at 1.001 x, fails with
   the highest low output at 1.001 x 0.1 VDD and passes at 0.999 x, and fails on a nan
   level, a missing vector and a header naming other nodes (`tests/cases/hold/`); a
   100 MOhm leak from the lowest held node to VSS on a copy of the extraction makes the
   real bench fail; a missing and a truncated netlist fail.

The bench's tolerances (`tech/params.tcl`, `MC(bench_tol_*)`; reasons in
`bench/README.md`): delay and transition max(3 %, 2 ps); setup and hold 2 ps; internal
power, pin capacitance and leakage 5 %; max_capacitance: the worst transition at that
load equals max_transition within the transition tolerance.

`.ci/run` installs any missing tool from Debian (`scripts/install.sh`, idempotent),
prints UNMET.md and runs the command under "Run the tests:" above.

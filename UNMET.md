# Figures not yet met

One row per figure the project has set and not met.  `.ci/run` prints this list; no release
is cut while it holds a row.

| # | figure | where it stands | issue |
|---|---|---|---|
| 1 | Central cells: Group1_new, Group2_new, Group3_new, static Group4, conventional footed Group1, precharge clock buffer | Group1_new done (me_g1new_x1); the other five not drawn | 8-11 |
| 2 | 20 to 30 cells in all (conventional Group2/Group3, domino OR2, keeper variants, CDL AOI/OAI stages, clock buffers x2 x4 x8, tap, fill, decap) | 2 cells | - |
| 3 | Corners ff, sf, fs characterised (Liberty) | tt and ss only; sf/fs/ff used by the keeper sizing bench only | - |
| 4 | Extracted modules compute equations (1)-(4) of the paper for all vectors | me_g1new_x1: equations (1)-(2) on all 256 vectors at tt and ss (func/, t2); (3) and (4) wait for Group2_new, Group3_new and Group4 | 8-10 |
| 5 | Cell and tree areas against a Yosys-synthesised static tree on sg13g2_stdcell | me_g1new_x1 (94.35 um2) beside its Yosys-mapped static equivalent (ref/: 88.83 um2, row 13) in reports/me_g1new_x1.md; no tree yet | - |
| 6 | BK_new and BK_conv 32-bit radix-4 blocks (`make block TREE=bk32`) | only the spine block exists | - |
| 7 | Phase 1 die (`make die`): scan chains, ring oscillators with on-chip dividers, 64-cell leakage arrays, sg13g2_io pads, seal ring, DRC clean, density | not started | - |
| 8 | `make corners` | not started (needs row 3) | - |
| 9 | me_dand2_x1 keeper on-current 10-25 % of the pull-down stack at sf | 45 % at L = 0.65 (W = 0.30); the keeper loses the fight at every corner, but costs about +75 % CLK->X; reaching 25 % needs L >= 1.2 or a split keeper (schematics/me_dand2_x1.md) | - |
| 10 | me_dand2_x1 area: the top half-row of the double-height frame holds no devices | 3.84 x 7.56 um; a later revision should use both halves | - |
| 11 | LVS property boundary in the kit's KLayout deck: a W or L 0.9 % off passes (as in netgen, 1 %) | the deck sets no MOS tolerance (rule_decks/mos_extraction.lvs, custom_reader.lvs), so KLayout compares W and L to a relative 1e-6: W and L +-0.9 % off fail there (tests/cases/lvs/README.md, t6); netgen passes them, and both fail +-1.1 % | - |
| 12 | Characterisation budget: `tclsh char/run.tcl me_g1new_x1 -corners tt,ss` at most 60 CPU-s per corner | 8656 CPU-s (tt) and 8556 CPU-s (ss) on the C-only extraction, one core a corner (`make setup lib`, commit 529170a, 2 cores of this workplace's 8-core Xeon @ 2.00 GHz, 2026-12-17): screening at five table points 2627 / 2662 s, the other 44 points 1284 / 1236 s, pin capacitance 299 / 283 s, setup/hold 4440 / 4362 s with every side swept at five of the 16 points (me_dand2_x1: 83 / 82 CPU-s).  Fewer screening points, or setup/hold searched for two proxy sides only, missed worst vectors by up to 3.4 % in delay and 160 ps in hold, which the bench caught; an event costs 0.3-0.8 CPU-s here at reltol 1e-5 and the sets are large (char/README.md, Runtime).  So the suite takes a cell with more than 4 data inputs (`MC(test_full_inputs)`) by `char/run.tcl -points replay` (t2, t3: every point of every table on the member the committed record `lib/CELL_<corner>.worst` names, so every committed number is judged) and checks the choice of worst member over the full sets at the specify point only (t10 `bench/run.tcl -points spec`); the full characterisation and the full bench are the gate of `make release` | 7 |
| 13 | me_g1new_x1 area no larger than its static equivalent | 94.35 um2 (26 sites), 1.06 x the Yosys-mapped static tree on sg13g2_stdcell (88.83 um2); the 38 devices place in 20 sites (72.6 um2) but route there only with Metal2 bridges over the stacks | - |

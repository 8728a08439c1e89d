# LVS cases

`run.sh [OUTDIR]` checks the verdicts of both LVS tools on written cases (t6 runs it). It needs
`make cell C=me_dand2_x1` first (part 2 uses the real layout).

1. Layout side, netgen (`scripts/lvs.sh`): the hand-written netlists `me_dand2_x1.CASE.spice`
   (Magic `ext2spice lvs` style) against the frozen schematic `me_dand2_x1.ref.cdl`.

   | case | change | verdict |
   |---|---|---|
   | good | nets renamed, devices reordered, S/D swapped | PASS |
   | mform | the same as M-lines, SI values | PASS |
   | badw | MNB w 0.30 -> 0.45 | FAIL (property w) |
   | keeperl | keeper l 0.65 -> 0.50 | FAIL (property l) |
   | missing | the output pmos left out | FAIL (device count) |
   | swapab | A and B exchanged in the stack | FAIL (pins) |

2. Schematic side: `ref.cdl` and `me_dand2_x1.sch_CASE.cdl` (ref.cdl with one change) against
   the real layout of me_dand2_x1, with netgen (`run/me_dand2_x1/me_dand2_x1.lvs.spice`) and
   with the kit's KLayout deck (`scripts/lvs_kit.tcl` on `run/me_dand2_x1/me_dand2_x1.gds`).

   | case | change | netgen | kit deck |
   |---|---|---|---|
   | ref | none | PASS | PASS |
   | sch_wp1p1 | MNB w 0.30 -> 0.3033 (+1.1 %) | FAIL (property w) | FAIL (W) |
   | sch_wm1p1 | MNB w 0.30 -> 0.2967 (-1.1 %) | FAIL (property w) | FAIL (W) |
   | sch_lp1p1 | MNB l 0.13 -> 0.13143 (+1.1 %) | FAIL (property l) | FAIL (L) |
   | sch_lm1p1 | MNB l 0.13 -> 0.12857 (-1.1 %) | FAIL (property l) | FAIL (L) |
   | sch_wp0p9 | MNB w 0.30 -> 0.3027 (+0.9 %) | PASS | FAIL (W, see below) |
   | sch_wm0p9 | MNB w 0.30 -> 0.2973 (-0.9 %) | PASS | FAIL (W, see below) |
   | sch_lp0p9 | MNB l 0.13 -> 0.13117 (+0.9 %) | PASS | FAIL (L, see below) |
   | sch_lm0p9 | MNB l 0.13 -> 0.12883 (-0.9 %) | PASS | FAIL (L, see below) |
   | sch_swapab | A and B exchanged in the stack | FAIL (pins) | FAIL (pin A is pin B) |
   | sch_swappwr | VDD and VSS exchanged in every device | FAIL (pins) | FAIL (pin VDD is pin VSS) |

`bash tests/cases/lvs/run.sh` on a work tree of commit 6b0ad95 (this workplace's
8-core AMD EPYC, `taskset -c 6,7`, 2026-12-18; 46 s wall, 46 CPU-s) gave every verdict of
both tables ("lvs self-test: all ok").

## How close W and L must agree

- netgen: the kit setup gives MOS devices `tolerance {w 0.01} {l 0.01}`
  (`libs.tech/netgen/ihp-sg13g2_setup.tcl`, lines 136 and 145), delta taken against the
  mean of the two values (its report: `delta=1.09%` for +1.1 %, `delta=1.11%` for -1.1 %,
  W and L alike, in the run above).
  So the cases sit just past the limit on each side, W and L (+-1.1 % of the drawn value:
  1.094 % and 1.106 % of the mean, fail) and just inside it (+-0.9 %: 0.896 % and 0.904 %
  of the mean, pass).  The changed values (0.3033, 0.2967, 0.3027, 0.2973; 0.13143,
  0.12857, 0.13117, 0.12883 um) are written exactly in the CDL's decimal format; the layout
  is not changed, so Magic's 5 nm grid does not enter.  run.sh prints MNB's value before
  and after in each case's line.
- The kit's KLayout deck sets no tolerance for MOS devices. The layout side is `mos4(...)`
  (`libs.tech/klayout/tech/lvs/rule_decks/mos_extraction.lvs`, lines 35 and 61), the schematic side
  `RBA::DeviceClassMOS4Transistor.new` (`rule_decks/custom_reader.lvs`, lines 376-380). The deck
  sets `equal_parameters` only for inductors (5 %, `rule_decks/custom_devices.lvs` line 85) and
  diodes (1 %, line 141). So KLayout's default compare applies: the primary parameters W and L
  agree to a relative 1e-6 of their mean (`default_relative_tolerance` in KLayout's
  `dbDeviceClass.cc`). Measured with KLayout 0.30.8 (`tclsh scripts/lvs_kit.tcl` on
  `run/me_dand2_x1/me_dand2_x1.gds` against copies of `me_dand2_x1.ref.cdl` with MNB's w
  edited, on a work tree of commit 6b0ad95, this workplace's 8-core AMD EPYC, 2026-12-18;
  first at commit ad552dd, 2026-12-16): W 0.3000001 against a drawn 0.30 passes, 0.300001
  fails. So a 0.9 % difference (W or L, either sign) fails in the kit deck
  (UNMET.md row 11). The four inside cases record that as the expected verdict. The deck is
  not changed and no tolerance is added.
- With `--ignore_top_ports_mismatch` the kit deck passes `sch_swapab` and `sch_swappwr`, because
  the nets match by topology. Without it, the deck's `flag_missing_ports` fails them. The
  cross-reference still says "match" for such a run, so `scripts/lvs_kit.tcl` reads the log's
  verdict as well, and names each pin whose layout name differs from its schematic partner.

## Port order (issue 22)

Both LVS scripts also compare the order of the ports of the cell's `.subckt` line with the
cell's interface in `cells/LIST`: the data inputs in registry order, the clock, the outputs
in registry order, power, ground (`scripts/common.tcl`: `cell_ports`, read by
`subckt_ports`, judged by `port_order_problem`).  `scripts/lvs.sh` checks the layout
netlist and the CDL, `scripts/lvs_kit.tcl` the CDL (its layout side is the GDS, whose labels
carry names and no order).  Both tools match pins by name, so two ports exchanged in a
`.subckt` line passed them before.  t6 runs the rows of `tests/fixtures/c-portswap/` on
every cell, and a symbol with two pins exchanged through `make check`.

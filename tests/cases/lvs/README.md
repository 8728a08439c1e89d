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
   | sch_w0p5 | MNB w 0.30 -> 0.3015 (+0.5 %) | PASS | FAIL (W, see below) |
   | sch_w1p5 | MNB w 0.30 -> 0.3045 (+1.5 %) | FAIL (property w) | FAIL (W) |
   | sch_swapab | A and B exchanged in the stack | FAIL (pins) | FAIL (pin A is pin B) |
   | sch_swappwr | VDD and VSS exchanged in every device | FAIL (pins) | FAIL (pin VDD is pin VSS) |

## How close W and L must agree

- netgen: the kit setup gives MOS devices `tolerance {w 0.01} {l 0.01}`
  (`libs.tech/netgen/ihp-sg13g2_setup.tcl`, lines 136 and 145), delta taken against the
  mean of the two values: +0.5 % passes, +1.5 % fails.
- The kit's KLayout deck sets no tolerance for MOS devices. The layout side is `mos4(...)`
  (`libs.tech/klayout/tech/lvs/rule_decks/mos_extraction.lvs`, lines 35 and 61), the schematic side
  `RBA::DeviceClassMOS4Transistor.new` (`rule_decks/custom_reader.lvs`, lines 376-380). The deck
  sets `equal_parameters` only for inductors (5 %, `rule_decks/custom_devices.lvs` line 85) and
  diodes (1 %, line 141). So KLayout's default compare applies: the primary parameters W and L
  agree to a relative 1e-6 of their mean (`default_relative_tolerance` in KLayout's
  `dbDeviceClass.cc`). Measured here with KLayout 0.30.8: W 0.3000001 against a drawn 0.30
  passes, 0.300001 fails. So a 0.5 % difference fails in the kit deck. `sch_w0p5` records
  that as the expected verdict. The deck is not changed and no tolerance is added.
- With `--ignore_top_ports_mismatch` the kit deck passes `sch_swapab` and `sch_swappwr`, because
  the nets match by topology. Without it, the deck's `flag_missing_ports` fails them. The
  cross-reference still says "match" for such a run, so `scripts/lvs_kit.tcl` reads the log's
  verdict as well, and names each pin whose layout name differs from its schematic partner.

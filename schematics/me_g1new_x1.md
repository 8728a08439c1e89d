# me_g1new_x1: CDL Group1_new. Sizing, stacks and keepers

Pins: `A0 A1 A2 A3 B0 B1 B2 B3 CLK GG GP VDD VSS` (bit 3 is i+3).  Equations (1)-(2) of
Perri & Corsonello: p = a + b, g = a b; GP = p3 p2 p1 p0; GG = g3 + p3 g2 + p3 p2 g1 + p3 p2 p1 g0.
Precharge while CLK is low (GG = GP = 0), evaluate while CLK is high.  Inputs come from static
flops (they change only while CLK is low), so every dynamic node is footed.

## Structure (the paper's Fig. 3, as read from its text)

One propagate and one generate signal per two bits: four dynamic nodes, each read by a static
CMOS gate instead of an inverter.

| node | computes (complement of) | pull-down (from the node down to the foot) | series NMOS, foot counted |
|---|---|---|---|
| np32 | P32 = p3 p2 = (a3+b3)(a2+b2) | (A3 \|\| B3) -> (A2 \|\| B2) -> foot | 3 |
| np10 | P10 = p1 p0 | (A1 \|\| B1) -> (A0 \|\| B0) -> foot | 3 |
| ng32 | G32 = g3 + p3 g2 | (A3 \|\| B3) -> [(A3 -> B3) \|\| (A2 -> B2)] -> foot | 4 |
| ng10 | G10 = g1 + p1 g0 | (A1 \|\| B1) -> [(A1 -> B1) \|\| (A0 -> B0)] -> foot | 4 |

GP = NOR2(np32, np10) = P32 P10.  GG = AOI21(ng32; np32, ng10) = NOT(~G32 (~P32 + ~G10)) =
G32 + P32 G10.  Both outputs are 0 while every node is precharged and can only rise while the
nodes fall: the outputs are monotonic, as a domino output must be.

**The four-high generate stacks.**  g3 + p3 g2 holds the three-literal product a3 a2 b2 (and
b3 a2 b2), so a footed node needs four series devices.  It is arranged as the factored form
g3 + p3 g2 = (a3 + b3)(a3 b3 + a2 b2) (true because a3 b3 (a3 + b3) = a3 b3): the shared
parallel pair (A3 || B3) at the top, next to the node, then the two products in parallel,
then the foot.  Seven devices and the foot, the same count as the sum-of-products form
(A3 -> B3) || ((A3 || B3) -> A2 -> B2), but every path has the same four levels, so one taper
serves all of them, and in layout the stack is one Activ strip (an Euler path exists:
g32d -B3- g32b -A3- g32a -A3- ng32 -B3- g32a -A2- g32c -B2- g32d -CLK- VSS).  The paper's claim
of at most three series transistors is about Group2_new and Group3_new; Group1_new's generate
nodes are four high by construction (the issue says so), the propagate nodes three.

## Sizing (the paper's method, redone for sg13_lv)

Minimum width 0.30 um (`MC(wmin)`: the narrowest Activ that takes a Cont without a dog-bone),
L = 0.13 everywhere, taper 1.5 (`MC(taper)`) per level from the node down to the foot in stacks
deeper than a two-input gate, 4/3 (`MC(inv_ratio)`) for the pull-ups of gates on dynamic nodes.

| device(s) | role | W (um) | why |
|---|---|---|---|
| MP32P MG32P MP10P MG10P | precharge PMOS (gate CLK) | 0.30 | minimum: only has to charge the node during the precharge half-cycle |
| MP32A3 MP32B3, MP10A1 MP10B1 | level 1 of the propagate stacks | 0.30 | top of the stack, minimum |
| MP32A2 MP32B2, MP10A0 MP10B0 | level 2 | 0.45 | 0.30 x 1.5 |
| MP32F MP10F | foot of the propagate stacks | 0.675 | 0.45 x 1.5 |
| MG32A3 MG32B3, MG10A1 MG10B1 | level 1 of the generate stacks | 0.30 | top, minimum |
| MG32C3 MG32C2, MG10C1 MG10C0 | level 2 | 0.45 | 0.30 x 1.5 |
| MG32D3 MG32D2, MG10D1 MG10D0 | level 3 | 0.675 | 0.45 x 1.5 |
| MG32F MG10F | foot of the generate stacks | 1.01 | 0.675 x 1.5 = 1.0125, on the 0.005 grid |
| MGPP1 MGPP2 | GP NOR2 series pull-up (np32, np10) | 0.40 | a two-input gate: minimum, 4/3 of the 0.30 NMOS |
| MGPN1 MGPN2 | GP NOR2 pull-down | 0.30 | minimum |
| MGGP1 | GG AOI21 pull-up, ng32 alone | 0.40 | 4/3 x 0.30 |
| MGGP2 MGGP3 | GG AOI21 series pull-up (np32, ng10) | 0.60 | a three-input gate: 0.40 x 1.5 on its two-high branch |
| MGGN1 MGGN2 MGGN3 | GG AOI21 pull-down (ng32 over np32 \|\| ng10) | 0.45 | two high: 0.30 x 1.5 |

38 devices (29 NMOS, 9 PMOS).  The paper also keeps the input capacitance of its modules about
equal to the conventional ones: A3 and B3 each drive a 0.30 + 0.30 + 0.45 (A3) or 0.675 (B3) um
of gate here; me_g1conv_x1 (issue 11) will be sized by the same rules for the comparison.

## Keepers: none, by a hold bench

The static gates are not inverters of their nodes, so a classic keeper would need a feedback
inverter per node (three devices each, twelve in all) and would fight the four-high stacks.
Instead the nodes hold by their own charge, and that is measured:
`tclsh schematics/sizing/me_g1new_x1_hold.tcl` (default the schematic's netlist; `-netlist` takes
the extraction; it finds the dynamic nodes in the netlist and which of them a vector
discharges by a switch-level walk of their pull-downs) precharges, raises CLK and holds every one of the 256 vectors for
`MC(hold_eval_ns)` = 200 ns of evaluate (the longest evaluate phase the library allows: a clock
of 2.5 MHz or faster at 50 % duty), at ss (1.08 V, 125 C) and at tt models at 125 C.  Pass: every
node the vector does not discharge stays >= 0.8 VDD (`MC(hold_node_min)`), every output that must
be 0 stays <= 0.1 VDD (`MC(hold_out_max)`).

| condition | lowest held node | worst vector | highest low output |
|---|---|---|---|
| ss, 200 ns | 0.945 VDD | np32, v=53 | 0.0032 VDD |
| tt 125 C, 200 ns | 0.923 VDD | np32, v=39 | 0.0022 VDD |
| tt 125 C, 500 ns (not the limit) | 0.805 VDD | ng32, v=47 (A3 A2 on, both 0.675 level-3 devices off) | 0.0022 VDD |
| ss, 200 ns, C-only extraction | 0.891 VDD | v=119 | 0.0015 VDD |
| tt 125 C, 200 ns, C-only extraction | 0.879 VDD | v=117 | 0.0016 VDD |

(v: bit i is A_i for i < 4 and B_(i-4) otherwise.)  The rows are those of runs on a work
tree of commit 6b0ad95 (this workplace's 8-core AMD EPYC, `taskset -c 6,7`, 2026-12-18):
`tclsh schematics/sizing/me_g1new_x1_hold.tcl` (24 s wall, 24 CPU-s), the same in a
scratch copy of the tree with `MC(hold_eval_ns)` set to 500 (45 s), and `-netlist
run/me_g1new_x1/me_g1new_x1.cap.spice` after `make cell` (31 s wall, 31 CPU-s).  The
schematic rows equal those that commit 7b117cb first wrote; the extraction rows of
commit 0124112 had the highest low outputs of ss and tt 125 C the other way round (0.0016
and 0.0015 VDD), on an extraction of before the CLK pin was extended.  `tests/t13_hold.tcl` runs the bench on the
C-only extraction and requires HOLD PASS; `-judge DIR` gives its verdict (the same proc) on
measured levels without simulating, which t13 uses for the cases at the limits.  The typical models leak more than the slow
ones even at the same temperature; the wide tapered level-3 devices are the main leak of ng32.
So: **no keepers**, and a minimum clock frequency of 2.5 MHz for the modules, written in README.md.
Charge sharing with flop-driven inputs is small (the inputs settle during precharge, so every
internal node the node will see in evaluate is precharged with it); the equation check
(`func/`) evaluates every vector right after the all-ones vector to prove it on the extraction.
A keeper variant (issue list: "keeper variants") is a separate cell for users who need slow
clocks.

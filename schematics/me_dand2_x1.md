# me_dand2_x1: footed domino AND2 with keeper. Sizing

Pins: `A B CLK X VDD VSS`. Dynamic node `D`, stack nodes `n1` (between A and B) and `n2` (between B and the foot).

| device | role | type | W (um) | L (um) |
|---|---|---|---|---|
| MPP | precharge | sg13_lv_pmos | 0.30 | 0.13 |
| MPK | keeper (gate X) | sg13_lv_pmos | 0.30 | **0.65** |
| MNA | stack top, next to D | sg13_lv_nmos | 0.30 | 0.13 |
| MNB | stack middle | sg13_lv_nmos | 0.30 | 0.13 |
| MNF | foot (CLK) | sg13_lv_nmos | 0.30 | 0.13 |
| MPO | output inverter | sg13_lv_pmos | 0.40 | 0.13 |
| MNO | output inverter | sg13_lv_nmos | 0.30 | 0.13 |

## Method (Perri & Corsonello, re-done for sg13_lv)

The paper (ST 45 nm, minimum W 0.12 um) uses three rules. Elementary 2-input AND/OR gates are minimum size. Chains and higher fan-in gates taper by 1.5. Every inverter on a dynamic node is minimum size with Wp/Wn = 4/3. The paper says nothing about keepers. Applied here:

* **Minimum width = 0.30 um** (`MC(wmin)`). This is the narrowest Activ that takes a 0.16 um Cont with 0.07 um enclosure on both sides, without a dog-bone. It is also the kit's own smallest device. A 0.15 um device is legal but needs a dog-bone, which costs area and adds diffusion capacitance.
* **Minimum devices:** AND2 is an elementary 2-input gate, so the whole stack (MNA, MNB, MNF) is minimum. The paper applies the 1.5 taper only to chains and wider fan-in. The precharge MPP is also minimum: it only has to charge D during the precharge half-cycle.
* **Output inverter 0.40/0.30 = 4/3:** MNO is at minimum and MPO = 4/3 × 0.30 = 0.40. In sg13_lv the pmos is relatively strong, so this gives a high trip point: 0.60 V at tt (0.54 to 0.65 V across corners). X therefore starts to rise early while D falls, which is the only evaluate transition. The trip point also bounds the fight level below.
* **A at the top of the stack:** A is next to D, and the foot is at the bottom.

## Keeper (task 4; deck `schematics/sizing/`, results in `run/sizing/summary.txt`)

The figures of this section (the trip points above too) are those of `run/sizing/summary.txt`
from `tclsh schematics/sizing/run.tcl` on a work tree of commit 6b0ad95 (this workplace's
8-core AMD EPYC, `taskset -c 6,7`, 2026-12-18: 95 s wall, 95 CPU-s), which gives the same
numbers as the run of commit 7a17965 (an earlier session's machine, 2026-12-16) that first
wrote them, except where a line names another source.

The keeper width is fixed at 0.30. Each candidate L was checked on the xschem netlist of this schematic, with a 2 fF load on X.

* **Fight** (A = B = CLK = 1, X starts low, so the keeper is fully on) at tt, ss (1.08 V, 125 C), sf and fs. Pass: D falls through VDD/2, X rises through VDD/2, and D ends below 0.1 VDD.
* **Hold** (110 ns evaluate, with A=0 B=1 and A=1 B=0) at ff (1.32 V, -40 C) and at tt 125 C. Pass: D stays at or above 0.9 VDD and X stays at or below 0.1 VDD.

DC currents at sf (1.2 V, 25 C):
* Keeper: Vgs = Vds = -VDD.
* Stack: all three gates at VDD, D at VDD. Stack current = 37.1 uA.
* DC fight level: D with the keeper fully on against the conducting stack.

| keeper L | I_keeper sf (uA) | ratio sf | DC fight D, sf | CLK->X sf / ss (ps) | result |
|---|---|---|---|---|---|
| 0.13 | 73.6 | 198 % | 0.97 V | keeper wins | **fails** |
| 0.26 | 36.3 | 98 % | 0.52 V | 283 / 428 | pass, fight level near the 0.63 V trip point |
| 0.39 | 25.9 | 70 % | 0.26 V | 208 / 323 | pass |
| 0.50 | 20.9 | 56 % | 0.19 V | 194 / 302 | pass |
| **0.65** | **16.6** | **45 %** | **0.15 V** | **190 / 295** | **pass (chosen)** |
| none | - | - | - | 110 / 172 | reference |

* **Ratio at the other corners (L = 0.65):** tt 38 %, ss 40 %, fs 32 %, ff 38 %.
* **Hold:** every passing candidate clamps D at VDD. In all four hold cases, D_min equals VDD and X_max is about 0 V.
* **Without a keeper:** at tt 125 C, D droops to 1.215 V over 110 ns, from 1.30 V (that start level from the waveform of commit 7a17965's run; the summary does not print it). The 1.30 V start is CLK feedthrough boost. So a 100 ns hold barely needs the keeper. The keeper is there for noise and charge sharing, and for long stalls.

**Choice: L = 0.65, the longest candidate.** No candidate in {0.13, 0.26, 0.39, 0.50, 0.65} reaches the 10-25 % target at sf. At W = 0.30 the sg13_lv pmos is about 2× the 3-high nmos stack at L = 0.13. To reach the band, extra L values in the same deck give:

| keeper L (um) | ratio at sf |
|---|---|
| 1.00 | 30 % |
| 1.30 | 23 % |
| 1.60 | 19 % |
| 2.00 | 15 % |

A longer keeper would cut the fight delay penalty further. At L = 0.65 that penalty is +73 % CLK->X at sf against no keeper. The longer keeper costs cell width, or it could be made as a split/series keeper. That is a decision to make at layout.

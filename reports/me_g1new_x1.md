# me_g1new_x1

![layout](me_g1new_x1.png)

| figure | value |
|---|---|
| size | 12.480 x 7.560 um (94.35 um2), 26 sites of me_site |
| transistors | 38 (29 nmos, 9 pmos) |
| longest series stack (extracted) | nmos 4 (dynamic node to ground, foot counted), pmos 2 |
| dynamic nodes (extracted, scripts/stack.tcl) | 4: a_177_390 (stack 3, footed), a_296_192 (stack 3, footed), a_296_816 (stack 4, footed), a_34_382 (stack 4, footed) |
| kit DRC, cell | 0 errors |
| kit DRC, abutment array | 0 errors |
| netgen LVS | match (no property error) |
| kit KLayout LVS (strict ports) | match |

CLK->GG/GP at input slew 0.0966 ns, load 0.0234 pF (committed Liberty, lib/me_g1new_x1_<corner>.lib):

| corner | evaluate (GG rise) ps | precharge (GG fall) ps | evaluate (GP rise) ps | precharge (GP fall) ps | leakage pW (mean of states) |
|---|---|---|---|---|---|
| tt (mos_tt 1.20 25) | 535.4 | 404.0 | 584.9 | 255.8 | 179.4 |
| ss (mos_ss 1.08 125) | 852.8 | 627.9 | 933.0 | 387.8 | 674.2 |

## Delays at 1 and 5 fF

CLK->output at input slew 0.0966 ns (index_1[1] of the committed Liberty), evaluate
(output rise at CLK rise) and precharge (output fall at CLK fall), 50 %-50 %.  `from`:
*Liberty*: a table load (index_2), the committed Liberty's value at that point; *simulated*:
at any other load (5 fF), this script's own simulation of the
Liberty contract (char/README.md, "What is measured", several outputs): the worst (largest)
over the full vector sets.  Evaluate of O: every vector that fires O (GG 120, GP 81 of 256), held from
the start, CLK low then rising; precharge of O: every vector (256): all data inputs high, CLK
rises (0.0966 ns) and every output fires, the inputs 0 in the vector fall (0.0966 ns), then CLK falls.
The CLK edge measured at the slew above, every output loaded by the load, every edge a
tanh, the contract's event timeline (`MC(ev_*)`).  ngspice, one session a corner on
`run/me_g1new_x1/me_g1new_x1.cap.spice`, the circuit loaded once and `alter`ed between its 392 events
(reltol=3e-5 trtol=1, TMAX 0.1 ns: `MC(report_delay_*)`); every
output checked settled before the edge and after it.

| corner | load pF | CLK->GG evaluate ps | CLK->GG precharge ps | CLK->GP evaluate ps | CLK->GP precharge ps | from |
|---|---|---|---|---|---|---|
| tt | 0.001 | 278.3 | 258.9 | 213.7 | 170.6 | Liberty |
| tt | 0.005 | 330.1 | 292.2 | 286.3 | 193.1 | simulated |
| ss | 0.001 | 445.6 | 387.7 | 339.6 | 248.2 | Liberty |
| ss | 0.005 | 527.9 | 442.2 | 455.6 | 284.5 | simulated |

The worst vectors of the simulated figures (the data pins at 1):

| corner | load pF | worst vector, CLK->GG evaluate | worst vector, CLK->GG precharge | worst vector, CLK->GP evaluate | worst vector, CLK->GP precharge |
|---|---|---|---|---|---|
| tt | 0.005 | A0+A1+A2+A3+B0 | A0+A1+A2+A3+B0+B1+B2+B3 | A0+A1+A2+A3 | A0+A1+A2+A3+B0+B1+B2+B3 |
| ss | 0.005 | A0+A1+A3+B0+B2 | A0+A1+A2+A3+B0+B1+B2+B3 | A0+A2+B1+B3 | A0+A1+A2+A3+B0+B1+B2+B3 |

## Leakage (committed Liberty)

| corner | cell_leakage_power pW (mean of states) | states | least pW (state) | largest pW (state) |
|---|---|---|---|---|
| tt | 179.4 | 281 | 116.1 (`!A0&!A1&!A2&!A3&!B0&!B1&!B2&!B3&!CLK&!GG&!GP`) | 469.5 (`A0&A1&A2&A3&B0&B1&B2&B3&CLK&GG&GP`) |
| ss | 674.2 | 281 | 445.5 (`!A0&!A1&!A2&!A3&!B0&!B1&!B2&!B3&!CLK&!GG&!GP`) | 913.7 (`A0&A1&A2&A3&B0&B1&B2&B3&!CLK&!GG&!GP`) |

## Energy per cycle

One transient over every vector of the data inputs (256 cycles in the order
s_k = 157 k mod 256, after 2 cycles of the sequence's last vectors), netlist
`run/me_g1new_x1/me_g1new_x1.cap.spice`.  A cycle of 4.0 ns: precharge (CLK low), the data changing in its middle as
falling-edge flops drive them, then evaluate (CLK high); CLK and data edges tanh, 20-80 %
0.0966 ns; every output (GG, GP) loaded by 5 fF.  Energy = VDD x the charge the
cell's supply delivers (the loads' C V^2 included; what the CLK and data drivers deliver
into the pins is theirs), per half-cycle; fJ.

| corner | precharge, mean | evaluate, mean | cycle, mean | cycle, worst (data pins at 1) |
|---|---|---|---|---|
| tt | 26.20 | 10.30 | 36.51 | 78.08 (A0+A1+A3+B0+B2) |
| ss | 20.34 | 8.53 | 28.87 | 62.01 (A0+A1+A3+B0+B2) |

## Beside it: the same function as static CMOS

`ref/me_g1new_x1.v` (equations (1)-(2) as the prefix tree) mapped by Yosys onto the kit's
sg13g2_stdcell (typ Liberty; delay-oriented ABC, `ref/synth.tcl`), checked on every vector:
10 cells (2 x sg13g2_a22oi_1, 5 x sg13g2_nor2_1, 1 x sg13g2_o21ai_1, 1 x sg13g2_or2_1, 1 x sg13g2_or3_1), 88.83 um2 from the kit Liberty.
The CDL cell: 94.35 um2, 1.06 x the static area.

Worst input->output delay by OpenSTA (`ref/sta.tcl`) on the kit's Liberty of each corner
(sg13g2_stdcell_typ_1p20V_25C, sg13g2_stdcell_slow_1p08V_125C), every input an ideal port of transition
0.0966 ns, every output loaded as given; beside it the CDL cell's CLK->output
evaluate delay (above).  The static delay runs from a data input, the CDL delay from
CLK (the data are set up during precharge):

| corner | load pF | static ->GG ps (from) | CDL CLK->GG ps | CDL / static | static ->GP ps (from) | CDL CLK->GP ps | CDL / static |
|---|---|---|---|---|---|---|---|
| tt | 0.001 | 292.3 (A2) | 278.3 | 0.95 | 258.9 (A2) | 213.7 | 0.83 |
| tt | 0.005 | 320.5 (A2) | 330.1 | 1.03 | 283.4 (A2) | 286.3 | 1.01 |
| ss | 0.001 | 440.8 (A2) | 445.6 | 1.01 | 392.7 (A2) | 339.6 | 0.86 |
| ss | 0.005 | 484.1 (A2) | 527.9 | 1.09 | 430.4 (A2) | 455.6 | 1.06 |

Generated by `make report C=me_g1new_x1` (scripts/report.tcl).  The delays at the specify point and at the
table loads, and the leakage, are the committed Liberty's; the independent bench
(`bench/run.tcl`, test t10) re-simulates the Liberty at the specify point (`MC(spec_point)`)
on every CI run.  `tests/t12_report.tcl` checks every figure of this report, and fails on
any table cell or number that no check of it reads: the size (LEF), transistors and
stacks against its own reading of the views (the LEF, tech/me_site.lef and the C-only
extraction); the DRC and LVS verdicts against the ones test t1 gates; the delays at the
specify point and the table loads, and the leakage with its states, against the
committed Liberty; the simulated delays, their worst vectors and the energy per cycle
against its own simulation (its own decks: every vector its own instance of the cell;
delays within max(3 %, 2 ps), the bench's time tolerance, energy within
5 %, `MC(report_energy_tol_pct)`); the static reference (ref/run.tcl
again), its OpenSTA delay against the kit Liberty's tables, the CDL area and ratios; and
the numbers of the words above against tech/params.tcl and the Liberty.

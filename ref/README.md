# ref/: the static CMOS reference of a cell

For a cell of the library, `ref/CELL.v` is the same function as static logic (module
`CELL_static`, the cell's data inputs and outputs of `cells/LIST`), mapped onto the kit's
own `sg13g2_stdcell` and timed with the kit's Liberty.  `make report C=CELL` puts it beside
the cell (`scripts/report.tcl`); a cell with a file here gets the long report.

    tclsh ref/run.tcl CELL ?-out DIR? ?-v FILE?      (DIR: run/ref/CELL)

| file | what |
|---|---|
| `me_g1new_x1.v` | equations (1)-(2) of Perri & Corsonello as the radix-4 prefix tree: p = a + b, g = a b per bit; (G10, P10), (G32, P32); GG = G32 + P32 G10, GP = P32 P10 |
| `synth.tcl` | Yosys in Tcl mode (`yosys -c`): the kit cells as black boxes, `synth -flatten -noabc`, then `abc -D MC(ref_abc_delay_ps)` on the kit's typical Liberty.  Delay-oriented on purpose: Yosys's default (area) ABC script turns prefix trees into ripple chains (../shared/FACTS.md).  `stat -liberty` gives the area from the kit Liberty |
| `sta.tcl` | OpenSTA at one corner and load: every input an ideal port of the report's slew (index_1[MC(spec_point) 0] of the kit's 7x7 delay grid, 0.0966 ns), every output loaded by the load; the worst path to each output (`set_max_delay 0`, arrival = -slack) |
| `run.tcl` | the driver: synthesis; the mapped netlist simulated with iverilog on every input vector (the kit cells' functions from their Liberty, flattened by Yosys) against the registry's function of each output; OpenSTA at every corner of MC(corners) (kit Liberty MC(ref_kit_lib,<corner>)) and every load of MC(report_loads).  Writes `DIR/ref.tcl` (a Tcl dict), `DIR/net.v`, logs |

ABC needs a short TMPDIR (or TERM set): `run.tcl` sets TMPDIR=/tmp.

me_g1new_x1 (`tclsh ref/run.tcl me_g1new_x1` on a work tree of commit 6b0ad95, this
workplace's 8-core AMD EPYC with `taskset -c 6,7`, 2026-12-18): 10 cells (5 nor2_1,
2 a22oi_1, o21ai_1, or2_1, or3_1), 88.83 um2; worst A2 -> GG 292.3 / 320.5 ps at 1 / 5 fF
(typ), 440.8 / 484.1 ps (slow); A2 -> GP 258.9 / 283.4 ps (typ), 392.7 / 430.4 ps (slow);
4.1 s wall, 4.1 CPU-s.

Checked by `tests/t12_report.tcl`: the report's static figures equal a fresh run; OpenSTA's
delay at the last load of MC(report_loads) equals the same delay computed by the test from
the kit Liberty's tables (its own slew propagation over every arc, the upper end of each pin's
capacitance range as a max path sees it, bilinear interpolation) within MC(ref_sta_tol_pct)
(0.1 %; they agreed to 1e-6 ns in t12 at commit 0124112, an earlier session's machine,
2026-12-17); and a planted wrong function
(`tests/cases/report/me_g1new_x1_wrong.v`, GP = P32 + P10) fails `run.tcl`'s vector check.

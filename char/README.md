# char/: characterising merit-carry's domino cells

Uses ngspice with the IHP SG13G2 kit models, iverilog and OpenSTA. The scripts are
written in Tcl (tclsh 8.6). They always set `PDK=ihp-sg13g2` for their child processes.
`PDK_ROOT` defaults to `/opt/pdk`.

## Usage

    tclsh char/run.tcl CELL ?-corners tt,ss? ?-netlist FILE? ?-out DIR?
    tclsh char/resim.tcl CELL CORNER LIBFILE ?-netlist FILE?
    tclsh char/selftest.tcl CELL CORNER LIBFILE ?-netlist FILE?

* `CELL` needs an entry in `ch::CELLS` (char/lib.tcl) and a model in `cells/CELL.v`.
  Today the only cell is `me_dand2_x1`. The entry names the clock, output and supply
  pins, the data inputs and the evaluate function.
* Default netlist: `run/CELL/CELL.rcx.spice` (Magic extraction). Until that file exists,
  use the hand netlist: `-netlist tests/cases/char/me_dand2_x1.sch.spice`. Devices can
  be X-calls of `sg13_lv_nmos/pmos`, or M-lines, which are rewritten to X-calls in the
  run folder's copy `cell.spice`.
* Default corners: `MC(corners)` in tech/params.tcl, i.e. tt (mos_tt, 1.20 V, 25 C)
  and ss (mos_ss, 1.08 V, 125 C).
* Output (OUT defaults to `run/CELL/char`):
  * `OUT/CELL_<corner>.lib`
  * `OUT/CELL.v`
  * `OUT/<corner>/`, the run folder: decks, `.spiceinit` copied from the kit,
    `master.cir`, `ngspice.log`, the iverilog testbench, and `sta/` (the OpenSTA check).
* Exit status:
  * 0 when every check passes.
  * 1 on any of these: `FUNC FAIL`; a missing measurement; a Liberty file that OpenSTA
    warns about; a Verilog file that does not compile; a usage error.
* Errors print one line, `error: ...`, and nothing is written. This covers an unknown
  cell, a missing netlist and an unknown corner. A missing `$PDK_ROOT/ihp-sg13g2`
  gives `error: nokit: ...`.
* `-reuse 1` (for development) skips the simulations and post-processes the existing
  `ngspice.log` files.

Example with the hand netlist (2 corners in parallel, one core each):

    tclsh char/run.tcl me_dand2_x1 -netlist tests/cases/char/me_dand2_x1.sch.spice
    tclsh char/resim.tcl me_dand2_x1 tt run/me_dand2_x1/char/me_dand2_x1_tt.lib
    tclsh char/selftest.tcl me_dand2_x1 tt run/me_dand2_x1/char/me_dand2_x1_tt.lib

## Simulation set-up

* **One ngspice session per corner**, run as `ngspice -b master.cir` in
  `OUT/<corner>/` with `set num_threads=1`. The corners run in parallel as separate
  processes. `master.cir` is a `.control` script. It `source`s each small deck in
  turn (functional, leakage, 49 timing decks, 16 setup/hold decks), runs it, and
  `remcirc`s it. The results are `.meas` lines and `RES` echo lines in `ngspice.log`.
* **Stimulus:** ideal voltage sources with tanh-shaped edges,
  `v = V/2 (1 + tanh((t - t50)/tau))` with `tau = slew / (2 atanh 0.6)`, so that
  the 20-80 % time equals the table's input slew. These are B-sources; setup/hold
  shift them through a DC "offset" node. A tanh edge matches the kit's inv_1 Liberty
  within -3..-6 %; a linear ramp is off by up to 21 %.
* **Thresholds** (tech/params.tcl, matching the kit):
  * delay: 50 % to 50 %
  * transition: 20-80 %, `slew_derate_from_library 1`
  * tables are 7x7
  * `index_1` (input slew, ns) and `index_2` (load, pF) are read from the kit's
    `sg13g2_stdcell_typ_1p20V_25C.lib` (`TIMING_DELAY_7x7ds1`), and so is the 4x4
    constraint grid (`CONSTRAINT_4x4`).
* **Time step:** each timing deck has its own TMAX: a tenth of the faster of the input
  slew and the expected output edge (0.04 ns + 12 ns/pF x load), kept within 2-100 ps.
  Against a 1 ps reference this is within 0.3 % on delay and transition (checked at
  slew/load (0,0), (6,0) and (3,3)). Setup/hold decks use 20-50 ps; the constraints
  then agree with 5 ps steps within 4 ps. After the rising edge, the deck waits
  2 x 2.5 slews + 0.5 ns + 80 ns/pF x load before the next edge. A warning is printed
  when X has not settled to within 1 % by then.

## What is measured

* **Functional check.** All A,B combinations are applied in precharge (CLK=0) and then
  evaluated (CLK rises with the inputs set up). Every monotonic input rise during
  evaluate is applied too, and so is every fall of the inputs after firing (X must
  hold), followed by precharge. That makes 35 vectors, 4 ns each, with 0.0966 ns edges
  and a 0.0234 pF load. X is sampled 0.1 ns before the end of each vector and read as
  logic 0 below 10 % VDD, 1 above 90 %, X otherwise. The reference is
  `cells/CELL.v`, simulated with iverilog on the same vectors at the same times
  (`<corner>/tb_func.v`). The result line is `FUNC PASS CELL corner (N vectors)` or
  `FUNC FAIL CELL corner: vector k (...)`.
* **CLK->X `rising_edge`** (evaluate): the data inputs are at a firing vector (A=B=1)
  and CLK rises. Tables: `cell_rise`, `rise_transition`.
* **CLK->X `falling_edge`** (precharge): CLK falls after X has settled high. Tables:
  `cell_fall`, `fall_transition`.
* **A->X and B->X**: `combinational`, `positive_unate`, rise tables only. CLK is high
  (raised with a 0.0966 ns edge before the input moves) and the other input is 1.
* **Internal power** (pJ): the supply energy integrated over the event, minus
  `C_load x VDD^2` when X rises. Groups: CLK (rise_power = evaluate, fall_power =
  precharge), A and B (rise_power).
* **Pin capacitance** (pF): the charge the pin's source delivers over its edge,
  divided by VDD. It is measured at slew 0.0966 ns and load 0.0234 pF, under the arc
  conditions, so Miller charge is included.
  * A and B: rise while evaluating, and fall after firing with CLK still high.
  * CLK: rise (evaluate) and fall (precharge) with A=B=1.
  * `capacitance` is the mean of `rise_capacitance` and `fall_capacitance`.
* **Leakage** (pW): a DC operating point for every input state (A, B, CLK). X is the
  value that precharge and evaluate leave (X=1 only for CLK&A&B), and the run checks
  X in the solution. Power is `-sum(V x I)` over all sources, so the gate leakage
  drawn from the input sources counts. `cell_leakage_power` is the mean of the 8
  `when` states. The dynamic state "fired, then the inputs fell while CLK is high"
  has no DC solution (its node D floats), so it has no entry.
* **setup_falling / hold_falling** on A and B, related to CLK, as `rise_constraint`
  tables (CONSTRAINT_4x4: constrained-pin slew x CLK slew). In the spine, domino
  inputs are launched and outputs captured on the falling clock edge. Both are
  measured with X loaded by 0.0234 pF, the other input at 1, and a bisection of 12
  steps plus a bracket check at both ends. The passing end of the interval is
  reported, so the value is conservative by at most one step (1-4 ps).
  * setup: the least time from the data's rising 50 % point to CLK's falling 50 %
    point for which X is above 90 % VDD at that CLK point. This is a valid, full
    evaluate at the capturing edge. It is conservative: it includes the data->X
    delay to 90 %.
  * hold: the data stays low through evaluate and rises h ns after CLK's falling
    50 % point. The hold is the least h for which X stays below 10 % VDD, i.e. no
    glitch from the next cycle's data. It is negative for this cell: the foot turns
    off before the data can discharge D.
* **Area:** LEF `SIZE` from `run/CELL/CELL.lef` (or `lef/CELL.lef`). Otherwise the
  `.mag` `FIXED_BBOX` width x 7.56. Otherwise 0, which the Liberty comment notes.

## Liberty, OpenSTA and the output function

* The header follows the kit: units ns, pF, pW, V, 1 uA, 1 kohm; thresholds
  50/20/80; `nom_*`; `operating_conditions` named like the library
  (`CELL_<corner>`); `voltage_map`.
* The cell has `pg_pin` VDD and VSS, `dont_touch : true`, and `clock : true` on CLK.
* The output function: OpenSTA 3.1 reads the library without a warning in every
  variant tried, and its reports are identical in all of them:
  * no `function`
  * `function : "(A&B)"`
  * `function : "(A&B&CLK)"`

  The Liberty has **no `function`** on X. A domino X is neither `A&B` (it is 0 in
  precharge) nor a static function of CLK. A function would also let synthesis or a
  resizer treat the cell as a plain AND gate. Timing comes only from the arcs. To
  change this, set `LIB_FUNCTION` in char/run.tcl.
* The check in `OUT/<corner>/sta/` builds two chained cells: u1 is fed from inputs
  launched on the falling clock edge, and u2 evaluates u1's X. With a 4 ns clock it
  runs `report_checks` (max and min, and to u2/A) and `report_check_types`. Any line
  containing "warning" or "error" fails the run. OpenSTA times the rising_edge arcs as
  "edge-triggered" starts, and setup/hold on A and B against CLK's falling edge.

## Verilog with specify

`OUT/CELL.v` is `cells/CELL.v` with a `specify` block added before `endmodule`. The
delays come from the **tt** Liberty (or from the first corner run, if tt is not run) at
**input slew 0.0966 ns (index_1[1]) and load 0.0234 pF (index_2[1])**:

    (CLK => X) = (CLK->X cell_rise, CLK->X cell_fall);
    (A => X)   = (A->X cell_rise,   CLK->X cell_fall);   same for B

X only ever falls because of CLK, so a fall "from" A or B uses the precharge delay. The
file is compiled with `iverilog -gspecify`.

## Re-simulation check

`char/resim.tcl` builds an independent deck in `run/CELL/resim/<corner>/`. The clock
edge is an 81-point PWL sample of the tanh edge, the step is finer (TMAX = edge/25),
and the deck is a single instance. It re-simulates CLK->X rise at the middle table
point (index 3,3: slew 0.3294 ns, load 0.0648 pF) and compares the result with
LIBFILE's table value. It passes if they agree within max(5 %, 2 ps). The netlist is
taken from the first of these that exists:

1. `-netlist`
2. `<LIBFILE dir>/<corner>/cell.spice`
3. `run/CELL/char/<corner>/cell.spice`
4. `run/CELL/CELL.rcx.spice`

`char/selftest.tcl` runs it on LIBFILE (must pass) and on a copy whose CLK->X cell_rise
table is halved (must fail).

## Runtime

One core per corner; both corners run at the same time. Measured on the 8-core dev
machine with other work running:

| netlist | tt | ss |
| --- | --- | --- |
| hand netlist | 120-142 s | 124-144 s |
| first Magic rcx netlist | about 127 s | about 127 s |

Roughly 45 % of the time goes to the 49 timing decks and 55 % to the 16 setup/hold
bisections.

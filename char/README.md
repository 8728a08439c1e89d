# char/: characterising merit-carry's domino cells

Uses ngspice with the IHP SG13G2 kit models, iverilog and OpenSTA. The scripts are
written in Tcl (tclsh 8.6). They always set `PDK=ihp-sg13g2` for their child processes.
`PDK_ROOT` defaults to `/opt/pdk`.

## Usage

    tclsh char/run.tcl CELL ?-corners tt,ss? ?-netlist FILE? ?-out DIR? ?-only func? ?-model FILE.v?

* `CELL` needs a line in the registry `cells/LIST` (clock, output and supply pins, the
  data inputs and the evaluate function) and a model in `cells/CELL.v`.
* Default netlist: `run/CELL/CELL.cap.spice`, Magic's extraction with every parasitic
  capacitance and the coupling capacitors kept as coupling (`ext2spice cthresh 0`), no
  resistance.  It is built first (`scripts/cell.tcl CELL -ifstale`) when missing or
  stale.  Why not the R+C netlist `CELL.rcx.spice` (extresist): it turns coupling into
  ground capacitance and counts the pins' coupling twice (the dynamic node of
  me_dand2_x1 carries 0.655 fF in it against 1.030 fF; `scripts/netcap.tcl` prints the
  comparison), and its resistors are 15-18 ohm, far too small to matter.  It stays as a
  cross-check: `tests/t9_gates.tcl` prints its net-by-net comparison.  Devices can be
  X-calls of `sg13_lv_nmos/pmos`, or M-lines, which are rewritten to X-calls in the run
  folder's copy `cell.spice`.
* Default corners: `MC(corners)` in tech/params.tcl, i.e. tt (mos_tt, 1.20 V, 25 C)
  and ss (mos_ss, 1.08 V, 125 C).
* Output (OUT defaults to `run/CELL/char`):
  * `OUT/CELL_<corner>.lib`
  * `OUT/CELL.v`
  * `OUT/<corner>/`, the run folder: decks, `.spiceinit` copied from the kit,
    `master.cir`, `ngspice.log`, the iverilog testbench, `sta/` (the OpenSTA check) and
    `yosys.log` (the Yosys check).
* `-only func` runs the functional check alone (seconds); `-model FILE.v` takes another
  Verilog reference than `cells/CELL.v` (the test cases of the check use both).
* Exit status:
  * 0 when every check passes.
  * 1 on any of these: `FUNC FAIL`; a missing measurement; a Liberty file that OpenSTA
    or Yosys warns about; a Verilog file that does not compile; a usage error.
* Errors print one line, `error: ...`, and nothing is written. This covers an unknown
  cell, a missing netlist and an unknown corner. A missing `$PDK_ROOT/ihp-sg13g2`
  gives `error: nokit: ...`.
* `-reuse 1` (for development) skips the simulations and post-processes the existing
  `ngspice.log` files.

Example with the hand netlist (2 corners in parallel, one core each):

    tclsh char/run.tcl me_dand2_x1 -netlist tests/cases/char/me_dand2_x1.sch.spice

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
  slew/load (0,0), (6,0) and (3,3)).  The setup/hold decks read X's crossing at the CLK
  edge (setup) and its glitch peak (hold) between time points, so they take a fifth of
  the faster edge, kept within 10-20 ps: against 2 ps steps the constraints agree within
  0.6 ps (the earlier 20-50 ps were off by up to 3.2 ps, on the hold at the smallest
  slews); 14 bisection steps leave at most 0.5 ps.  After an edge of X, the deck waits
  2 x 2.5 slews + 0.5 ns + 80 ns/pF x load before the next edge.  A warning is printed
  when X has not settled to within 1 % by then.

## What is measured (the contract)

This section is what every Liberty entry means.  `char/run.tcl` (the characteriser) and
`bench/run.tcl` (the independent bench, its own decks and measurements) each implement
it on their own; the bench checks the one against the other.  Below, F is the cell's
evaluate function of its data inputs (cells/LIST), CLK its clock, X its output; a
*vector* is a value of every data input; VDD, temperature and models are the corner's
(tech/params.tcl).  Every input edge is an ideal tanh edge,
`v = V/2 (1 + tanh((t - t50)/tau))`, `tau = slew / (2 atanh 0.6)`, so its 20-80 % time
is the table slew; "an edge at t" means its 50 % point is at t.  Delays are 50 %-50 %,
transitions 20-80 % of X.  X is loaded by a grounded capacitor (the table load).  Before
every event the circuit has settled (every node within 1 % of its end value), and each
measurement window ends when it has settled again, before any other source moves.

Where a table claims a worst case it is the **largest value over the vector set named
for it**, taken point by point (delay, transition and energy each on their own).

* **Functional check.** Every vector is applied in precharge (CLK=0) and then evaluated
  (CLK rises with the inputs set up); every monotonic input rise during evaluate; every
  fall of the inputs after firing (X must hold), followed by precharge.  4 ns a vector,
  0.0966 ns edges, 0.0234 pF load.  X is sampled 0.1 ns before the end of each vector and
  read as 0 below 10 % VDD, 1 above 90 % VDD and X otherwise; the reference is
  `cells/CELL.v` simulated with iverilog on the same vectors.
* **CLK->X `rising_edge`** (evaluate): `cell_rise`, `rise_transition`, and the
  `rise_power` of CLK.  Vector set: every vector v with F(v)=1, held from the start;
  CLK low (precharged), then CLK rises (table slew).
* **CLK->X `falling_edge`** (precharge): `cell_fall`, `fall_transition`, and the
  `fall_power` of CLK.  Vector set: every vector v.  All data inputs high, CLK rises
  (0.0966 ns) and X fires; the inputs that are 0 in v then fall (0.0966 ns) while CLK
  stays high (X holds); then CLK falls (table slew).
* **data pin P -> X** `combinational`, `positive_unate`, `cell_rise` and
  `rise_transition` only, and the `rise_power` of P.  Vector set: every vector s of the
  other data inputs that sensitises P (F(s, P=0)=0 and F(s, P=1)=1), held from the
  start; CLK rises (0.0966 ns) with P low, then P rises (table slew).
* **Internal power** (pJ): the energy delivered by the VDD supply from the start of the
  event's edge (t50 - 2.5 slew) until settled, minus `C_load x VDD^2` when X rises.
  Inside pin X, grouped by related pin: CLK `rise_power` (evaluate) and `fall_power`
  (precharge); data pins `rise_power`.  The worst over the arc's vector set.
* **Pin capacitance** (pF): the charge delivered by the pin's own source over its edge
  (from t50 - 2.5 slew until settled), divided by VDD; slew 0.0966 ns (index_1[1]), X
  loaded by 0.0234 pF (index_2[1]).  Conditions, each a rise then a fall of the pin:
  * data pin P: every vector s of the other data inputs, with CLK low (precharge) and
    with CLK high (CLK rose, 0.0966 ns, with P low); P rises, then falls.
  * CLK: every vector v, held from the start; CLK rises, then falls.
  `rise_capacitance` is the largest rise charge over the conditions, `fall_capacitance`
  the largest fall charge, `capacitance` the larger of the two.
* **Leakage** (pW): a DC operating point for every state: CLK=0 with every vector (X=0),
  and CLK=1 with every vector (X = F(v)), as precharge then evaluate leave it (the
  operating point is started from that X).  Power is `-sum(V x I)` over all sources, so
  gate leakage drawn from the input sources counts.  One `leakage_power` group per
  state, with `when` naming every input and X; `cell_leakage_power` is the mean of the
  states.  The state "fired, then inputs fell while CLK is high" has no DC solution (a
  floating node) and no entry.
* **setup_falling / hold_falling** on each data pin P, related to CLK, as
  `rise_constraint` tables (CONSTRAINT_4x4: index_1 = P's slew, index_2 = CLK's slew),
  X loaded by 0.0234 pF.  Vector set: every sensitising side vector s of P, as for the
  P->X arc.  CLK rises (index_2 slew), later falls (index_2 slew) at time tf.
  * setup: P rises (index_1 slew) at tf - o.  It passes when X is above 90 % VDD at tf.
    The setup time is the least passing o.
  * hold: P stays low through evaluate and rises at tf + h.  It passes when X stays below
    10 % VDD from CLK's rise until everything has settled.  The hold time is the least
    passing h (negative when the foot turns off first).
  The characteriser finds o and h by bisection and writes the passing end of its final
  interval (conservative by at most one step, under 1 ps).
* **max_capacitance** of X: for every transition table of X (rise_transition of the
  rising_edge and combinational arcs, fall_transition of the falling_edge arc), the load
  at which its row at the largest input slew (index_1 last) reaches `max_transition`
  (the largest index_1 value, 2.5074 ns), by linear interpolation between the two table
  loads around it (the last load when the row stays below it); the least of these.
* **Area:** LEF `SIZE` from `run/CELL/CELL.lef` (or `lef/CELL.lef`).

## Liberty, OpenSTA and the output function

* The header follows the kit: units ns, pF, pW, V, 1 uA, 1 kohm; thresholds
  50/20/80; `nom_*`; `operating_conditions` named like the library
  (`CELL_<corner>`); `voltage_map`.
* The cell has `pg_pin` VDD and VSS, `dont_touch : true`, `dont_use : true` and
  `clock : true` on CLK.
* The output function is `CLK & F`, e.g. `function : "(CLK&(A&B))"`: what X settles to
  with the inputs held (0 in precharge, F in evaluate).  It is not the whole truth (X
  holds high when the inputs fall during evaluate), so the timing comes only from the
  arcs, and `dont_use` keeps synthesis from mapping plain logic onto a domino cell.
  OpenSTA reads it without a warning (the `sta/` check) and so does Yosys, as a cell
  model and as a black box (`yosys.log`: `read_liberty`, then `read_liberty -lib`).
* The header comment names the tool (ngspice's version), the netlist and how it was
  extracted (Magic's version, C only with coupling, no R); the `comment` attribute names
  the netlist.
* `max_capacitance` of X comes from the cell's own tables (see the contract above): about
  0.217 pF at tt and 0.136 pF at ss for me_dand2_x1, where the table's last load, 0.3 pF,
  would let X rise in 3.45 ns (tt) and 5.41 ns (ss), past the 2.5074 ns max_transition.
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

## Independent check

`bench/run.tcl` re-simulates every entry kind of every Liberty at the corners and the
middle of every table with its own decks and measurements (`bench/README.md`); it
replaced the one-point re-simulation (`char/resim.tcl`) that was here.

## Runtime

One core per corner; both corners run at the same time.  me_dand2_x1 on the C-only
netlist, 8-core machine otherwise idle: tt 209 s, ss 215 s (7.0 CPU-minutes for both).
Of a corner, the 49 timing decks (6 instances each: 4 precharge vectors, the data arcs)
take about 75 s, the 16 setup/hold decks (14 bisection steps at 10-20 ps) about 130 s,
functional, leakage and capacitance decks 2-3 s.  Before the worst-case vector sets and
the finer setup/hold steps it was about 76 s a corner.

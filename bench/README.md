# bench/: the independent Liberty bench

The bench re-simulates a cell's Liberty, entry by entry, and checks each value against
its own simulation. It implements the contract in char/README.md ("What is measured"),
for cells with one output (me_dand2_x1) and with several (me_g1new_x1: GG and GP, eight
data inputs). It shares no code with the characteriser (`char/`). It uses only
`tech/params.tcl`, the registry and file helpers of `scripts/common.tcl`, and the
Liberty reader `scripts/liberty.tcl`. Its decks, stimulus, time steps, measurements and
searches are its own.

    tclsh bench/run.tcl CELL ?-corners tt,ss? ?-lib FILE_OR_DIR? ?-netlist FILE? ?-out DIR? ?-step F? ?-points spec|all?

* `-netlist`: defaults to `run/CELL/CELL.cap.spice`, the C-only Magic extraction. That
  file is built first with `scripts/cell.tcl CELL -ifstale` when it is missing or stale.
  `-netlist tests/cases/char/me_g1new_x1.sch.spice` runs me_g1new_x1 on its schematic
  netlist until its layout exists.
* `-lib`: a folder holding `CELL_<corner>.lib` (the default is `lib/`, the committed
  Liberty), or one file when only one corner is given.
* `-points`: the table points compared. `all` (the default): the corners, the middle
  and the spec point of every table (below, "Table points"). `spec`: the 7x7 tables
  (timing and internal power) only at `MC(spec_point)` (1,1) and at the grid report load
  (1,0), the 4x4 setup/hold tables only at `MC(spec_cons_point)` (1,1). Pin capacitance,
  leakage, max_capacitance, the header and the structure are checked in full either
  way, and every entry kind is compared at each point with its FULL vector set. A cell
  of more than `MC(char_func_full_inputs)` data inputs (me_g1new_x1) runs `-points spec`
  in `tests/t10_bench.tcl`; its full bench is a release gate.
* `-out`: the cache folder (the default is `run/CELL/bench`). Each part of a corner's
  simulation (below) keeps its measurements in `OUT/<corner>/part_<part>.tcl` (its
  decks, waveforms and logs in `OUT/<corner>/<part>/`), and the max_capacitance runs in
  `OUT/<corner>/maxcap_<load>.tcl`. The parts of a run are merged into
  `OUT/<corner>/meas.tcl`, one dict of every measurement (keys `{tim I J KIND CAUSE
  VEC}`, `{cap PIN COND}`, `{leak WHEN}`, `{cons KIND PIN I J}`, ...). Every file stores the key of what was simulated: an md5
  of the netlist text, the corner's model, voltage and temperature, the kit's index
  grids, the registry line, the bench's own code (`bench/sim.tcl`), its `MC(bench_*)`
  and `MC(ev_*)` numbers, `MC(spec_point)` and `-step`; a part's key adds the part (its
  point), meas.tcl's the points of the run. A second Liberty checked against the same
  netlist and corner runs no simulation, and a `-points spec` run after an `all` run in
  the same folder only merges (its parts are a subset). Change any of those inputs and
  that corner is simulated again.
* `-step F`: scales every time step (TMAX) by F. It exists for the step-halving check
  below.
* **Parts.** A corner's simulation is split into independent parts, each a child
  process (`tclsh bench/sim.tcl CELL CORNER NETLIST DIR STEP PART`) with one ngspice
  session of one thread at a time (a setup/hold part one a search round):
  * `tim I J`: one timing point (every RE, FE and CO event at that slew and load);
  * `cap PIN`: the pin-capacitance conditions of one pin;
  * `leak`: every DC state;
  * `cons I J`: every setup and hold search at one constraint point. Its pilot order
    comes from the data arcs at `MC(spec_point)`, so it starts after that corner's
    `tim 1 1` part (it reads that part's cache);
  * `maxcap LOAD`: one max_capacitance load.

  At most `MC_JOBS` parts run at a time over all corners (default: nproc), the spec
  timing point first, then setup/hold, max_capacitance, the other timing points,
  capacitance and leakage. The decks are those of the former one-session run (the
  pin-capacitance deck split by pin); only the sessions that run them differ, and the
  merged measurements are the same: me_dand2_x1 (C-only
  netlist, tt and ss, `-points all`; commit 98ec324, an earlier session's machine,
  2026-12-17): all 148 entries of meas.tcl and the 7 of each maxcap file were equal, as
  strings, to those of the one-session run. (The results do not
  depend on which other circuits share a session, and each setup/hold search's trials
  depend on its own samples only.) The bench prints one line a part
  `bench: CELL corner PART simulated in T s, C CPU-s`, then
  `bench: CELL corner simulated: N parts, C CPU-s` (the sum over its parts) and
  `bench: CELL simulated in T s wall, C CPU-s, MC_JOBS J`. A part that fails stops the
  run: the others running finish, no new one starts, and its `error: ...` line is
  printed (its log: `OUT/<corner>/<part>/sim.log`).
* Output: one line per comparison:

      ok   me_dand2_x1 tt X/CLK/rising_edge/cell_rise (3,3) lib 0.893396 bench 0.893151 diff 0.000245 tol 0.0268

  The fields are: verdict, cell, corner, entry, table point (or the worst condition, or
  `-`), the Liberty's value, the bench's value, the difference and the tolerance.
  Entries are named OUTPUT/RELATED/TIMING_TYPE/TABLE, OUTPUT/RELATED/internal_power/TABLE,
  PIN/ATTRIBUTE, leakage_power(WHEN). Structural checks print the expected text in the
  bench field (for example `(missing)` or `(not an entry of the contract)`). Before its
  summary each corner names the points compared:

      bench: me_g1new_x1 tt points spec: tables at (1,1) (1,0); setup/hold at (1,1)

  Each corner ends with `BENCH PASS CELL corner (N entries)`, or with
  `BENCH FAIL CELL corner: <first failure> (K of N off)` (`-points spec` adds
  `at points spec` inside the brackets).
* Exit status: 1 on any FAIL. Bad input prints one `error: ...` line and exits 1. With
  no kit, it prints one `nokit: ...` line.

## What it checks

The registry gives the outputs O (`output`, a list) and each one's evaluate function
F_O (`function`, a dict). Every rule below holds for every output; "the worst" is the
largest value over the FULL vector set the contract names, at every point the bench
checks. The bench never screens or groups vectors: a characteriser that misses the worst
vector fails it.

* **Header**: `nom_voltage`, `nom_temperature`, `voltage_map` and
  `operating_conditions` must be the corner's `MC(corner,...)`. Units must be ns, pF,
  pW and V. The thresholds must be 50/20/80 and `slew_derate_from_library` 1.
* **Table points**: every table's `index_1`/`index_2` must be the kit's grid. The bench
  reads `TIMING_DELAY_7x7ds1` and `CONSTRAINT_4x4` from the kit's
  `sg13g2_stdcell_typ_1p20V_25C.lib` itself. Values are compared at the four corners and
  the middle of each table: (0,0) (0,6) (6,0) (6,6) (3,3), or (0,0) (0,3) (3,0) (3,3)
  (2,2) for 4x4, and at the spec point: `MC(spec_point)` (1,1) of the 7x7 tables, the
  point of the specify delays and of the figures in `reports/`, and
  `MC(spec_cons_point)` (1,1) of the 4x4 tables (`-points spec`: at the spec point
  only). The 7x7 tables (timing and internal power) are also compared at the report's
  grid loads `MC(report_loads)` at the slew of the spec point (index_1[1], 0.0966 ns):
  0.001 pF is the grid point (1,0). The off-grid report load 0.005 pF is no Liberty
  entry: the bench neither simulates nor compares it (it once compared the table
  interpolated linearly between 1 and 23.4 fF there, 2-8 % off a simulation at 5 fF,
  which made a correct Liberty fail: "Findings on me_g1new_x1" below); `scripts/report.tcl` simulates its 5 fF figures
  and `tests/t12_report.tcl` checks them with a simulation of its own.
* **Arcs of each output O**: each arc's `timing_type` and `related_pin` come from what
  the simulation shows, and the simulation must agree with the functions (an event in
  which the outputs that switch are not the ones F says stops the run with an error):
  * O rises when CLK rises (vector set: every v with F_O(v)=1, held from the start,
    every output loaded by the table load): `rising_edge`, `cell_rise`,
    `rise_transition`.
  * O falls when CLK falls (vector set: every v; all inputs high, CLK rises and every
    output fires, the inputs 0 in v fall, then CLK falls): `falling_edge`, `cell_fall`,
    `fall_transition`. The all-ones vector must fire every output (else: error).
  * O rises when data pin P rises (vector set: every side vector s with F_O(s,P=0)=0
    and F_O(s,P=1)=1): `combinational`, `positive_unate`, rise only. The arc exists
    exactly when that set is not empty: an arc the contract implies that the Liberty
    lacks is a FAIL (`(missing: the simulation shows this arc)`), and so is one the
    Liberty has that the contract does not imply (`no such arc in the simulation`), or
    an arc given twice (an arc of one output also written under the other).
  Each table is checked against the worst over O's vector set, point by point.
* **Internal power** inside pin O, grouped by related pin (CLK `rise_power` evaluate,
  `fall_power` precharge; data pin `rise_power`): per event, the supply energy from the
  start of the event's edge until settled, less C_load x VDD^2 for every output that
  rises in it, divided by the number of outputs that switch in it (the share); the
  table of O is the worst share over O's vector set. A Liberty that counts an event
  whole on each output that switches (twice the share when both switch, as in every
  precharge of me_g1new_x1) fails.
* **setup_falling / hold_falling** on each data pin P (`rise_constraint`, every output
  loaded by 0.0234 pF): the worst (largest) over every output O that P can raise and
  every sensitising side vector s of (P, O); setup passes when O is above 90 % VDD at
  the CLK falling 50 % point, hold when O stays below 10 % VDD. A `fall_constraint` is a
  FAIL, because the contract defines none; so is a missing setup or hold on a pin that
  can raise an output.
* **Pin capacitance**: `rise_capacitance`, `fall_capacitance` and `capacitance` are
  each the largest over the contract's conditions (data pin P: every vector of the other
  data inputs, CLK low and CLK high; CLK: every vector), every output loaded by
  index_2[1]. The worst condition is printed in the point field.
* **Leakage**: one `leakage_power` per DC state, with its `when` (every input, CLK and
  every output) matched to a state the bench simulated: CLK=0 with every vector, and
  CLK=1 with every vector whose evaluate leaves no dynamic node floating. The bench finds
  the dynamic nodes in the netlist itself: the drain of a PMOS whose gate is the clock
  and whose source is the supply, pulled down by NMOS; a node has a keeper when another
  PMOS from the supply drives it. A keeperless node floats at CLK=1 when no path of
  conducting NMOS (gate a pin at 1) leads from it to ground. me_dand2_x1 (keeper): 8
  states; me_g1new_x1 (no keepers): 256 + 25 states. A `leakage_power` for any other
  state (for example a floating one) is a FAIL (`no such state`).
  `cell_leakage_power` is the mean of the states.
* **max_capacitance** of each output O: the bench simulates every event at that load
  and at the largest slew. The worst transition of O over its arcs and vectors must
  equal `max_transition` (index_1 last, 2.5074 ns) within the transition tolerance.
* **Other entries**:
  * `area` must equal the LEF `SIZE`.
  * `dont_touch` and `dont_use` must be `true`.
  * `pg_pin` names, `voltage_name` and `pg_type` must be correct.
  * Pin `direction` and `related_power_pin`/`related_ground_pin` must be correct.
  * `clock : true` must be set on the clock pin only.
  * Input `max_transition` must be index_1 last.
  * Each output's `min_capacitance` must be index_2 first.
  * Each output's `function` must equal that output in every DC state the bench
    simulated, precharge and evaluate: `CLK & F_O`, for example `(CLK&(A&B))`.
* **Structure**: any entry, group or arc of the cell that the bench does not know is a
  FAIL. So is any entry the contract requires that is missing, or any entry given twice.

## How it simulates

* **Stimulus**: every input edge is the contract's tanh edge, an exact term of a
  B-source in series with the pin's DC source (its current is the pin's). Each term's
  step, 50 % time and tau sit on DC nodes, so one circuit serves every event through
  `alter`.
* **One small circuit, many events.** Every deck holds ONE instance of the cell, every
  output loaded by the point's load, its own supply source (for energy) and a source
  per pin (for charge). A `.control` loop `alter`s the sources for each event, runs its
  transient (which starts from the DC operating point: "held from the start") and
  writes that event's waveforms with `wrdata`. No multi-instance netlist is built. A
  corner's parts (above: each runs one ngspice session of one thread at a time) run:
  * per timing point, one deck per kind of event (RE evaluate, FE precharge, CO data
    arc): me_g1new_x1 has 136 RE vectors (120 fire GG, 81 fire GP), 256 FE vectors and
    390 (P, s) CO events (456 (P, O, s) triples: one event measures every output it
    raises), 782 transients a point, 7 points (`-points spec`: 2);
  * per pin, one pin-capacitance deck (me_g1new_x1: 8 x 256 + 256 conditions);
  * leakage decks, one per pattern of output values (for its `.nodeset`), each DC state
    an `op` (me_g1new_x1: 281 states).

  Tcl takes the 50 % and 20-80 % crossings (linear between time points) of every
  output that switches, the trapezoid integrals of supply current (energy) and pin
  current (charge/V, pF). Every event is checked for settling, or the run stops with an
  error: before each edge and at the end of each window every output that switches is
  within 1 % of VDD of a rail (or, off the rail, moved under 0.1 % of VDD in the last
  `MC(ev_settle_ns)`/2); it crosses 50 % once; an output that does not switch stays
  within 10 % of VDD of its rail through the window (a keeperless cell's output rests a
  little off the rail, and drifts, while a floating dynamic node that shared its charge
  leaks: GG of me_g1new_x1 reached 24 mV in a data event at ss in the bench run of
  commit d1a3e46, 2026-12-17). Windows are an edge
  (+-2.5 slews) plus `MC(ev_settle_ns)` plus `MC(ev_settle_ns_per_pf)` x load (the
  inputs falling in FE, while the outputs hold, get the edge plus `MC(ev_settle_ns)`).
  A pin-capacitance window must hold its whole charge: the charge of its last
  `MC(ev_settle_ns)`/2 is under 5 % of the window's (the pin current rings step to
  step, trapezoidal integration of a source driving gates, about 1 % of the charge at a
  window's ends, commit 0124112). The outputs are not checked there: with the pin's
  edges, an output of a keeperless cell may rise part way and drift (GG of me_g1new_x1
  reached 0.245 V, 23 % of VDD, at ss on the schematic netlist (commit 0124112) when A1 pulses with A0, B2 and B3 high and
  CLK high: ng10 shares its charge with its stack, and GG = AOI21 reads it).
  120 ns/pF: GP of me_g1new_x1 (two series PMOS) rose at ss into 0.3 pF in 11 ns
  (20-80 %) and reached 99 % only after 26 ns; 80 ns/pF ended its window at 98.6 %, where
  the supply still owed about 5 fJ of its charge (commit 0124112, an earlier session's
  machine, 2026-12-17).
* **Time steps**: ngspice's own step control, tightened (`reltol=1e-5 trtol=1`,
  `MC(bench_options)`), places the time points; TMAX is half the expected output edge
  (0.05 ns + 12 ns/pF x load), kept within 0.5-400 ps. Against references with 20x finer
  TMAX and `reltol=1e-6` (a study of commit 0124112 whose decks are not kept, an earlier
  session's machine, 2026-12-17): me_g1new_x1 (schematic, tt; RE and FE events at slew/load
  0.0186/0.001, 0.0966/0.0234, 2.5074/0.3 and 2.5074/0.001) within 0.8 ps on delay and
  transition and 0.1 % on energy; me_dand2_x1's data arcs at (0,6) (C-only netlist, tt)
  within 1.4 ps (0.05 %) on delay, 5.4 ps (0.16 %) on transition, 0.15 % on energy.
  The former settings (PWL-sampled fast edges, `reltol=1e-4`, TMAX a tenth of the edge,
  at most 100 ps) were 35 ps (1.2 %) off on that B->X cell_rise, and cost twice the
  time points.
* **Setup/hold**: each trial is a transient of the one-instance deck with its sources
  altered, with a continuous metric per output: V(O,tf)/V - 0.9 for setup, and
  0.1 - peak(O)/V for hold. A single search brackets the offset where the metric crosses
  zero: a first round of `MC(bench_cons_k1)` trials over a guessed range (widened when it
  does not bracket), then two trials per round around a parabola/regula-falsi estimate on
  ln(0.1/(0.1 - m)), until the bracket is under `MC(bench_cons_eps_ns)` (1 ps), then
  interpolated inside it. The worst over the set (every (O, s) of the pin) is found by
  elimination, per (kind, pin, point):
  1. a pilot member is searched alone (the first pilot: the member whose data arc is
     slowest at the spec point for setup, fastest for hold; only an order);
  2. sweep: every remaining member is simulated at xs = the best pilot's answer +
     `MC(bench_cons_sweep_ns)` (0.2 ps); a member that passes there has its answer at or
     below xs and drops out;
  3. none left: the answer is the best pilot's (under the true worst by at most 0.2 ps).
     Otherwise the member failing worst at xs becomes the next pilot.

  Every member is simulated at every constraint point at least once. Trials use TMAX
  `MC(bench_cons_tmax_x)` x the deck's TMAX, with `MC(bench_cons_options)`.

### Own error: the step halved (`-step 0.5`, me_dand2_x1, C-only netlist, against the step of record; commit 0124112, an earlier session's machine, 2026-12-17)

| quantity | tt | ss |
| --- | --- | --- |
| delay | <= 0.93 ps, <= 0.09 % | <= 0.65 ps, <= 0.06 % |
| transition | <= 0.92 ps, <= 0.86 % | <= 0.94 ps, <= 0.75 % |
| energy | <= 0.36 % | <= 0.35 % |
| pin capacitance | <= 0.36 % | <= 0.26 % |
| leakage | 0 | 0 |
| setup/hold | <= 0.07 ps | <= 0.07 ps |

Setup/hold against a reference (`reltol=1e-6`, half the TMAX), me_dand2_x1 tt, all 24
values: within 0.52 ps (the same commit). Every error is a small fraction of its tolerance. (Measured with
`MC(ev_settle_ns_per_pf)` 80; 120 lengthens the windows only.)

## Tolerances (`tech/params.tcl`: `MC(bench_tol_*)`)

* **Delay and transition: max(3 %, 2 ps)** (`bench_tol_time_pct`, `bench_tol_time_ns`).
  * The two tools sample the same ideal edge on different time grids, and each tool's
    time step costs up to about 0.1 % on delays and about 1 % on transitions (char's
    "Accuracy" in char/README.md, the bench's "Own error" above: studies of commit
    0124112). Crossings are interpolated on different grids.
  * 3 % covers these with margin, yet real errors are far outside it. The wrong
    precharge vector was 17 % off on the old Liberty (fall_transition at (6,0): "Findings"
    below), and a wrong window or load is larger still.
  * The 2 ps floor applies where 3 % is under 2 ps (values under 67 ps, such as the
    transitions at the lightest load: from 50 ps (me_dand2_x1) and 28 ps (me_g1new_x1) at
    tt in the committed Liberty). There the fixed sub-ps errors above are
    a large share of 3 %.
* **Setup/hold: 2 ps** (`bench_tol_cons_ns`).
  * The characteriser writes the passing end of its final search interval, conservative
    by at most `MC(char_cons_eps)` (0.5 ps, char/README.md).  The time-step error of its
    setup/hold trials has not been measured for today's settings (the 0.6 ps once written
    here was the earlier characteriser's, commit bf4eb5f, 2026-12-16).
  * The bench's answer is within 0.52 ps of a finer reference, and under the worst of
    its set by at most 0.2 ps.
* **Internal power, pin capacitance and leakage: 5 %** (`bench_tol_power_pct`,
  `bench_tol_cap_pct`, `bench_tol_leak_pct`).
  * These are integrals of currents (or DC currents). They depend on where a window
    starts and ends, and on how current spikes are integrated. The smallest table
    entries (0.001 pF load) carry a large share of residual.
  * A real error is larger: the old `capacitance` (mean of rise and fall instead of the
    larger) was 14 % off ("Findings" below); an event counted whole on both outputs is 100 % off.

## Findings on the Liberty checked (me_dand2_x1)

* **Old characteriser** (before a908d26, run on the C-only netlist; the bench of commit
  bf4eb5f, an earlier session's machine, 2026-12-16), tt:
  * max_capacitance 0.3 pF: at 0.3 pF the worst transition is 3.437 ns, against a
    max_transition of 2.5074 ns.
  * falling_edge fall_transition (6,0): the Liberty has 0.1186 ns, the worst vector
    gives 0.1430 ns (vector A=0,B=1).
  * A/B `capacitance` (0.000935 against 0.001086).
  * Three setup/hold points 2.0-3.5 ps off (steps of 20-50 ps).
  * No function or dont_use.
* **The Liberty of the new characteriser** (lib/me_dand2_x1_{tt,ss}.lib as regenerated
  in the work tree of commit 0124112, 2026-12-17) passed all 216 entries at tt and at ss,
  including the report loads (1,0) and (1,@0.005) (when the bench still compared the
  interpolated table there). Committed lib/me_dand2_x1_{tt,ss}.lib (released at commit
  b1dcbd7, 2026-12-17): all 204 entries pass at tt and at ss (`-points all`), 124 with
  `-points spec` (`tclsh bench/run.tcl me_dand2_x1`, then `-points spec`, on a work tree
  of commit 6b0ad95, this workplace's 8-core AMD EPYC, 2026-12-18).

## Findings on me_g1new_x1

* **The 5 fF report load is not on the grid.** (Schematic netlist,
  tests/cases/char/me_g1new_x1.sch.spice; the bench of commit d1a3e46, an earlier
  session's machine, 2026-12-17.) A Liberty written from the bench's own
  values (exact at every grid point the bench checks) fails at (1,@0.005) at tt: the
  table interpolated between 1 fF and 23.4 fF is off the simulation at 5 fF by 4 % on
  GP's falling_edge cell_fall (0.1586 against 0.1651 ns), 8.4 ps on GP's fall_transition
  (0.0385 against 0.0469 ns) and 5.8 % on GP's A1 rise_power. So any Liberty on the
  kit's grid failed there, and a 5 fF figure read from the table is off by that much.
  The bench no longer simulates or compares (1,@0.005) (the report gives its 5 fF
  figures from its own simulation, checked by t12).
* **Structure of the released Liberty** (lib/me_g1new_x1_tt.lib, characterised on the
  C-only extraction; the bench of commit d1a3e46, 2026-12-17, on the Liberty of then): every arc (rising_edge and falling_edge of GG and GP, 16
  combinational arcs, 8 x 2 constraints), the 281 leakage states and both functions are
  what the bench expects (checked against the schematic netlist's measurements; its
  numbers differ from the extraction's by the parasitics, so they are not a verdict).
* **The released Liberty against the C-only extraction** (the Liberty committed at
  0124112, checked by the bench of commit d1a3e46, an earlier session's machine,
  2026-12-17, on `run/me_g1new_x1/me_g1new_x1.cap.spice` of 02:20 that day; timing, internal power, pin capacitance and leakage
  only: setup/hold and max_capacitance were not simulated in time): tt 11 of 1028 entries
  off, ss 41. The characteriser's screening missed the worst vector: GG falling_edge
  fall_transition (6,0) tt 0.0842 against 0.0974 ns (vector A0..A3 B0..B3 = 11101110;
  the Liberty's value lies inside the set's range 0.072-0.097); GG A2->GG cell_rise (6,0)
  tt 0.4456 against 0.5078 ns (side vector 0011010), the same on A3 and B3; GP A0/B0
  rise_transition (6,0) 6 % low. Internal power of the data arcs at ss up to 70 % above
  the bench's share (GG/A0 rise_power (0,6) 0.0110 against 0.0066 pJ; 30 entries). And the
  5 fF point of GP's falling_edge (above) at both corners.
* **The characteriser's Liberty of 2026-12-17 05:55** (`run/me_g1new_x1/char/`, C-only
  extraction `run/me_g1new_x1/me_g1new_x1.cap.spice`, `-points spec`; the bench of commit
  98ec324, an earlier session's machine): tt 2 of 686
  entries off, ss 3. `hold_falling` of A2 and B2 at (1,1) is 19-33 ps below the bench's
  worst member (tt A2 -0.2725 against -0.2533 ns, worst member GG with side vector
  A0 A1 A3 B0 B1 B2 B3 = 1000111; B2 -0.2715 against -0.2386 ns, GG:0110101; ss A2
  -0.4006 against -0.3839, B2 -0.3992 against -0.3663 ns); and at ss GG/B3
  `combinational` cell_rise (1,0) is 0.3219 against 0.3333 ns (3.4 %, tolerance 3 %):
  27 of the 64 side vectors are slower than the Liberty's value (the worst: A0 A1 A2 A3
  B0 B1 B2 = 1011100). Every other entry (pin capacitance, the 281 leakage states,
  max_capacitance, structure, both functions) passes. With those five values set to the
  bench's, all 40 `g1_*` cases of `tests/t10_bench.tcl` behave (faults caught on their
  entries, boundary cases fail just outside and pass just inside).
* **Charge sharing without keepers** (commit 0124112, 2026-12-17). At ss, with CLK high, A0, B2 and B3 high, a pulse
  on A1 lowers ng10 by sharing its charge with its stack, and GG (AOI21 of ng32 and
  np32 | ng10, np32 discharged) rises to 0.245 V (23 % of VDD) and keeps drifting; in
  the A1 data event with A0, B2, B3 high (GP rises, GG must stay low) GG reaches 24 mV
  within 1 ns and drifts on.

## Runtime

The figures of this section are from an earlier session's 8-core machine, other helpers'
runs sharing it, 2026-12-17: the parts table and wall times at commit 98ec324, the
one-session table at d1a3e46, except the paragraph "On this workplace's machine" below.
That machine was about 1.9x faster than the machine
of the later runs of the same day (me_dand2_x1's characterisation: 44-45 CPU-s a corner on the earlier,
83 on the later; README.md "Times" has the later machine's figures, each with its run).  CPU-s are
user + sys of each part's process (`/usr/bin/time`), summed.  The parts table's runs
still simulated the off-grid report load (1,@0.005) as a timing part (8 timing parts of
me_dand2_x1, where today's bench has 7; 3 of me_g1new_x1's spec run, where it has 2).

Parts, `MC_JOBS=4` (2026-12-17):

| cell (netlist), run | corner | timing points | pin capacitance | leakage | setup/hold | max_capacitance | total |
| --- | --- | --- | --- | --- | --- | --- | --- |
| me_dand2_x1 (C-only), `-points all` | tt | 8 parts, 7.3 CPU-s | 3 parts, 1.5 | 0.5-0.6 | 6 parts, 14.1-14.9 | 1 part, 0.9-1.0 | 19 parts, 24.4-25.4 CPU-s |
| me_dand2_x1 (C-only), `-points all` | ss | 8 parts, 7.1-7.2 | 3 parts, 1.5-1.6 | 0.5-0.6 | 6 parts, 12.9-13.2 | 1 part, 0.9 | 19 parts, 23.0-23.4 CPU-s |
| me_g1new_x1 (C-only), `-points spec` | tt | (1,1) 140.2, (1,0) 131.8, (1,@0.005) 133.9 | 9 parts, 326.8 (33.5-43.9 each) | 4.5 | (1,1): 174.4 | 2 loads, 160.9 + 167.1 | 16 parts, 1240 CPU-s |
| me_g1new_x1 (C-only), `-points spec` | ss | (1,1) 134.0, (1,0) 124.4, (1,@0.005) 128.3 | 9 parts, 326.6 | 5.7 | (1,1): 165.0 | 2 loads, 151.1 + 147.3 | 16 parts, 1183 CPU-s |

Wall time: me_dand2_x1 both corners 12-16 s (47-49 CPU-s); me_g1new_x1 `-points spec`
both corners 623 s (2422 CPU-s, 97 % of 4 cores busy). The one-session run of the same
me_dand2_x1 bench (before the parts) took 18.3 + 16.7 CPU-s, 20 s wall with one process
a corner: each part pays a tclsh start, its cache key (an md5 in Tcl, about 0.13 s) and
an ngspice start (about 0.2 s), and each setup/hold round a session of its own, about
7 CPU-s a corner for this small cell, under 1 % for me_g1new_x1.

On this workplace's machine (8-core AMD EPYC, a work tree of commit 6b0ad95, `taskset -c
6,7`, `MC_JOBS=2`, 2026-12-18): `tclsh bench/run.tcl me_dand2_x1` (`-points all`, 18
parts a corner) took 29 s wall and 56 CPU-s (`/usr/bin/time`); the bench's own sums: tt
27.9 CPU-s (timing 7 parts 8.1, pin capacitance 3 parts 1.6, leakage 0.6, setup/hold 6
parts 16.5, max_capacitance 0.9), ss 27.5 CPU-s (7.1, 1.8, 0.6, 17.2, 1.1).  The same
command again, every part cached, took 0.7 s wall.

The former one-session full bench of me_g1new_x1 (schematic netlist), for scale:

| cell (netlist) | corner | timing, capacitance, leakage | setup/hold | total |
| --- | --- | --- | --- | --- |
| me_g1new_x1 (schematic) | tt | 1649 CPU-s (6256 timing events, 2304 capacitance conditions, 281 operating points) | 1095 CPU-s (96 searches, 6335 trials) | 46 CPU-min |
| me_g1new_x1 (schematic) | ss | 1611 CPU-s | 989 CPU-s | 43 CPU-min |

An event costs 0.1-0.3 CPU-s (about 1 ms a time point for the 38-device cell: 120-280
points an event), a setup/hold trial about 0.17 CPU-s. A timing point of me_g1new_x1 is
782 events, 125-140 CPU-s; a max_capacitance load the same at the largest slew,
150-170 CPU-s. A cached check takes about 0.4 s for me_dand2_x1 (both corners) and
0.8 s for me_g1new_x1 (a corner).

`tests/t10_bench.tcl`: me_dand2_x1 (both corners, `-points all`, and its 66 cases)
takes 71 CPU-s, 35 s wall with `MC_JOBS=4`. me_g1new_x1 (`-points spec`) adds about
2400 CPU-s for both corners (10 minutes wall on 4 cores) plus its 40 cases (about 1 s
each, commit d1a3e46). The full sets are the cost: per timing point 782 transients, and
every member of every setup/hold set simulated at every constraint point; the bench
neither screens nor groups (that is what it checks the characteriser's screening
against). Of the spec run, the max_capacitance loads are a quarter; the off-grid report
load (1,@0.005), a tenth, is no longer simulated (the figures in the table above include it).

## Faults and boundary cases (tests/t10_bench.tcl)

`tests/cases/libfaults/*.case` each describe one planted fault: a Tcl dict with `cell`
(me_dand2_x1 when absent), `corner`, `edits`, `expect` (the entry that must FAIL, or
`pass`) and, for timing boundary cases, `premise`. `bench/libfault.tcl` applies a case to
a copy of `lib/CELL_<corner>.lib` in `run/t10/`. The edits it knows are scale, swap,
set, transpose, leastleak, capmin, fromcorner, bench (set to the bench's value x (1+a)
or + a), delete (an arc group), move (an arc group into another output pin) and addleak
(a leakage_power group). The bench then runs on the copy against the cached simulations,
at the cell's points (`-points all` for me_dand2_x1, `spec` for me_g1new_x1: tests/lib.tcl
`test_points`), and must FAIL on the case's `expect` entry, or pass when `expect pass`.
A case of a `-points spec` cell plants on an entry that run compares: a table at (1,1) or
(1,0), a setup/hold table at (1,1), or an entry without points.

me_dand2_x1 (38 faults, 28 boundary cases):

* **Scaled x2 and x0.5**: cell_rise, cell_fall, rise_transition, fall_transition, setup
  and hold rise_constraint, rise_capacitance, fall_capacitance, capacitance, one
  leakage_power, cell_leakage_power, rise_power, fall_power, max_capacitance (the only
  cases that simulate: the bench simulates at the new load).
* **Exchanged**: rise and fall tables; CLK rise_power and fall_power; rise_capacitance
  and fall_capacitance.
* **Swapped timing types**: the rising_edge and falling_edge arcs; setup and hold.
* **Other faults**: timing_sense flipped; a table transposed; the least-leaky state
  written as cell_leakage_power; a pin capacitance at its smallest condition (taken
  from the bench's per-condition data); a tt table in the ss Liberty.
* **Boundary cases** (`b_*`), against the bench's own value:
  * a delay where 3 % rules: x (1 +- 0.031) fails, x (1 +- 0.029) passes;
  * a transition where the 2 ps floor rules: +-2.1 ps fails, +-1.9 ps passes;
  * a setup and a hold value: +-2.1 ps fails, +-1.9 ps passes;
  * internal power, pin capacitance and cell_leakage_power: x (1 +- 0.052) fails,
    x (1 +- 0.048) passes.

  The test also checks that each time case sits where its rule applies.

me_g1new_x1 (`g1_*`, 12 faults, 28 boundary cases; they need `lib/me_g1new_x1_tt.lib`):

* a GG table and a GP table x2 and x0.5 (CLK->GG and CLK->GP cell_rise; a cell_fall
  of each);
* the GG and GP evaluate arcs exchanged (each output's tables given to the other);
* a data arc under the wrong output (A0->GP moved into GG: GG/A0/combinational given
  twice, GP's missing);
* a combinational arc missing (A3->GP);
* setup and hold of A0 exchanged;
* the share rule broken (the precharge energy counted whole on both outputs);
* a leakage entry for a floating state (CLK high, only A0 high);
* boundary cases as for me_dand2_x1, at the points the spec run compares: GG's
  cell_rise (1,1) (0.53 ns at tt in the committed Liberty: 3 % rules), GP's
  fall_transition (1,0) (0.029 ns there: the 2 ps floor rules), A0's setup (1,1), B0's hold (1,1), GP's CLK rise_power (1,1), A0's
  rise_capacitance and cell_leakage_power. (Before `-points spec` they sat at (3,3) and
  (0,0).)

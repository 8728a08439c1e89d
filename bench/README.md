# bench/: the independent Liberty bench

The bench re-simulates a cell's Liberty, entry by entry, and checks each value against
its own simulation. It implements the contract in char/README.md ("What is measured").
It shares no code with the characteriser (`char/`). It uses only `tech/params.tcl`, the
registry and file helpers of `scripts/common.tcl`, and the Liberty reader
`scripts/liberty.tcl`. Its decks, stimulus, time steps, measurements and search are its
own.

    tclsh bench/run.tcl CELL ?-corners tt,ss? ?-lib FILE_OR_DIR? ?-netlist FILE? ?-out DIR? ?-step F?

* `-netlist`: defaults to `run/CELL/CELL.cap.spice`, the C-only Magic extraction. That
  file is built first with `scripts/cell.tcl CELL -ifstale` when it is missing or stale.
* `-lib`: a folder holding `CELL_<corner>.lib` (the default is `lib/`, the committed
  Liberty), or one file when only one corner is given.
* `-out`: the cache folder (the default is `run/CELL/bench`). Each corner's measurements
  are kept in `OUT/<corner>/meas.tcl`, and the max_capacitance runs in
  `OUT/<corner>/maxcap_<load>.tcl`. Every file stores the key of what was simulated: an
  md5 of the netlist text, the corner's model, voltage and temperature, the kit's index
  grids, the registry line, the bench's own code (`bench/sim.tcl`), its `MC(bench_*)`
  numbers and `-step`. A second Liberty checked against the same netlist and corner
  runs no simulation (about 0.3 s). Change any of those inputs and that corner is
  simulated again.
* `-step F`: scales every time step by F. It exists for the step-halving check below.
* Corners that need simulating run as child processes (`bench/sim.tcl`), at most `MC_JOBS` at a time (default: nproc),
  with one ngspice each. The bench prints `bench: CELL corner simulated in T s, C CPU-s`.
* Output: one line per comparison:

      ok   me_dand2_x1 tt X/CLK/rising_edge/cell_rise (3,3) lib 0.893396 bench 0.893151 diff 0.000245 tol 0.0268

  The fields are: verdict, cell, corner, entry, table point (or the worst condition, or
  `-`), the Liberty's value, the bench's value, the difference and the tolerance.
  Structural checks print the expected text in the bench field (for example `(missing)`
  or `(not an entry of the contract)`). Each corner ends with
  `BENCH PASS CELL corner (N entries)`, or with
  `BENCH FAIL CELL corner: <first failure> (K of N off)`.
* Exit status: 1 on any FAIL. Bad input prints one `error: ...` line and exits 1. With
  no kit, it prints one `nokit: ...` line.

## What it checks

* **Header**: `nom_voltage`, `nom_temperature`, `voltage_map` and
  `operating_conditions` must be the corner's `MC(corner,...)`. Units must be ns, pF,
  pW and V. The thresholds must be 50/20/80 and `slew_derate_from_library` 1.
* **Tables**: every table's `index_1`/`index_2` must be the kit's grid. The bench reads
  `TIMING_DELAY_7x7ds1` and `CONSTRAINT_4x4` from the kit's
  `sg13g2_stdcell_typ_1p20V_25C.lib` itself. Values are compared at the four corners and
  the middle of each table: (0,0) (0,6) (6,0) (6,6) (3,3), or (0,0) (0,3) (3,0) (3,3)
  (2,2) for 4x4, and at `MC(spec_point)` (1,1): the point of the specify delays and of
  the figures in `reports/`, so every reported figure is checked too.
* **Arcs**: each arc's `timing_type` and `related_pin` come from what the simulation
  shows:
  * X rises when CLK rises: `rising_edge`, with `cell_rise` and `rise_transition`.
  * X falls when CLK falls: `falling_edge`, with `cell_fall` and `fall_transition`.
  * X rises when P rises: `combinational`, with `timing_sense` `positive_unate`.

  Each table is checked against the worst (largest) value over the contract's vector
  set, taken point by point. This applies to `cell_*` and `*_transition`, and to the
  `rise_power`/`fall_power` of `internal_power` (grouped by related pin).
* **setup_falling / hold_falling** on each data pin: `rise_constraint` against the
  bench's own search, the worst over the sensitising side vectors. A `fall_constraint`
  is a FAIL, because the contract defines none.
* **Pin capacitance**: `rise_capacitance`, `fall_capacitance` and `capacitance` are
  each the largest over the contract's conditions. The condition is printed in the
  point field.
* **Leakage**: one `leakage_power` per state, with its `when` matched to a state the
  bench simulated. `cell_leakage_power` is the mean of the states.
* **max_capacitance** of X: the bench simulates every arc and vector at that load and
  at the largest slew. The worst transition must equal `max_transition` (index_1 last,
  2.5074 ns) within the transition tolerance.
* **Other entries**:
  * `area` must equal the LEF `SIZE`.
  * `dont_touch` and `dont_use` must be `true`.
  * `pg_pin` names, `voltage_name` and `pg_type` must be correct.
  * Pin `direction` and `related_power_pin`/`related_ground_pin` must be correct.
  * `clock : true` must be set on the clock pin only.
  * Input `max_transition` must be index_1 last.
  * X's `min_capacitance` must be index_2 first.
  * X's `function` must equal X in every DC state the bench simulated, precharge and
    evaluate. That means `CLK & F`, for example `(CLK&(A&B))`.
* **Structure**: any entry, group or arc of the cell that the bench does not know is a
  FAIL. So is any entry the contract requires that is missing, or any entry given twice.

## How it simulates

* **Stimulus**: each edge is the contract's tanh edge. Edges faster than
  `MC(bench_bsrc_slew)` (0.5 ns) are PWL samples every ln2/6 tau over +-3 slews. The
  20 %, 50 % and 80 % points are exact samples, and the largest deviation is 0.064 % of
  VDD: at most 0.5 ps of edge timing at 0.33 ns slew, 0.03 ps at 0.0186 ns. Slower
  edges are exact tanh terms of a B-source in series with the PWL source. Their step,
  50 % time and tau sit on DC nodes, so one deck serves every trial through `alter`.
  At a 2.5 ns slew, the PWL samples would shift a constraint by up to 10 ps (n=3; about
  3 ps at n=6), which is why slow edges are exact.
* **Decks**: one ngspice session (one thread) runs in turn:
  * one timing deck per table point;
  * one pin-capacitance deck;
  * one leakage deck (DC operating points, each started from its X with `.nodeset`).

  Each deck holds one instance per arc and vector. Every instance has its own supply
  and input sources (for energy and charge), and all instances share the time of the
  measured edge. `wrdata` writes X and the source currents. Tcl takes the 50 % and
  20-80 % crossings (linear between time points) and the trapezoid integrals of supply
  current (energy, pJ, less C V^2 when X rises) and pin current (charge/V, pF).

  Every event is checked for settling: X must be within 1 % of a rail before each edge
  and at the end of each window. Otherwise the run stops with an error. Windows are an
  edge (+-2.5 slews) plus `MC(bench_settle_ns)` plus `MC(bench_settle_ns_per_pf)` x
  load.
* **Setup/hold**: the bench does not bisect. Each trial gives a continuous metric:
  V(X,tf)/V - 0.9 for setup, and 0.1 - peak(X)/V for hold. A bracketing search finds
  the offset where the metric crosses zero:
  * a first round of `MC(bench_cons_k1)` trials over a guessed range (widened when it
    does not bracket);
  * then two trials per round, around a parabola/regula-falsi estimate on
    ln(0.1/(0.1 - m)), which is near linear where X approaches a rail exponentially;
  * the search stops when the bracket is under `MC(bench_cons_eps_ns)` (1 ps) and
    interpolates inside it.

  One session per round runs a one-instance deck per table point, with each trial a
  transient with its sources altered. This takes about 12 trials per search, about 250
  per corner.
* **Time steps**: TMAX is 1/10 of the faster of the expected X edge (0.05 ns +
  12 ns/pF x load) and the fastest B-source edge, kept within 0.5-100 ps. PWL edges are
  breakpoints, so ngspice steps through them. Setup/hold trials use 6 x that TMAX,
  with ngspice's own step control tightened (`reltol=1e-6 trtol=1`).

### Own error: the step halved (`-step 0.5`, me_dand2_x1, against the step of record)

| quantity | tt | ss |
| --- | --- | --- |
| delay | <= 1.5 ps, <= 0.08 % | <= 1.3 ps, <= 0.04 % |
| transition | <= 1.3 ps, <= 0.25 % | <= 1.1 ps, <= 0.11 % |
| energy | <= 0.07 % | <= 0.04 % |
| pin capacitance | <= 0.0002 % | <= 0.0003 % |
| leakage | 0 | 0 |
| setup/hold | <= 0.05 ps | <= 0.05 ps |

Against a reference with a 4x finer TMAX (8 ps) at reltol 1e-4, twelve setup/hold
values at (0,0), (2,2) and (3,3) agree within 0.09 ps. Every error is a small fraction
of its tolerance.

## Tolerances (`tech/params.tcl`: `MC(bench_tol_*)`)

* **Delay and transition: max(3 %, 2 ps)** (`bench_tol_time_pct`, `bench_tol_time_ns`).
  * The two tools sample the same ideal edge differently (PWL vs tanh, up to 0.5 ps).
    Each tool's time step costs up to 0.3 %. Crossings are interpolated on different
    time grids.
  * 3 % covers these with margin, yet real errors are far outside it. The wrong
    precharge vector was 17 % off on the old Liberty (fall_transition at (6,0)), and a
    wrong window or load is larger still.
  * The 2 ps floor applies where 3 % is under 2 ps (values under 67 ps, such as the
    50-70 ps transitions at the lightest load). There the fixed sub-ps errors above are
    a large share of 3 %.
* **Setup/hold: 2 ps** (`bench_tol_cons_ns`).
  * The characteriser writes the passing end of its final bisection interval, which is
    conservative by up to 0.5 ps. Its own step error is up to 0.6 ps (char/README.md).
  * The bench's root is within 0.1 ps of a finer reference.
  * 2 ps is the sum with margin. The measured difference is at most 1.09 ps.
* **Internal power, pin capacitance and leakage: 5 %** (`bench_tol_power_pct`,
  `bench_tol_cap_pct`, `bench_tol_leak_pct`).
  * These are integrals of currents (or DC currents). They depend on where a window
    starts and ends, and on how current spikes are integrated. The smallest table
    entries (0.001 pF load) carry a large share of residual.
  * The measured agreement on everything else is within 0.72 % (power), 0.45 %
    (capacitance) and 0.001 % (leakage).
  * A real error is larger: the old `capacitance` (mean of rise and fall instead of the
    larger) was 14 % off.

## Findings on the Liberty checked (me_dand2_x1)

* **Old characteriser** (before a908d26, run on the C-only netlist), tt:
  * max_capacitance 0.3 pF: at 0.3 pF the worst transition is 3.437 ns, against a
    max_transition of 2.5074 ns.
  * falling_edge fall_transition (6,0): the Liberty has 0.1186 ns, the worst vector
    gives 0.1430 ns (vector A=0,B=1).
  * A/B `capacitance` (0.000935 against 0.001086).
  * Three setup/hold points 2.0-3.5 ps off (steps of 20-50 ps).
  * No function or dont_use.
* **New characteriser** (a908d26; its Liberty is the committed `lib/` of d29e9ce):
  * tt passes every one of its 172 entries.
  * At ss, one entry fails: CLK `rise_power` at (0,0) (slew 0.0186 ns, load 0.001 pF).
    The Liberty has 0.0043795 pJ, the bench 0.0046650 pJ (-6.1 %, tolerance 5 %).
    * The bench's supply energy reaches the Liberty's value 0.43 ns after the CLK edge,
      while X is at about 91 %.
    * X is within 1 % of VDD only at 0.50 ns, when the energy is 0.004618 pJ. The
      bench measures 0.004665 pJ once X has settled.
    * A deck written by hand (not by the bench) gives the same charge, 5.39 fC, which
      is 0.00466 pJ less C V^2.
    * So the characteriser's window for this point seems to end before X settles. The
      contract asks "until settled". Every other ss power point agrees within 0.41 %.

## Runtime

On this machine, with other work running, me_dand2_x1 takes:

| corner | CPU time | wall |
| --- | --- | --- |
| tt | 29-41 CPU-s | 30-41 s |
| ss | 27-39 CPU-s | 30-41 s |

The spread is between runs at different machine load. The two corners run in parallel.
About 8 s of each corner goes to the timing, pin-capacitance and leakage decks, and the
rest to setup/hold (about 250 trials). A cached check takes 0.3 s. A max_capacitance
load not yet simulated adds one deck (about 2 s). `tests/t10_bench.tcl` as a whole
takes 85-107 CPU-s (60-68 s wall).

## Faults and boundary cases (tests/t10_bench.tcl)

`tests/cases/libfaults/*.case` each describe one planted fault. `bench/libfault.tcl`
applies a case to a copy of `lib/me_dand2_x1_<corner>.lib` in `run/t10/`. The edits it
knows are scale, swap, set, transpose, leastleak, capmin, fromcorner, and bench (set to
the bench's value x (1+a) or + a). The bench then runs on the copy against the cached
simulations and must FAIL on the case's `expect` entry, or pass when `expect pass`.

* **Scaled x2 and x0.5**: cell_rise, cell_fall, rise_transition, fall_transition, setup
  and hold rise_constraint, rise_capacitance, fall_capacitance, capacitance, one
  leakage_power, cell_leakage_power, rise_power, fall_power, max_capacitance.
* **Exchanged**: rise and fall tables; CLK rise_power and fall_power; rise_capacitance
  and fall_capacitance.
* **Swapped timing types**: the rising_edge and falling_edge arcs; setup and hold.
* **Other faults**:
  * timing_sense flipped;
  * a table transposed;
  * the least-leaky state written as cell_leakage_power;
  * a pin capacitance at its smallest condition (taken from the bench's per-condition
    data);
  * a tt table in the ss Liberty.
* **Boundary cases** (`b_*`), against the bench's own value:
  * a delay where 3 % rules: x (1 +- 0.031) fails, x (1 +- 0.029) passes;
  * a transition where the 2 ps floor rules: +-2.1 ps fails, +-1.9 ps passes;
  * a setup and a hold value: +-2.1 ps fails, +-1.9 ps passes;
  * internal power, pin capacitance and cell_leakage_power: x (1 +- 0.052) fails,
    x (1 +- 0.048) passes.

  The test also checks that each time case sits where its rule applies.

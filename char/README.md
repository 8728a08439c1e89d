# char/: characterising merit-carry's domino cells

Uses ngspice with the IHP SG13G2 kit models, iverilog and OpenSTA. The scripts are
written in Tcl (tclsh 8.6). They always set `PDK=ihp-sg13g2` for their child processes.
`PDK_ROOT` defaults to `/opt/pdk`.

## Usage

    tclsh char/run.tcl CELL ?-corners tt,ss? ?-netlist FILE? ?-out DIR? ?-only func? ?-points all|spec|replay? ?-record DIR? ?-model FILE.v?

* `CELL` needs a line in the registry `cells/LIST` (clock, output and supply pins, the
  data inputs and the evaluate function) and a model in `cells/CELL.v`.
* Default netlist: `run/CELL/CELL.cap.spice`, Magic's extraction with every parasitic
  capacitance and the coupling capacitors kept as coupling (`ext2spice cthresh 0`), no
  resistance.  It is built first (`scripts/cell.tcl CELL -ifstale`) when missing or
  stale.  Why not the R+C netlist `CELL.rcx.spice` (extresist): it turns coupling into
  ground capacitance and counts the pins' coupling twice (the dynamic node of
  me_dand2_x1 carries 0.655 fF in it against 1.030 fF; `scripts/netcap.tcl` prints the
  comparison), and its resistors are at most 18.5 ohm, far too small to matter (both from
  `make cell C=me_dand2_x1` and `tclsh scripts/netcap.tcl run/me_dand2_x1/me_dand2_x1.cap.spice
  run/me_dand2_x1/me_dand2_x1.rcx.spice me_dand2_x1` on a work tree of commit 6b0ad95,
  this workplace's 8-core AMD EPYC, 2026-12-18).  It stays as a
  cross-check: `tests/t9_gates.tcl` prints its net-by-net comparison.  Devices can be
  X-calls of `sg13_lv_nmos/pmos`, or M-lines, which are rewritten to X-calls in the run
  folder's copy `cell.spice`.
* Default corners: `MC(corners)` in tech/params.tcl, i.e. tt (mos_tt, 1.20 V, 25 C)
  and ss (mos_ss, 1.08 V, 125 C).
* Output (OUT defaults to `run/CELL/char`):
  * `OUT/CELL_<corner>.lib`
  * `OUT/CELL_<corner>.worst`, the record of worst members (below): for every value of
    the Liberty the member of its vector set that gave it; `make release` commits it
    beside the Liberty as `lib/CELL_<corner>.worst`
  * `OUT/CELL.v`
  * `OUT/<corner>/`, the run folder: `cell.cir` (the one-instance circuit), `cell.spice`
    (the netlist copy), `.spiceinit` copied from the kit, `ngspice.log` (the whole
    session's transcript), `results.tcl` (what the corner's worker measured), the
    iverilog testbench, `sta/` (the OpenSTA check) and `yosys.log` (the Yosys check).
* `-points spec` characterises the specify point alone (`MC(spec_point)` in every 7x7
  table, `MC(spec_cons_point)` in the setup/hold tables, each over its full vector set;
  pin capacitance, leakage and the functional check as always) and writes every table as
  a 1x1 table with its own `index_1`/`index_2` and no `max_capacitance`;
  `scripts/libcmp.tcl -subset` compares such a file with a full Liberty.  The suite uses
  it for cells with more than `MC(test_full_inputs)` data inputs (t2, t3); the full run
  (`-points all`, the default) is what `make release` takes, after the bench passes it.
* `-points replay` (the suite's mode for a cell with more than `MC(test_full_inputs)`
  data inputs, t2 and t3) simulates every point of every table again, each on the
  member(s) that the record of a full run, `-record DIR` (default `lib/`, the committed
  `CELL_<corner>.worst`), names as the worst there; setup and hold are searched again on
  the recorded side, starting from the recorded value; pin capacitance on the recorded
  conditions; leakage (every state) and the functional check (every precharge member at
  the specify point, as the full run's screening simulates it) as in a full run.  It
  writes a full Liberty, every table 7x7 (4x4) and max_capacitance, whose header says
  `-points replay`; `make release` refuses it.  On the netlist of the full run it gives
  the full run's numbers: me_dand2_x1 every number equal (`-points replay -record` on the
  folder of a full run of `tclsh char/run.tcl me_dand2_x1`: the two Liberty files differ
  only in their header comment; commit 6b0ad95, this workplace's 8-core AMD EPYC,
  2026-12-18, 28 s wall, 50 CPU-s); me_g1new_x1 (the replay of
  README.md "Times", work tree of commit 7d36b48, against the Liberty of the full run of a
  fresh clone of 529170a, both on that day's 8-core Intel Xeon, 2026-12-17), replayed on
  another extraction of the same layout (Magic orders its coupling capacitors otherwise,
  so ngspice's matrix differs), 6832 of 6869 numbers of the tt Liberty equal and 6817 of
  the ss one, the rest within 0.77 % (internal power at the heaviest load, 0.3 pF, where
  the cell's 0.006 pJ is the difference of a supply energy and C_load VDD^2 some 70x
  larger) and 0.25 ps (setup/hold: the search's half step; within libcmp's 0.5 ps
  floor).  At those few internal power numbers a change of 1.2 % toward the replayed
  value can stay within 1 % of it and pass; that noise is in any regeneration on another
  extraction, the full one too.  Elsewhere `scripts/libcmp.tcl` of the committed Liberty against it judges every
  committed number, at every point, against what the sources give for the recorded
  member.  What it does not judge: whether the recorded member is still the worst of its
  set on a changed netlist (the full run and the full bench at `make release` do that;
  the suite's bench, `-points spec`, checks every entry kind over the full sets at the
  specify point); t3 therefore also requires that the committed Liberty, its record and
  the netlist the suite extracts are one netlist (the signature below).  A record that
  is missing, unparsed, of a `-points spec` run, or without a member for some key and
  point is an error.
* The netlist's signature (`ch::netsig` in char/lib.tcl): md5 of its statements with
  continuation lines joined and comments dropped, each capacitor as its two nodes
  (sorted) and value without its name, the statements sorted.  Magic numbers and orders
  the coupling capacitors of the same extraction differently from run to run, so the
  file's own md5 differs where the circuit does not.  The Liberty header, `results.tcl`
  and the record carry it; `-reuse` refuses the results of another netlist (issue 21:
  the committed me_g1new_x1 Liberty had tables simulated before the CLK pin was
  extended and pin capacitance and setup/hold after it, which no full run gives), and
  `make release` refuses a Liberty or record whose signature is not that of the
  extraction as it is now.
* `-only func` runs the functional check alone (on a work tree of commit 6b0ad95, this
  workplace's 8-core AMD EPYC, `taskset -c 6,7`, `MC_JOBS=2`, 2026-12-18, both corners at
  once: `tclsh char/run.tcl me_dand2_x1 -only func` 1.8 s wall, 2.7 CPU-s; for the 256
  precharge events of an 8-input cell, `tclsh char/run.tcl me_g1new_x1 -only func` 107 s
  wall, 212 CPU-s); `-model FILE.v` takes another
  Verilog reference than `cells/CELL.v` (the test cases of the check use both).
* Exit status:
  * 0 when every check passes.
  * 1 on any of these: `FUNC FAIL`; a missing measurement; a Liberty file that OpenSTA
    or Yosys warns about; a Verilog file that does not compile; a usage error.
* Errors print one line, `error: ...`, and nothing is written. This covers an unknown
  cell, a missing netlist and an unknown corner. A missing `$PDK_ROOT/ihp-sg13g2`
  gives `error: nokit: ...`.
* `-reuse setup_hold` or `-reuse capacitance` (for development) runs that phase again on
  the results of the last run in OUT (everything else, and the proxies, from its
  `results.tcl` and screening files), as a full run would, and writes the views; only
  when that run simulated the same netlist (the signature below), else one error line.
* `-reuse 1` (for development) skips the simulations and post-processes the existing
  `results.tcl` files.
* `CELL` may have several outputs (registry `output` a list, `function` a dict output ->
  evaluate function); every entry below holds per output (the multi-output contract).

Example with the hand netlist (2 corners in parallel, one core each):

    tclsh char/run.tcl me_dand2_x1 -netlist tests/cases/char/me_dand2_x1.sch.spice

## Simulation set-up

* **One ngspice session per corner**, in pipe mode (`ngspice -p`, `set num_threads=1`),
  driven by a child process of `char/run.tcl` (the same script with `-worker CORNER`);
  the corners run in parallel, at most `MC_JOBS` at a time.  The session loads ONE small
  circuit once (`cell.cir`: one instance of the cell, one capacitor per output, one
  source per input) and then runs one transient (or operating point) per *event*, with
  the sources, the loads and the breakpoints changed by `alter` in between.  Tcl decides
  each next event from the results of the last (screening, searches), so nothing is
  simulated that is not used.  A cell with at most `MC(char_func_full_inputs)` inputs
  runs its functional deck (`func.cir`, one long transient) first.
* **Stimulus:** every input is a B-source, its base level plus three tanh edges
  `v = V/2 (1 + tanh((t - t50)/tau))`, `tau = slew / (2 atanh 0.6)` (20-80 % time = the
  table slew), whose amplitude, 50 % time and tau sit on DC nodes: altering those moves
  the edges exactly (no sampling).  A tanh edge matched the kit's inv_1 Liberty within
  -3..-6 %, a linear ramp was off by up to 21 % (a study of commit 7a17965 whose deck is
  not kept, an earlier session's machine, 2026-12-16).
* **Thresholds** (tech/params.tcl, matching the kit): delay 50 % to 50 %, transition
  20-80 %, `slew_derate_from_library 1`, tables 7x7; `index_1` (input slew, ns) and
  `index_2` (load, pF) from the kit's `sg13g2_stdcell_typ_1p20V_25C.lib`
  (`TIMING_DELAY_7x7ds1`), and the 4x4 constraint grid (`CONSTRAINT_4x4`).
* **Time steps tied to the edges:** a PWL source on a dummy resistor has its corners at
  every input edge of the event, at -3, -1.5, 0, 1.5 and 3 tau from its 50 % point
  (`MC(char_bp_tau)`), so ngspice lands
  on each edge's 50 % point and steps finely through every edge; elsewhere its own step
  control (`MC(char_options)`: `reltol=1e-5 trtol=1`) chooses the step, with TMAX the
  expected output edge (0.04 ns + 12 ns/pF x load) / 5, kept within 20-400 ps
  (`MC(char_tmax_*)`); setup/hold trials take TMAX at most 50 ps
  (`MC(char_cons_tmax)`).  Every timing event follows the contract's timeline (below,
  "The event timeline"); a warning is printed when an output has not settled to within
  1 % at the end of its window (the window is never stretched: it is the contract's).
* **Accuracy** (a study of commit 0124112 whose decks are not kept, an earlier session's
  machine, 2026-12-17: these settings against 0.5 ps fixed steps at default tolerances, on
  me_g1new_x1's schematic netlist at tt, the evaluate events of three vectors (all ones,
  A1 A2 A3 B0 high, A0 B3 high) at slew/load (0,0), (0,6), (6,0), (6,6), (2,3), both
  outputs): delay within 0.10 % (1.4 ps on 1.4 ns), transition
  within 1.06 % (0.65 ps, on a 61 ps transition; within 0.5 % above 130 ps), energy within
  0.19 %; 15 events in 2.7 CPU-s.  Breakpoints every tau/2 over +-4 tau cost 15 % more
  time points for 0.084 % / 0.80 % / 0.04 %; none at all (only the 50 % point) gave
  0.43 % on energy; `reltol=1e-4` with the same TMAX gave up to 3.4 % (2.1 ps) on
  transitions, `reltol=2e-5` 1.7 % (1.3 ps); a global TMAX of a tenth of the faster edge
  (the earlier characteriser's) is as accurate but costs 3-10x the time points at slow
  slews (a 5 ps TMAX over a 13 ns window).  The sub-ps transition error stays far inside
  the bench's max(3 %, 2 ps).
* **me_dand2_x1 against the earlier characteriser** (a deck per table point, a tenth of
  the faster edge as TMAX; the Liberty committed before this change), both on the
  extraction (commit 0124112, an earlier session's machine, 2026-12-17): delays within 0.35 % (2.7 ps on 0.78 ns), transitions within 1.05 %
  (0.8 ps), pin capacitance within 0.42 %, leakage equal, setup/hold within 0.9 ps,
  internal power within 1.8 % (CLK `rise_power` at the lightest load, where the bench had
  found the earlier window ending before X settled).  Beyond libcmp's 1 %, so
  me_dand2_x1's Liberty and Verilog were released again from this characteriser; the
  bench passed both corners then (216 entries each, the off-grid report load still among
  them; the earlier ss Liberty failed one, that `rise_power`).  The Liberty committed
  today (released at b1dcbd7) passes all 204 entries of each corner (bench/README.md,
  "Findings", the run of commit 6b0ad95).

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

**The event timeline** (numbers `MC(ev_*)` in tech/params.tcl, read by both tools): an
edge of slew s spans t50 +- E s (E = `MC(ev_edge_slews)`, 2.5: the tanh is within 0.1 %
of its levels there); the first edge of an event has t50 = `MC(ev_t0_ns)` + E s; after an
edge the outputs get W(L) = `MC(ev_settle_ns)` + `MC(ev_settle_ns_per_pf)` x L (1.0 ns +
120 ns/pF) at load L, so that edge's window ends at t50 + E s + W(L); the next edge starts
there (its t50 one span of its own slew later), and the event ends at the last window's
end.  A window in which no output switches (the data inputs falling in a precharge event,
outputs holding) gets W(0).  Every "until settled" below means the end of that window, so
the energy of an event and the time a keeperless cell's floating nodes drift before the
next edge are the same in every tool (me_g1new_x1's data arcs at ss differed by up to
70 % in internal power while each tool waited for its own idea of "settled": the bench run
of commit d1a3e46, 2026-12-17, bench/README.md "Findings on me_g1new_x1").

Where a table claims a worst case it is the **largest value over the vector set named
for it**, taken point by point (delay, transition and energy each on their own).

* **Functional check.** Every vector is applied in precharge (CLK=0) and then evaluated
  (CLK rises with the inputs set up); every monotonic input rise during evaluate; every
  fall of the inputs after firing (X must hold), followed by precharge.  4 ns a vector,
  0.0966 ns edges, 0.0234 pF load.  X is sampled 0.1 ns before the end of each vector and
  read as 0 below 10 % VDD, 1 above 90 % VDD and X otherwise; the reference is
  `cells/CELL.v` simulated with iverilog on the same vectors.  For a cell with more than
  `MC(char_func_full_inputs)` (4) inputs it is reduced to every vector precharged and
  then evaluated, each after the all-ones vector (below); the full equation check with
  glitch and supply-current limits is func/'s.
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
  The characteriser finds o and h by a bracketing search and writes the passing end of
  its final interval (conservative by at most `MC(char_cons_eps)`, 0.5 ps).
* **max_capacitance** of X: for every transition table of X (rise_transition of the
  rising_edge and combinational arcs, fall_transition of the falling_edge arc), the load
  at which its row at the largest input slew (index_1 last) reaches `max_transition`
  (the largest index_1 value, 2.5074 ns), by linear interpolation between the two table
  loads around it (the last load when the row stays below it); the least of these.
* **Several outputs (the multi-output contract).**  A cell has outputs O (registry
  `output`, a list), each with its evaluate function F_O (registry `function`, a dict).
  Everything above for X holds per output O, with these rules where it was silent:
  * CLK->O `rising_edge` (evaluate): vector set = every vector v with F_O(v)=1, held
    from the start; CLK low (precharged), then CLK rises (table slew).  The other
    outputs load: every output always carries the same table load (one capacitor per
    output, the table's load).
  * CLK->O `falling_edge` (precharge): vector set = every vector v: all data inputs
    high, CLK rises (0.0966 ns) and every output fires (the all-ones vector must fire
    every output, else error); the inputs that are 0 in v fall (0.0966 ns) while CLK
    stays high (outputs hold); then CLK falls (table slew).
  * data pin P -> O `combinational`, `positive_unate`, rise only: vector set = every
    vector s of the other data inputs that sensitises P for O (F_O(s,P=0)=0 and
    F_O(s,P=1)=1), held from the start; CLK rises (0.0966 ns) with P low, then P rises
    (table slew).  An arc exists exactly when that set is not empty.
  * Internal power, inside pin O, grouped by related pin (CLK: rise_power = evaluate,
    fall_power = precharge; data pin: rise_power): the supply energy of the event (from
    the start of the event's edge until settled) less C_load x VDD^2 for EVERY output
    that rises in that event, DIVIDED BY THE NUMBER OF OUTPUTS THAT SWITCH IN THAT EVENT
    (so a tool that adds the internal power of every output that toggles counts the
    event once); the table of O is the worst over O's vector set.
  * setup_falling / hold_falling on data pin P (rise_constraint, CONSTRAINT_4x4, every
    output loaded by 0.0234 pF): for every output O that P can raise and every
    sensitising side vector s of (P,O), setup and hold as above with O in the place of
    X (setup passes when O is above 90 % VDD at the CLK falling 50 % point; hold passes
    when O stays below 10 % VDD); the table is the worst (largest) over all those (O, s).
  * Pin capacitance: as above (data pin P: every vector of the other data inputs, CLK
    low and CLK high; CLK: every vector), every output loaded by index_2[1]; worst over
    the conditions.
  * Leakage: a DC operating point for CLK=0 with every vector, and for CLK=1 with every
    vector whose evaluate leaves no dynamic node floating (a dynamic node: the drain of a
    PMOS whose gate is CLK and source VDD, pulled down by NMOS; it floats in evaluate
    when its pull-down network does not conduct and no keeper holds it, e.g. every
    non-firing node of the keeperless me_g1new_x1; such a state is not a DC state and
    gets no entry, as "fired, then inputs fell" already has none).  `when` names every
    input and every output; cell_leakage_power is the mean of the states.
  * max_capacitance of each output O from O's own transition tables (as for X).
  * The output function of O is `CLK & F_O`, e.g. `(CLK&(...))`.
  * "The worst over a vector set" is the definition; how the characteriser finds it is
    its own business (it may screen vectors at some table points, group vectors that
    give identical circuit states, etc., and must say how, below), but the bench
    (bench/) computes the worst over the FULL set at every point it checks, so a
    characteriser that misses the worst vector fails the bench.
* **Area:** LEF `SIZE` from `run/CELL/CELL.lef` (or `lef/CELL.lef`).

## How char/run.tcl finds the worst of each vector set

The sets, per corner: evaluate = every vector firing some output (each event measures
every output it fires), precharge = every vector, data pin P = every side vector that
sensitises P for some output (each event measures every output P raises with it).

* **Sets of at most `MC(char_full_max)` (16) members are simulated whole at every table
  point** (me_dand2_x1: every set, so its tables are the worst over the full sets
  everywhere).
* **Larger sets: screened.**  At the screening points `MC(char_screen)` ((1,1), the
  specify point, moderate slew and load, where the dynamic nodes rank the vectors; (0,6),
  the fastest slew and the heaviest load, where the output stages do; (6,0), the slowest
  slew at the lightest load, where the clock's and the data's own edges do: screening at
  (1,1) and (0,6) alone missed the worst vectors there, GG fall_transition 0.0842 against
  the bench's 0.0974 ns at tt in the bench run of commit d1a3e46, 2026-12-17) every member is
  simulated, so those points are exact over the full set.  The other 46 points simulate
  candidates only: a few members such that every quantity (delay, transition, energy of
  every output) at every screening point has a candidate within
  `MC(char_screen_tie_pct)` (0.2 %) of its worst there, chosen greedily (the member near
  the worst of the most quantities first).  The sets are full of near-ties (vectors that
  differ in an input whose transistor is off or parallel to one that is on), so a few
  members cover everything.  At commit 0124112 (an earlier session's machine, 2026-12-17;
  me_g1new_x1's extraction of then, before its CLK pin was extended), all 27 sides of
  A0->GP lay within 1 % of each other in delay and transition, and at tt 39 candidates
  covered its 10 sets (782 members), against 78 for "the largest member of each quantity".
  Why more than one point: there the (1,1) worst of every quantity was within 0.3 % of the
  (0,6) worst except the GP energy of the A0 and B0 arcs, 5.4 % under it (a side vector
  that also raises GG halves the share at heavy load).  A member more than 0.2 % behind at all three points is taken
  not to become the worst elsewhere; the bench checks that at the corners and the middle
  of every table.
* **Functional check of a large cell:** the precharge events at the specify point are
  extended by one more CLK rise: every vector fires from all ones, its zero inputs fall
  (outputs must hold), CLK falls (outputs must fall), CLK rises (the vector evaluated
  after the all-ones vector, internal nodes left discharged); the four samples of each
  are compared with `cells/CELL.v` on the same sequence.
* **Pin capacitance: groups of identical circuit states.**  The inputs that gate a
  device in one of the channel-connected components (CCC) of P's devices are P's near
  inputs.  Two conditions with the same near inputs, the same CLK and the same state
  (discharged or not) of every dynamic node outside P's CCCs leave every node P's edges
  can move at the same voltage, and differ only on nodes that stay still during the
  edge (whose coupling to P's nodes carries the same charge whatever their voltage); one
  condition of each group is simulated.  me_g1new_x1: 40 of the 256 conditions of each
  data pin; CLK (in every CCC) and me_dand2_x1 (one CCC) keep every condition.
* **setup/hold: swept at five points, candidates elsewhere.**  At the sweep points
  (`MC(spec_cons_point)` (1,1) and `MC(char_cons_sweep)`: the four corners of the 4x4
  table) every side of pin P is simulated: the sides found worst at the sweep points
  before come first, then the rest in the order of a proxy (the data arc at the specify
  point, slew 0.0966 ns, load 0.0234 pF: reaching 90 % VDD latest for setup, 10 % VDD
  soonest for hold); the first is searched, every further side is tried once at the
  value found and searched only when it fails there (then the value grows), so the
  value is the worst over the full set.  At the other 11 points the candidates are the
  sides found worst at the sweep points and the proxy's first `MC(char_cons_top)` (2).
  Why: with the two proxy sides alone (commit 98ec324, an earlier session's machine,
  2026-12-17), me_g1new_x1's hold tables were up to 160 ps short
  of the bench's at (0,3) (a slow CLK fall, where the side that discharges fastest with
  the foot fully on is not the one that wins the race with the foot turning off) and its
  setup tables up to 83 ps at the slowest data slew; the sweep at (1,1) alone still left
  the corners short.  A search works on a
  continuous metric, the logit of the output level against the threshold's (setup:
  logit(V(O)/VDD at the CLK falling 50 % point) - logit(0.9); hold: logit(0.1) -
  logit(peak V(O)/VDD)), nearly linear in the offset where the output edge is an S
  curve; it starts from a guess made from the points already done (the previous row's
  step between the same columns; in the first row and column, linear in the slew), takes
  a Newton step with the slope found at the last root, brackets, and narrows by regula
  falsi (Illinois), leaning each estimate 0.4 eps to the passing side, to
  `MC(char_cons_eps)` (0.5 ps); it writes the passing end (conservative by at most
  0.5 ps).  me_dand2_x1: 5.8 trials a search (746 trials for the 128 setup/hold searches
  of both corners, `OUT/<corner>/cons_trials.txt` of `tclsh char/run.tcl
  me_dand2_x1` on a work tree of commit 6b0ad95, this workplace's 8-core AMD EPYC,
  2026-12-18; the bisection it replaced took 16 at commit 0124112).

## The record of worst members

Where a table entry is the worst over a set, the characteriser keeps, with the value, the
member that gave it (`ch::worst_into` in char/lib.tcl: the larger value replaces the
smaller, the first of equal values stays; t9 feeds it unequal values in both orders).
`OUT/CELL_<corner>.worst` holds them, one Tcl list a line:

    netlist SIGNATURE
    points all
    who KEY I {J MEMBER J MEMBER ...}    (KEY as in results.tcl: O,cr_d O,cf_t P,O,e P,su ...)
    cap PIN RISE-CONDITION FALL-CONDITION

MEMBER is a vector number (evaluate, precharge), `{P K}` (data pin P's side K), or for
setup/hold `{K VALUE}` (the side and the value found); a capacitance condition is
`{SIDE CLK}` for a data pin and a vector for CLK.  `ch::read_worst` is its one reader.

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
  would let X rise in 3.44 ns (tt) and 5.41 ns (ss), past the 2.5074 ns max_transition
  (the committed `lib/me_dand2_x1_{tt,ss}.lib`, released at commit b1dcbd7, 2026-12-17).
* The check in `OUT/<corner>/sta/` builds two chained cells: u1 is fed from inputs
  launched on the falling clock edge, and u2 evaluates u1's first output on its first
  data input (its other data inputs from ports; every output goes to a port). With a
  4 ns clock it runs `report_checks` (max and min, and to u2's first input) and
  `report_check_types`. Any line
  containing "warning" or "error" fails the run. OpenSTA times the rising_edge arcs as
  "edge-triggered" starts, and setup/hold on A and B against CLK's falling edge.

## Verilog with specify

`OUT/CELL.v` is `cells/CELL.v` with a `specify` block added before `endmodule`. The
delays come from the **tt** Liberty (or from the first corner run, if tt is not run) at
**input slew 0.0966 ns (index_1[1]) and load 0.0234 pF (index_2[1])**:

    (CLK => X) = (CLK->X cell_rise, CLK->X cell_fall);
    (A => X)   = (A->X cell_rise,   CLK->X cell_fall);   same for B

and for every output O of a cell with several, `(CLK => O)` and `(P => O)` for every
data arc P->O.  An output only ever falls because of CLK, so a fall "from" a data pin
uses the precharge delay. The
file is compiled with `iverilog -gspecify`.  Its paths and their order come from
`ch::specify_arcs` (for each output: CLK, then every data input that can raise it) and
its text from `ch::verilog_text` (`char/lib.tcl`): one header line, `cells/CELL.v`, and
the specify block before the last `endmodule`, nothing else.  `scripts/vmodel.tcl`
rebuilds a delivered `verilog/CELL.v` with the same two procs (delays read from the
file) and requires it byte for byte, and simulates it against the paper's equations
(t3).

## Independent check

`bench/run.tcl` re-simulates every entry kind of every Liberty at the corners and the
middle of every table with its own decks and measurements (`bench/README.md`); it
replaced the one-point re-simulation (`char/resim.tcl`) that was here.

## Runtime

One core per corner; both corners run at the same time; the figures are ngspice's own
CPU time (user + system, from /proc at the end of the session), printed per corner with
its phases (`char: tt: ngspice ... CPU-s, N events (...)`).

The figures below are from `make setup lib` on a fresh clone of commit 529170a (2026-12-17,
the 8-core Intel Xeon @ 2.00 GHz this workplace had that day, `taskset` to 2 cores, empty
HOME), except the one named run of this workplace's later machine; an
earlier session's machine was about 1.9x faster (me_dand2_x1: 44-45 CPU-s a corner there,
commit 98ec324).

* me_dand2_x1 on the C-only extraction (both corners at once, one core each): tt 83.2
  CPU-s (741 events: tables 32.9 s, setup/hold 43.3 s), ss 82.0 CPU-s; 84 s wall.  On
  this workplace's 8-core AMD EPYC (`tclsh char/run.tcl me_dand2_x1` on a work tree of
  commit 6b0ad95, `taskset -c 6,7`, `MC_JOBS=2`, 2026-12-18): tt 52.8 CPU-s (741 events:
  tables 23.1 s, setup/hold 26.0 s), ss 48.4 CPU-s (715 events); 54 s wall, 103 CPU-s;
  its Liberty within libcmp's 1 % of the committed one at all 951 numbers a corner.
* me_g1new_x1 on the C-only extraction (one core a corner): tt 8656 CPU-s, ss 8556 CPU-s
  (8740 s wall): leakage 6 / 14 s; screening 2627 / 2662 s for 3910 events (782 members
  at each of the five screening points: 136 evaluate, 256 precharge, 390 data); tables
  1284 / 1236 s for 2288 / 2244 events (candidates at 44 points); pin capacitance 299 /
  283 s for 576 events (8 x 40 groups, 256 CLK vectors); setup/hold 4440 / 4362 s for
  5692 / 5628 trials (the five sweep points over every side, 390 sides a kind, and 11
  points over 3-4 candidates).
  **The goal of issue 7, 60 CPU-s a corner, is not met, by a factor of about 140 on that
  machine.**  An event cost 0.3-0.8 CPU-s there (38 PSP devices, 100-500 time points at
  `reltol=1e-5`, the device evaluation most of it; a looser step control is cheaper but
  misses the 0.5 %/1 % accuracy on transitions and energy), and the contract's sets are
  large.  So the suite (t2, t3) takes such a cell by `-points replay` (above: every table
  point on its recorded worst members, about 48 events a point (the count of commit
  7d36b48's message, 2026-12-17), with the functional
  check's 256 precharge events and a setup/hold search of two or three trials an entry;
  its time is under README.md "Times"), and the full run is `make release`'s, with the
  full bench.  What would cut it further: grouping the data-arc sides by identical
  near-input values and far dynamic-node states as for the pin capacitance (fewer
  screening events and sweep trials; how many fewer, and the spread inside a group, are
  not measured); fewer,
  shared settling windows (an event's 120 ns/pF x load settle is most of its time points
  at heavy load).

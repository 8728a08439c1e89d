# func/: the equation check of extracted modules

    tclsh func/run.tcl CELL ?-corners tt,ss? ?-netlist FILE? ?-out DIR?

Simulates the extracted netlist of a cell on every input vector, as flops drive it, and
compares its outputs with the paper's equations, computed by the check itself
(`func/equations.tcl`), never with the registry's `function` or the Verilog model (those
are written by the same hands as the cell; char/'s functional check compares with the
Verilog model).  It also flags glitches on outputs that must stay low and checks the
settled supply current of every precharge and every evaluate phase against written limits.
The same equation procs judge the delivered Verilog model `verilog/CELL.v` in t3
(`scripts/vmodel.tcl`: the file under `iverilog -gspecify` on every input vector).

* `CELL`: a cell of `cells/LIST` (pins from there) with an equation proc in
  `func/equations.tcl`.
* Default netlist: `run/CELL/CELL.cap.spice` (`MC(char_view)`: Magic's C-only extraction
  with coupling, the one char/ characterises), built first with
  `tclsh scripts/cell.tcl CELL -ifstale` when missing or stale.  Any netlist with a
  `.subckt CELL` carrying the registry's pins works (`-netlist`), e.g. the hand netlist
  `tests/cases/char/me_g1new_x1.sch.spice`; M-lines are turned into X-calls in the run
  folder's copy (char/lib.tcl `ch::prep_netlist`).
* Default corners `MC(corners)` (tt, ss); a corner needs both current limits
  (`MC(func_ipre_ua,<c>)`, `MC(func_ieval_ua,<c>)`), today tt and ss.
* Out: `run/CELL/func/<corner>/`: `func.cir` (the deck), `cell.spice`, `.spiceinit` (the
  kit's), `ngspice.log`, `wave.txt` (outputs and supply current at ngspice's time points),
  `cycles.txt` (per cycle: the vector, each output late in precharge, late in evaluate and
  its peak in evaluate, and the two settled currents), `cpu.txt` (ngspice's CPU time).
* One ngspice run per corner, one thread; at most `MC_JOBS` corners at once.

## Verdict

One line per corner:

    EQ PASS CELL corner (N vectors in M cycles, worst high 0.xx VDD, worst low 0.xx VDD, worst glitch 0.xx VDD, worst currents precharge I uA (limit L), evaluate I uA (limit L); ngspice S CPU-s)
    EQ FAIL CELL corner: cycle K of M, vector A0=1 ... (label): <output, phase, want, got> (failures: n kind, ...; worst ...)

The FAIL line names the first failure in time and counts the failures by kind:
`precharge current`, `precharge level`, `glitch`, `evaluate level`, `evaluate current`.
Exit status 1 on any failure.  Bad input (unknown cell, a cell without an equation proc,
an unknown corner or one without limits, a missing netlist, an `-out` inside a committed
folder, `MC_JOBS` not a positive integer) stops with one `error:` line before anything is
written; no kit under `PDK_ROOT` gives one `nokit:` line.  `-reuse 1` (development)
judges the waveforms of an earlier run again without simulating.

## The equations

`func/equations.tcl` holds one proc per module (a dict input pin -> 0/1 in, a dict output
pin -> 0/1 out) and one table, `eq::CELLS`, cell -> proc: the only place where a cell meets
its equation.  The check refuses a proc whose outputs are not the registry's.  It also
prints a `warning:` when the registry's `function` disagrees with the equations on some
vector (the verdict still comes from the equations).

* `me_dand2_x1` -> `eq::and2`: X = A B.
* `me_g1new_x1` -> `eq::group1`: equations (1)-(2) of
  `../shared/refs/perri-corsonello-radix4-prefix-trees.txt`: p = a + b, g = a b per bit;
  GP = p3 p2 p1 p0; GG = g3 + p3 g2 + p3 p2 g1 + p3 p2 p1 g0 (pin 3 is bit i+3).
* Group2_new (equation (3)), Group3_new and Group4 (equation (4)) add a proc and a line.

## Stimulus

* Vectors: every vector once in counting order (2^n cycles), then each vector right after
  the all-ones vector (2 x 2^n cycles: all-ones, v).  After an all-ones evaluate every
  stack node is discharged; the next vector then finds them as the short overlap below
  leaves them (charge sharing).  me_g1new_x1: 256 vectors in 768 cycles.
* A cycle is a precharge phase (CLK low, `MC(func_pre_ns)` 1.5 ns from CLK's 50 % to 50 %)
  then an evaluate phase (CLK high, `MC(func_eval_ns)` 1.5 ns).  Cycle 0 starts in
  precharge.  Every edge is a linear PWL ramp of the kit's slew (20-80 % in
  `MC(func_slew_ns)` 0.0966 ns, index_1[1] of the kit's Liberty; 0-100 % in 0.161 ns).
* Inputs change only in precharge, as flops launched on the falling edge drive them: their
  ramps start when CLK's falling ramp has ended, at the earliest, so that the precharge
  PMOS has the least time to recharge stack nodes through the previous vector's devices
  (the worst case for charge sharing a flop can give).
* What the all-ones pass does (me_g1new_x1 hand netlist, tt, internal nodes probed by a
  deck of commit 0124112 that is not kept; an earlier session's machine, 2026-12-17): at the
  start of evaluate after all-ones, the stack node right under a dynamic node has been
  recharged to about 0.72-0.80 V through the old vector's devices in the overlap, and the
  nodes under it are still at 0 V.  The deepest sag of ~P32 on a vector that must leave it
  high is 1.103 V after all-ones against 1.144 V in counting order (VDD 1.2 V); ~G32
  sags to 1.199 V at worst.  No output comes near the glitch limit: the worst glitch is
  0.012 (tt) and 0.019 VDD (ss) on the hand netlist, 0.015 and 0.014 VDD on the extraction
  (the runs of commit 6b0ad95 named under "Time step, accuracy and cost").
* Each output is loaded by `MC(func_load_pf)` 0.001 pF (index_2[0], the kit's lightest
  table load): outputs settle soonest, so the settled current is the cell's own, and a
  glitch is highest unloaded.  Both cells' outputs settled within 0.6 ns at ss (commit
  0124112, an earlier session's machine, 2026-12-17).

## What is checked, per cycle

* Late in precharge (`MC(func_sample_ns)` 0.05 ns before CLK's rising ramp starts): every
  output 0, i.e. below `MC(func_lo)` 0.1 VDD.
* In evaluate, from CLK's rising ramp start to the end of its falling ramp: an output whose
  equation value is 0 never above `MC(func_glitch)` 0.3 VDD (the largest simulated value).
* Late in evaluate (0.05 ns before CLK's falling ramp starts): each output its equation's
  value: 0 below 0.1 VDD, 1 above `MC(func_hi)` 0.9 VDD.
* The supply current (delivered by the VDD source; the input sources' gate currents are
  not in it) in the settled part of each phase: its mean over the last `MC(func_iwin_ns)`
  0.2 ns before the clock ramp that ends the phase, at most `MC(func_ipre_ua,<corner>)` in
  precharge and `MC(func_ieval_ua,<corner>)` in evaluate.  The mean is taken over
  ngspice's own time points (trapezoids), which is the charge its integration delivered:
  the step-to-step ringing of a source current under the trapezoidal rule (+-0.5 uA seen
  on me_dand2_x1 at commit 0124112, 2026-12-17) cancels, where a maximum would report it.

### The current limits

| corner | precharge limit | evaluate limit | worst precharge (uA): me_g1new_x1 extraction / hand netlist / me_dand2_x1 extraction | worst evaluate (uA), the same three |
|---|---|---|---|---|
| tt | 2.1 uA | 1.0 uA | 1.04 / 0.996 / 0.141 | 0.395 / 0.346 / 0.0101 |
| ss | 2.5 uA | 0.5 uA | 1.21 / 1.17 / 0.09 | 0.185 / 0.188 / 0.174 |

The worst currents are those of `make func C=me_g1new_x1`, `make func C=me_dand2_x1` and
`tclsh func/run.tcl me_g1new_x1 -netlist tests/cases/char/me_g1new_x1.sch.spice` on a work
tree of commit 6b0ad95 (this workplace's 8-core AMD EPYC, `taskset -c 6,7`, `MC_JOBS=2`,
2026-12-18).  Each limit was set at commit 0124112 (2026-12-17) as twice the largest
settled current a good cell showed at that corner then (me_dand2_x1 extracted;
me_g1new_x1 hand netlist and two extractions of its layout as it was being drawn: 1.04 and
0.49 uA at tt, 1.24 and 0.24 uA at ss), rounded up to 0.1 uA.
The precharge current of a good cell is not leakage: it is the tail of the stack nodes'
recharge through the new vector's devices (an NMOS passing a node up to VDD - Vt conducts
less and less), still 0.54 uA (tt) and 0.67 uA (ss) in the median cycle of the extraction
about 1.1 ns after the inputs moved (`run/me_g1new_x1/func/<corner>/cycles.txt` of the
`make func` run above).  The evaluate current is mostly leakage (median 0.028 uA at tt),
at most the tail of an output still settling from an overshoot coupled onto it (GG at
0.999 VDD, 0.395 uA at tt, cycle 175).  A missing foot draws 33 uA (me_dand2_x1, ss)
to 62.7 uA (me_g1new_x1, tt) in precharge whenever the inputs open a pull-down path (the
worst precharge currents of `func/run.tcl` on copies of the extractions of the runs above
with the first CLK-gated NMOS on VSS shorted, as t2's `foot` cases make them), and in
me_g1new_x1 nothing else shows it: the static gates read the sagging node as high, so
every output level stays right.  A larger module may need its own limits (a cell name in
the key) when its good currents come near these.

## Time step, accuracy and cost

`tran` with TMAX `MC(func_tmax_ns)` 0.2 ns and ngspice's own step control; every PWL
corner is a breakpoint, and the clock's PWL carries an extra corner (same value) at the
start of each current window, so the steps are fine through the windows and the samples
in them, whatever the step before.  The accuracy figures of this paragraph come from
study decks of commit 0124112 that are not kept (an earlier session's machine,
2026-12-17).  Against a 10 ps step on me_g1new_x1 (hand netlist, ss,
768 cycles): sampled levels within 1 mV, glitch peaks within 7 mV, settled currents within
0.11 uA.  Without the window breakpoints (TMAX 0.5 ns) the currents were off by up to
4 uA and the levels by 18 mV; with tanh B-source edges (no breakpoints) at TMAX 0.5 ns a
rising output was 0.13 V short.

CPU time of ngspice per corner (one thread; the runs of commit 6b0ad95 named under "The
current limits": this workplace's 8-core AMD EPYC, `taskset -c 6,7`, `MC_JOBS=2`,
2026-12-18), 768 cycles of me_g1new_x1 (38 devices, PSP 103): about 19 s (hand netlist
tt 19.4 s, ss 18.8 s; extraction tt 19.6 s, ss 19.3 s), i.e. 6.4 s per 256 cycles;
me_dand2_x1 (12 cycles) 0.2 s.  `make func C=me_g1new_x1` took 20.4 s wall and 39.7 CPU-s
(both corners at once).  On an earlier session's machine at commit 0124112 (2026-12-17)
the same 768 cycles at a forced 10 ps step took 134 s, against 18-21 s at the step of
record there; almost all of it is model evaluation (there: about 150 us per Newton
iteration, 3.8 iterations per time point, about 40 time points per cycle, most of them
the steps ngspice restarts from at each of the five ramp corners of a cycle).

## Tests

`tests/t2_func.tcl` runs `func/run.tcl` on every cell of `cells/LIST` at tt and ss, then
the func cases of `tests/cases/func/` (`check func`), each a faulty copy of a netlist
made by t2 (`regate`, `rail`, `add`, `ipre`, `ieval`, `foot`) whose FAIL must come from
exactly the kinds named in its `on` key: a vector wrong (a device's gate moved to another
input, in both cells), the high level 0.01 VDD under and over 0.9 VDD, a glitch just over
and just under 0.3 VDD, a phase-gated supply current at 1.02 and 0.98 of each limit, the
missing foot (both cells).  `tests/t6_faults.tcl` runs it on the extraction of each
layout fault that must change the function (the inner node cut of me_dand2_x1, the
swapped generate branches of me_g1new_x1).

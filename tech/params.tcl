# merit-carry layout and flow conventions: the one file of numbers every script reads.
# Units: microns unless the name says otherwise.  Source it from any Tcl (tclsh, magic,
# netgen, openroad); other languages read it with scripts/params.py (which parses
# the `set` lines below, so keep them one number or one string per line).

# ---- process kit -------------------------------------------------------------------
set MC(pdk)            ihp-sg13g2
set MC(kit_site)       CoreSite
set MC(kit_site_w)     0.48
set MC(kit_row_h)      3.78

# ---- our site and cell frame (double height) --------------------------------------
# A cell spans two kit rows: row 0 upright (VSS at y=0, VDD at 3.78) and row 1 flipped
# (VDD at 3.78, VSS at 7.56).  The site is placed on every second kit row.
set MC(site)           me_site
set MC(site_w)         0.48
set MC(cell_h)         7.56
set MC(vdd_y)          {3.78}
set MC(vss_y)          {0.0 7.56}

# Metal1 rails, 0.44 wide centred on the row edges, full cell width (LEF SHAPE ABUTMENT)
set MC(rail_w)         0.44

# Tap policy: an Activ strip 0.30 high under every rail, full cell width, contacted to
# the rail: p-tap (with pSD) under both VSS rails, n-tap (inside NWell) under VDD.
# Every library cell carries them, so no separate tap cell is needed for latch-up;
# me_tap_* exists only as a filler-with-taps for gaps.
set MC(tap_h)          0.30
set MC(tap_cut_pitch)  0.48
set MC(tap_cut_x0)     0.16

# NWell: one band around the middle VDD rail; x overhang past the cell edge.
set MC(nwell_y0)       1.75
set MC(nwell_y1)       5.81
set MC(nwell_ovx)      0.24

# pSD bands that the GDS step adds (Magic cannot draw pSD, and its generated pSD stops
# short of the cell edge, which fails pSD.b at abutment).  Each band is {y0 y1};
# x runs from -psd_ovx to W+psd_ovx.
set MC(psd_ovx)        0.07
set MC(psd_bands)      {{-0.18 0.18} {1.76 3.60} {3.96 5.80} {7.38 7.74}}

# Device zones (Activ edges) that keep the bands and wells legal
#   NMOS Activ: y 0.36..1.44 (bottom half) and 6.12..7.20 (top half)
#   PMOS Activ: y 2.06..3.30 (bottom half) and 4.26..5.50 (top half)
set MC(nmos_zone)      {{0.36 1.44} {6.12 7.20}}
set MC(pmos_zone)      {{2.06 3.30} {4.26 5.50}}

# Signal pins: Metal1 shapes that cover at least one point of this grid
set MC(pin_xgrid)      0.48
set MC(pin_ygrid)      0.42

# ---- devices and sizing ------------------------------------------------------------
set MC(nmos)           sg13_lv_nmos
set MC(pmos)           sg13_lv_pmos
set MC(lmin)           0.13
# the smallest width that takes a contact without a dog-bone (Cont 0.16 + 2 x 0.07)
set MC(wmin)           0.30
set MC(taper)          1.5
set MC(inv_ratio)      1.3333

# ---- corners (kit names) -----------------------------------------------------------
set MC(corners)        {tt ss}
# every corner the scripts know (MC(corners) is the default set and the released one)
set MC(corners_known)  {tt ss ff sf fs}
set MC(corner,tt)      {mos_tt 1.20 25}
set MC(corner,ss)      {mos_ss 1.08 125}
set MC(corner,ff)      {mos_ff 1.32 -40}
set MC(corner,sf)      {mos_sf 1.20 25}
set MC(corner,fs)      {mos_fs 1.20 25}

# ---- dynamic-node hold without a keeper (schematics/sizing/me_g1new_x1_hold.tcl) ----------
# the longest evaluate phase (CLK high) the library allows: 200 ns, i.e. a clock of 2.5 MHz
# or faster at 50 % duty (scan capture included); a keeperless dynamic node must hold through
# it (at 500 ns the schematic's worst node, ng32 with both level-3 devices off, reached
# 0.805 VDD at tt 125 C: too close to the limit below)
set MC(hold_eval_ns)   200
# the conditions of the hold bench: {name model VDD temperature}; leakage is worst hot:
# the ss corner (1.08 V, 125 C) and the typical models at 125 C (issue 7)
set MC(hold_conditions) {{ss mos_ss 1.08 125} {tt125 mos_tt 1.20 125}}
# pass: every node the vector does not discharge stays >= this x VDD (above the static
# gates' trip points, about 0.5 VDD, with margin) and every output that must be 0 stays
# <= this x VDD (the logic-0 level of the functional checks)
set MC(hold_node_min)  0.8
set MC(hold_out_max)   0.1

# ---- characterisation (kit conventions) ---------------------------------------------
set MC(delay_th)       0.5
set MC(slew_lo)        0.2
set MC(slew_hi)        0.8
# the extraction that char/run.tcl characterises and bench/run.tcl re-simulates by default:
# run/CELL/CELL.<char_view>.spice, Magic's C-only netlist with coupling kept (the R+C one
# of extresist loses the coupling: char/README.md)
set MC(char_view)      cap
# index grids are read from the kit's typical Liberty (7x7) by char/run.tcl
# the table point {index_1 index_2} of the specify delays and of the report's figures
# (slew 0.0966 ns, load 0.0234 pF); the bench simulates it besides the corners and middle
set MC(spec_point)     {1 1}
# the point of the setup/hold tables (CONSTRAINT_4x4: data slew, clock slew) checked when
# a run is limited to the specify point (`-points spec` of char/run.tcl and bench/run.tcl)
set MC(spec_cons_point) {1 1}
# the corner whose Liberty gives the specify delays of the released Verilog
set MC(spec_corner)    tt
# char/run.tcl's simulation (char/README.md, "Simulation set-up"): ngspice's step control
# for every transient, with breakpoints across every input edge
set MC(char_options)   "reltol=1e-5 trtol=1"
# breakpoints at every input edge: its 50 % point plus these multiples of its tau
set MC(char_bp_tau)    {-3 -1.5 0 1.5 3}
# TMAX of an event: the expected output edge (this + per pF of load) divided, within lo..hi (ns)
set MC(char_xedge_ns)        0.04
set MC(char_xedge_ns_per_pf) 12
set MC(char_tmax_div)        5
set MC(char_tmax_lo)         0.02
set MC(char_tmax_hi)         0.4
# setup/hold trials: TMAX at most this (ns); searched to this width (ns), the first
# step of the bracketing (ns), at most this many trials after bracketing
set MC(char_cons_tmax)       0.05
set MC(char_cons_eps)        0.0005
set MC(char_cons_step)       0.02
set MC(char_cons_trials)     30
# vector sets of at most this many members are simulated whole at every table point;
# larger ones whole at the screening points {i j} (and the specify point), and elsewhere
# only candidates: at each screening point, for every quantity (delay, transition,
# energy of any output) a member within this many percent of its worst (char/README.md)
set MC(char_full_max)        16
set MC(char_screen)          {{1 1} {0 6} {6 0} {1 0} {0 0}}
set MC(char_screen_tie_pct)  0.2
# setup/hold: every side at the sweep points (MC(spec_cons_point) and these {data clock}
# points of CONSTRAINT_4x4: its corners, where the worst side changes: screening at the
# specify point alone missed it by up to 160 ps at (0,3)); at the other points the sides
# found worst at the sweep points and this many sides whose data arc at the specify
# point reaches 90 % VDD latest (setup) or 10 % VDD soonest (hold)
set MC(char_cons_sweep)      {{0 0} {0 3} {3 0} {3 3}}
set MC(char_cons_top)        2
# cells with at most this many inputs get the full functional check (every vector, every
# monotonic rise in evaluate, every fall after firing) in one transient; larger cells
# every vector precharged then evaluated after the all-ones vector
set MC(char_func_full_inputs) 4
# the suite (t2 and t3: char/run.tcl and libcmp; t10: the bench) takes a cell through
# every table point when it has at most this many data inputs; a larger one at the
# specify point only (`-points spec`: every entry kind, each over its full vector set),
# so that CI ends within 60 minutes on 2 cores (me_g1new_x1's full characterisation and
# bench cost 20-45 CPU-minutes a corner each: UNMET.md row 12); their full runs are the
# gate of `make release`
set MC(test_full_inputs) 4

# ---- flow ------------------------------------------------------------------------
set MC(or_seed)        42
set MC(drc_threads)    1

# ---- block sign-off (scripts/block_sta.tcl, scripts/block_spec.tcl) -------------------
# block_spec: a value the flow or the sign-off STA used equals the block spec's
# (blocks/<tree>/spec.tcl) within this relative difference: the STA session holds
# floats (1.08 V reads back as 1.0800000429), write_sdc writes 4 decimals
set MC(block_spec_tol)  1e-6
# block_sta: the shortest passing period of a corner is searched by bisection to this step (ns)
set MC(block_period_step) 0.001

# ---- view and extraction gates (scripts/netcap.tcl, scripts/libcmp.tcl) --------------
# netcap: every net's total capacitance, and every pair's coupling, of a netlist within
# this many percent of the C-only extraction's
set MC(netcap_tol)     2
# libcmp: a committed Liberty number within this many percent of the regenerated one,
# or within the floor (ns) in timing tables (cell_rise .. fall_constraint)
set MC(libcmp_tol)     1
set MC(libcmp_floor_ns) 0.0005

# ---- the event timeline of the Liberty contract (char/README.md, "What is measured") --
# Both char/run.tcl and bench/ build every timing event on it, each in its own code: the
# first edge's 50 % point at ev_t0_ns + ev_edge_slews x its slew; an edge spans +-
# ev_edge_slews slews (the tanh within 0.1 %); after an edge (its 50 % point + that span)
# the outputs get ev_settle_ns + ev_settle_ns_per_pf x load before the next edge starts
# (its 50 % point - its span) or the event ends; energy is integrated over exactly that
# window.  Fixed, so a keeperless cell's floating nodes drift for the same time in both.
# 120 ns/pF: GP of me_g1new_x1 (two series PMOS) reaches 99 % of VDD into 0.3 pF at ss
# after 26 ns (bench/README.md).
set MC(ev_t0_ns)            0.3
set MC(ev_edge_slews)       2.5
set MC(ev_settle_ns)        1.0
set MC(ev_settle_ns_per_pf) 120

# ---- the independent Liberty bench (bench/run.tcl; reasons in bench/README.md) --------
# tolerances: delay and transition max(3 %, 2 ps); setup/hold 2 ps; internal power, pin
# capacitance and leakage 5 %
set MC(bench_tol_time_pct)     3
set MC(bench_tol_time_ns)      0.002
set MC(bench_tol_cons_ns)      0.002
set MC(bench_tol_power_pct)    5
set MC(bench_tol_cap_pct)      5
set MC(bench_tol_leak_pct)     5
# decks: every input edge an exact tanh B-source term; one instance a deck, each event its
# own transient; ngspice options (its step control, tightened, places the time points)
set MC(bench_options)          "reltol=1e-5 trtol=1"
# the loads (pF) the report gives CLK->output delays at, at the slew of MC(spec_point): a
# grid load from the Liberty (the bench compares the table there), another simulated by
# scripts/report.tcl itself and checked by tests/t12_report.tcl's own simulation
set MC(report_loads)           {0.001 0.005}
# TMAX: the expected output edge (this + per pF of load), divided, kept within lo..hi (ns);
# ngspice's own step control follows the input edges
set MC(bench_xedge_ns)         0.05
set MC(bench_xedge_ns_per_pf)  12
set MC(bench_tmax_div)         2
set MC(bench_tmax_lo)          0.0005
set MC(bench_tmax_hi)          0.4
# setup/hold: a first round of k1 trials over a guessed range (0 .. G + both slews for
# setup, -(G + both slews) .. G for hold; widened when it does not bracket), then two
# trials a round around the estimate until the bracket is narrower than eps (ns); at
# most this many rounds; a setup trial ends this long after the CLK edge; the trials
# take TMAX times this, with ngspice's own step control tightened by these options
set MC(bench_cons_k1)          4
set MC(bench_cons_guess_ns)    1.0
set MC(bench_cons_eps_ns)      0.001
# the worst over a set of side vectors (and outputs): after a pilot member's search, every
# other member is simulated at its answer + this; those passing there drop out
set MC(bench_cons_sweep_ns)    0.0002
set MC(bench_cons_rounds)      40
set MC(bench_cons_after_ns)    0.5
set MC(bench_cons_tmax_x)      1
set MC(bench_cons_options)     "reltol=1e-5 trtol=1"

# ---- kit rules and check thresholds the boundary tests sit on ---------------------------
# the kit's manufacturing grid ("grid" in libs.tech/klayout/tech/drc/rule_decks/
# sg13g2_tech_default.json)
set MC(grid)           0.005
# M1.b: min. Metal1 space or notch ("M1_b" in the same file; rule_decks/beol/5_16_metal1.drc)
set MC(m1_b)           0.18
# the rules the DRC rule-group cases sit on (tests/cases/drc/groups.tcl; t1 compares each
# with the kit's value: the key named in the same file, or the deck's own number)
# Gat.a, Gat.b: min. GatPoly width, space or notch ("Gat_a", "Gat_b"; feol/5_8_gatpoly.drc)
set MC(gat_a)          0.13
set MC(gat_b)          0.18
# M2.a, M2.b: min. Metal2 width, space or notch ("Mn_a", "Mn_b"; beol/5_17_metaln.drc)
set MC(m2_a)           0.20
set MC(m2_b)           0.21
# M2.d: min. Metal2 area, um^2 (a number of the extra-rules deck, rule_decks/sg13g2_maximal.drc)
set MC(m2_d)           0.144
# TM2.a: min. TopMetal2 width ("TM2_a"; beol/5_25_topmetal2.drc)
set MC(tm2_a)          2.0
# TM2.bR (recommended): min. space of TopMetal2 lines when one of them is wider than
# tm2_br_w and they run parallel for more than tm2_br_cr ("TM2_bR", "TM2_bR_w", "TM2_bR_cr")
set MC(tm2_br)         5.0
set MC(tm2_br_w)       5.0
set MC(tm2_br_cr)      50.0
# the database unit of the GDS that Magic and scripts/libdrc.py write (1 nm: a fifth of the grid)
set MC(gds_dbu)        0.001
# scripts/xor_kit.py: a window reproduces a kit cell when, on each of Activ, GatPoly and
# Metal1, area(ours XOR kit) < xor_thresh x max(area ours, area kit)
set MC(xor_thresh)     0.01

# ---- library DRC (scripts/libdrc.py: every cell and its abutment arrays in one GDS) -------
# regions of that GDS lie this far apart: beyond every spacing rule of the layers a standard
# cell draws (the largest, NW.b1, 1.8) and every tap distance (LU.a, LU.b: 20), so regions
# neither interact nor lend each other taps
set MC(libdrc_gap)      20.0
# the arrays are cut into rows (columns) at most this long
set MC(libdrc_row_w)    200.0
# a verdict line names at most this many places (each set of placements an error touches);
# drc.map has them all
set MC(libdrc_show)     10
# kit cells beside ours (both kit rows, both ways round, both sides) and in the kit-only
# control region: a tie, a decap, a fill, the antenna diode, a flop, a latch and logic
# (inv_1, nand2_1, dfrbp_1 and fill_1 as in the earlier abutment array), among them those
# whose pSD or NWell reach furthest past the frame (decap_4 pSD -0.16, ebufn_2 pSD -0.30,
# nor2b_1 NWell -0.27) or whose NWell starts lowest (dlhq_1, 1.595).  Each kit cell adds
# about 0.8 s to the library DRC run.
set MC(libdrc_kit_cells) {sg13g2_tiehi sg13g2_decap_4 sg13g2_fill_1 sg13g2_antennanp sg13g2_inv_1 sg13g2_nand2_1 sg13g2_nor2b_1 sg13g2_ebufn_2 sg13g2_dfrbp_1 sg13g2_dlhq_1}

# ---- equation check of extracted modules (func/run.tcl; reasons in func/README.md) -----
# stimulus: edges of the kit's slew (20-80 %, index_1[1] of its Liberty) as linear PWL
# ramps (0-100 % in slew / 0.6); each output loaded by index_2[0], the kit's lightest
# table load: outputs settle soonest (so the settled current is the cell's own) and a
# glitch is highest unloaded
set MC(func_slew_ns)    0.0966
set MC(func_load_pf)    0.001
# a cycle: precharge (CLK low) then evaluate (CLK high), these long from 50 % to 50 % of
# the clock (every output of both cells settles within 0.6 ns at ss); the inputs ramp as
# soon as CLK's falling ramp has ended (as flops launched on the falling edge drive them,
# at the earliest)
set MC(func_pre_ns)     1.5
set MC(func_eval_ns)    1.5
# outputs are sampled this long before the ramp of the clock edge that ends the phase
set MC(func_sample_ns)  0.05
# supply current: the mean over this last part of each phase (before that ramp)
set MC(func_iwin_ns)    0.2
# read as 0 below lo x VDD, 1 above hi x VDD; a 0 output of an evaluate phase glitches
# when it rises above glitch x VDD at any time of that phase
set MC(func_lo)         0.1
set MC(func_hi)         0.9
set MC(func_glitch)     0.3
# the largest time step (ns); ngspice's own step control and the ramps' breakpoints do the
# rest (against a 10 ps step: levels within 1 mV, glitches 7 mV, currents 0.11 uA)
set MC(func_tmax_ns)    0.2
# supply-current limits (uA) on the mean over the settled window, per corner: twice the
# largest a good cell showed there (me_dand2_x1 extracted; me_g1new_x1 hand netlist and
# two extractions of its layout as it was drawn), rounded up to 0.1 uA.  Measured worst: precharge
# tt 1.04, ss 1.24 (the tail of the stack nodes' recharge through the new vector, about
# 1.1 ns after the inputs moved, not leakage); evaluate tt 0.49 (GG still settling from a
# coupled overshoot), ss 0.24.  A missing foot draws 33-64 uA in precharge
# (func/README.md).  Only corners with both limits can be checked.
set MC(func_ipre_ua,tt)   2.1
set MC(func_ieval_ua,tt)  1.0
set MC(func_ipre_ua,ss)   2.5
set MC(func_ieval_ua,ss)  0.5

# ---- the cell report (scripts/report.tcl), its static reference (ref/) and their
#      independent check (tests/t12_report.tcl) -----------------------------------------
# energy per cycle: cycles of this period (ns), the first half precharge (CLK low), the
# second evaluate; CLK and data are tanh edges of slew index_1[MC(spec_point) 0] (the
# report's delay slew), each with its 50 % point this many slews after its half-cycle (or
# quarter-cycle) starts: CLK falls at the start of precharge, the data change in its
# middle (as falling-edge flops drive them), CLK rises at the start of evaluate; every
# output loaded by the last of MC(report_loads)
set MC(report_period_ns)      4.0
set MC(report_edge_slews)     3
# the vectors as one cyclic sequence s_k = (report_vector_mul * k) mod 2^n (n data
# inputs; odd, so every vector once); each measured cycle follows report_history others
set MC(report_vector_mul)     157
set MC(report_history)        2
# time steps (TMAX, ns): the long transient of report.tcl, the per-vector decks of t12
set MC(report_tmax_ns)        0.01
set MC(report_check_tmax_ns)  0.02
# every output within this fraction of VDD of its rail at the end of each half-cycle
set MC(report_settle)         0.01
# the two energy simulations agree within this many percent on every reported energy
set MC(report_energy_tol_pct) 5
# the static reference: ABC's delay target (ps), below any reachable delay, so ABC maps
# for the least delay; the kit Liberty of each corner (libs.ref/sg13g2_stdcell/lib)
set MC(ref_abc_delay_ps)      1
set MC(ref_kit_lib,tt)        sg13g2_stdcell_typ_1p20V_25C
set MC(ref_kit_lib,ss)        sg13g2_stdcell_slow_1p08V_125C
# t12: OpenSTA's delay of the static reference within this many percent of the same
# path delay computed from the kit Liberty tables by the test itself
set MC(ref_sta_tol_pct)       0.1

# ---- report delays (H2) --------------------------------------------------------------------
# scripts/report.tcl simulates the CLK->output delays at the loads of MC(report_loads) that
# are not index_2 points of the delay grid (char/README.md's contract, its event timeline
# MC(ev_*)): ngspice's step control (these options) and TMAX (ns) for every event.  Against
# reltol=1e-6 and TMAX 0.002 ns (me_g1new_x1, 10 vectors, 5 fF, tt and ss): within 0.56 ps
# (0.21 %); reltol=1e-4 gave 1.5 ps, the default reltol (1e-3) was off by 150-520 ps
set MC(report_delay_options)        "reltol=3e-5 trtol=1"
set MC(report_delay_tmax_ns)        0.1
# tests/t12_report.tcl's own simulation of those delays (its own decks: every vector its own
# instance of the cell, at most this many a deck, one transient each): ngspice's step
# control and TMAX (ns); the worst delays within 1.1 ps (0.4 %) of that reference
set MC(report_check_delay_options)  "reltol=1e-4 trtol=1"
set MC(report_check_delay_tmax_ns)  0.05
set MC(report_check_delay_batch)    16
# t12's energy decks: each runs this many consecutive vectors of the sequence (after the
# MC(report_history) before them) on one instance, every cycle measured
set MC(report_check_energy_run)     32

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
# the corner whose Liberty gives the specify delays of the released Verilog
set MC(spec_corner)    tt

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

# ---- the independent Liberty bench (bench/run.tcl; reasons in bench/README.md) --------
# tolerances: delay and transition max(3 %, 2 ps); setup/hold 2 ps; internal power, pin
# capacitance and leakage 5 %
set MC(bench_tol_time_pct)     3
set MC(bench_tol_time_ns)      0.002
set MC(bench_tol_cons_ns)      0.002
set MC(bench_tol_power_pct)    5
set MC(bench_tol_cap_pct)      5
set MC(bench_tol_leak_pct)     5
# decks: tanh edges faster than bench_bsrc_slew (ns) sampled as PWL every ln2/N tau over
# +-3 slews (N below); slower ones exact tanh B-sources; ngspice options
set MC(bench_pwl_n)            6
set MC(bench_bsrc_slew)        0.5
set MC(bench_options)          "reltol=1e-4"
# timeline: first edge after this; an edge spans +-this many slews (tanh within 0.1 %);
# each event gets its edge + this + per pF of load to settle
set MC(bench_t0_ns)            0.3
set MC(bench_edge_slews)       2.5
set MC(bench_settle_ns)        1.0
set MC(bench_settle_ns_per_pf) 80
# TMAX: the faster of the expected X edge (this + per pF) and the fastest B-source edge,
# divided, kept within lo..hi (ns)
set MC(bench_xedge_ns)         0.05
set MC(bench_xedge_ns_per_pf)  12
set MC(bench_tmax_div)         10
set MC(bench_tmax_lo)          0.0005
set MC(bench_tmax_hi)          0.1
# setup/hold: a first round of k1 trials over a guessed range (0 .. G + both slews for
# setup, -(G + both slews) .. G for hold; widened when it does not bracket), then two
# trials a round around the estimate until the bracket is narrower than eps (ns); at
# most this many rounds; a setup trial ends this long after the CLK edge; the trials
# take TMAX times this, with ngspice's own step control tightened by these options
set MC(bench_cons_k1)          4
set MC(bench_cons_guess_ns)    1.0
set MC(bench_cons_eps_ns)      0.001
set MC(bench_cons_rounds)      12
set MC(bench_cons_after_ns)    0.5
set MC(bench_cons_tmax_x)      6
set MC(bench_cons_options)     "reltol=1e-6 trtol=1"

# ---- kit rules and check thresholds the boundary tests sit on ---------------------------
# the kit's manufacturing grid ("grid" in libs.tech/klayout/tech/drc/rule_decks/
# sg13g2_tech_default.json)
set MC(grid)           0.005
# M1.b: min. Metal1 space or notch ("M1_b" in the same file; rule_decks/beol/5_16_metal1.drc)
set MC(m1_b)           0.18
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

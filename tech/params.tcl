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
set MC(corner,tt)      {mos_tt 1.20 25}
set MC(corner,ss)      {mos_ss 1.08 125}
set MC(corner,ff)      {mos_ff 1.32 -40}
set MC(corner,sf)      {mos_sf 1.20 25}
set MC(corner,fs)      {mos_fs 1.20 25}

# ---- characterisation (kit conventions) ---------------------------------------------
set MC(delay_th)       0.5
set MC(slew_lo)        0.2
set MC(slew_hi)        0.8
# index grids are read from the kit's typical Liberty (7x7) by char/run.tcl

# ---- flow ------------------------------------------------------------------------
set MC(or_seed)        42
set MC(drc_threads)    2

# Conventions

The numbers live in `params.tcl`, the one file every script reads (Tcl sources it;
Python reads it through `scripts/params.py`).  This page says what they mean.

## Rows, site, frame
- The kit's rows: `CoreSite` 0.48 x 3.78 um, Metal1 rails 0.44 wide centred on the row
  edges (LEF `SHAPE ABUTMENT`); rows alternate upright and flipped.
- Our cells are double height, 7.56 um: kit row 0 upright (VSS at y = 0, VDD at 3.78) and
  kit row 1 flipped (VDD at 3.78, VSS at 7.56).  VSS on both outer rails, VDD in the
  middle.  Width a multiple of 0.48.
- Site `me_site`, 0.48 x 7.56, `SYMMETRY X Y` (`me_site.lef`); macros carry the same
  symmetry.  OpenROAD places it with `initialize_floorplan -additional_sites me_site`
  (ORFS: `ADDITIONAL_SITES`) on every second kit row, so a cell's bottom always sits on
  a VSS rail of an upright kit row.
- Magic: `FIXED_BBOX` (0 0 W 7.56) is the abutment box and the GDS boundary (189/4);
  `LEFclass CORE`, `LEFsite me_site`, `LEFsymmetry X Y`; `lef write -nomaster`.  The
  second VSS rail is a second label with the same port index; power ports carry
  `abutment`.

## Rails and taps
- Metal1 rails 0.44 wide, full cell width, centred on y = 0, 3.78, 7.56 (they stick
  out 0.22 past the frame, as the kit's do).
- Tap policy: every cell carries an Activ strip 0.30 high under each rail, full width,
  with a Cont every 0.48 (x = 0.16 + 0.48 k): a p-tap (`psd`/`psc` in Magic, pSD in the
  GDS) under both VSS rails and an n-tap (`nsd`/`nsc`, inside NWell) under VDD.  So no
  separate tap cell is needed; `me_tap_*` will only fill gaps.  (Magic's `ptap`/`ntap`
  types are for isolated wells: they make SUBCUT and nBuLay.  Do not use them.)

## Wells and implants
- NWell: one band y 1.75 .. 5.81 around the middle rail, x -0.24 .. W + 0.24 (the kit's
  row NWell 1.75 .. 4.17 and its mirror image).
- pSD: Magic cannot draw pSD, and the pSD it generates stops short of the cell edge,
  which fails pSD.b once cells abut.  `scripts/add_psd.py` adds, in the GDS step, bands
  x -0.07 .. W + 0.07 at y -0.18 .. 0.18 (p-tap), 1.76 .. 3.60 and 3.96 .. 5.80 (over
  the PMOS of each half) and 7.38 .. 7.74 (p-tap).  These match the kit's cells, so
  abutment with them is clean.
- Device zones that keep the bands legal: NMOS Activ within y 0.48 .. 1.44 (nFET 0.33
  from the p-tap) and 6.12 .. 7.08; PMOS Activ within 2.06 .. 3.30 and 4.26 .. 5.50.

## Pins
- Signal pins are Metal1 shapes that cover at least one point of the 0.48 (x) by 0.42
  (y) grid: the router's Metal1 x tracks and Metal2 y tracks.  `scripts/pincheck.py`
  checks this and that every LEF pin lies on its labelled GDS shape.

## Devices and sizing
- `sg13_lv_nmos` / `sg13_lv_pmos`, L = 0.13.  Minimum width 0.30 um: the narrowest Activ
  that takes a 0.16 Cont with 0.07 enclosure without a dog-bone (and the kit's own
  smallest device).  The paper's method: minimum devices in 2-input gates, a 1.5 taper
  in chains and higher fan-in, inverters on dynamic nodes of aspect ratio 4/3
  (Wp = 0.40, Wn = 0.30).

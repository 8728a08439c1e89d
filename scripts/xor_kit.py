#!/usr/bin/env python3
"""xor_kit.py -- prove that no IHP SG13G2 kit standard cell was reproduced in our cell.

Usage:  $PYTHON_EXE scripts/xor_kit.py OUR.gds CELLNAME [--out DIR] [--kit KIT.gds]

Method (all geometry flattened and merged, integer database units):
  * Our cell is 7.56 high = two kit rows of 3.78 (tech/params.tcl).  Each half-row is
    cut out: bottom = y 0..3.78 as is; top = y 3.78..7.56 mirrored about y=3.78
    (y' = 7.56 - y) so that it looks upright like a kit cell.
  * Every kit cell (top cells of $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/
    sg13g2_stdcell.gds, width = its prBoundary 189/4, height 3.78) is used in two
    orientations: as is (R0) and mirrored in x about its own centre (MX).
  * A kit cell of width Wk <= our width W is slid along the 0.48 site grid
    (offsets 0, 0.48, ... W-Wk); Wk == W is the plain full-width comparison.
    In each window [o, o+Wk] x [0, 3.78] the half-row is clipped to the window, the kit
    cell to its own boundary box, and Activ (1/0), GatPoly (5/0), Metal1 (8/0) are XORed.
  * THRESHOLD (MC(xor_thresh) in tech/params.tcl, 0.01): a window counts as "reproduced"
    when, on EACH of the three layers,
        area(A xor B) < xor_thresh x max(area(A), area(B))      (A = ours, B = kit)
    (both empty on a layer counts as equal).  So an exact copy (empty XOR) and a
    near-copy (a few shapes nudged or a small shape added/removed) both fail.

Output: one line per comparison group (half, orientation, kit width) with the number of
comparisons and the closest candidate, then
    XOR PASS CELL (N comparisons)                                   exit 0
    XOR FAIL CELL: matches kit cell K at half=.. orient=.. x=..     exit 1
Missing kit library -> a line containing "nokit", exit 1.
Missing/unreadable input GDS or cell -> one "error: ..." line, exit 2.
--out DIR additionally writes DIR/CELLNAME.xor_kit.txt (same text) and, on FAIL,
DIR/CELLNAME.xor_kit_match.gds holding ours/kit/xor of the first match.
"""
import argparse
import os
import sys

try:
    import klayout.db as db
except ImportError:  # pragma: no cover
    print("error: python module klayout not found (run with $PYTHON_EXE)")
    sys.exit(2)
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import params  # noqa: E402  (tech/params.tcl)

ROW_H = 3.78          # tech/params.tcl MC(kit_row_h)
CELL_H = 7.56         # MC(cell_h)
SITE_W = 0.48         # MC(kit_site_w)
THRESH = params.num(params.load(), "xor_thresh")   # relative XOR area threshold, per layer
LAYERS = [("Activ", 1, 0), ("GatPoly", 5, 0), ("Metal1", 8, 0)]
BOUNDARY = (189, 4)


def regions(layout, cell):
    out = {}
    for name, l, d in LAYERS:
        li = layout.find_layer(l, d)
        r = db.Region() if li is None else db.Region(cell.begin_shapes_rec(li))
        out[name] = r.merged()
    return out


def boundary_box(layout, cell):
    li = layout.find_layer(*BOUNDARY)
    if li is not None:
        b = cell.bbox_per_layer(li)
        if not b.empty():
            return b
    return None


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("gds")
    ap.add_argument("cell")
    ap.add_argument("--out")
    ap.add_argument("--kit")
    a = ap.parse_args()

    lines = []

    def emit(s):
        print(s, flush=True)
        lines.append(s)

    def finish(rc):
        if a.out:
            os.makedirs(a.out, exist_ok=True)
            with open(os.path.join(a.out, a.cell + ".xor_kit.txt"), "w") as f:
                f.write("\n".join(lines) + "\n")
        sys.exit(rc)

    kit_path = a.kit or os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2",
                                     "libs.ref", "sg13g2_stdcell", "gds", "sg13g2_stdcell.gds")
    if not os.path.isfile(kit_path):
        emit("XOR nokit %s: kit library not found: %s" % (a.cell, kit_path))
        finish(1)
    if not os.path.isfile(a.gds):
        emit("error: input GDS not found: %s" % a.gds)
        finish(2)

    ours = db.Layout()
    try:
        ours.read(a.gds)
    except Exception as e:
        emit("error: cannot read %s: %s" % (a.gds, str(e).splitlines()[0]))
        finish(2)
    if not ours.has_cell(a.cell):
        emit("error: cell %s not in %s" % (a.cell, a.gds))
        finish(2)
    oc = ours.cell(a.cell)

    kit = db.Layout()
    kit.read(kit_path)
    # work on the kit's grid (ours is scaled if its dbu differs)
    dbu = kit.dbu
    scale = ours.dbu / dbu
    U = lambda v: int(round(v / dbu))
    rowh, cellh, site = U(ROW_H), U(CELL_H), U(SITE_W)

    oreg = regions(ours, oc)
    if abs(scale - 1) > 1e-12:
        t = db.ICplxTrans(scale)
        oreg = {k: v.transformed(t) for k, v in oreg.items()}

    # our frame: prBoundary if any, else bbox of the three layers snapped to the site grid
    bb = boundary_box(ours, oc)
    if bb is not None:
        bb = bb.transformed(db.ICplxTrans(scale)) if abs(scale - 1) > 1e-12 else bb
    else:
        bb = db.Box()
        for r in oreg.values():
            bb += r.bbox()
    if bb.empty():
        emit("error: cell %s has no Activ/GatPoly/Metal1 geometry" % a.cell)
        finish(2)
    x0 = (bb.left // site) * site
    x1 = -((-bb.right) // site) * site
    W = x1 - x0
    if bb.bottom != 0 or bb.top != cellh:
        emit("note: %s frame y %.3f..%.3f (expected 0..%.2f); halves cut at 0/%.2f/%.2f"
             % (a.cell, bb.bottom * dbu, bb.top * dbu, CELL_H, ROW_H, CELL_H))
    shift = db.Trans(-x0, 0)
    unflip = db.Trans(db.Trans.M0, 0, cellh)   # y' = 7.56 - y
    halves = {}
    for name, r in oreg.items():
        r = r.transformed(shift)
        bot = r & db.Region(db.Box(0, 0, W, rowh))
        top = (r & db.Region(db.Box(0, rowh, W, cellh))).transformed(unflip)
        halves.setdefault("bottom", {})[name] = bot
        halves.setdefault("top", {})[name] = top

    # kit cells
    kits = []
    for c in kit.each_cell():
        if not c.is_top():
            continue
        b = boundary_box(kit, c)
        if b is None or b.height() != rowh:
            continue
        wk = b.width()
        if wk > W:
            continue
        t0 = db.Trans(-b.left, -b.bottom)
        win = db.Region(db.Box(0, 0, wk, rowh))
        rr = {k: (v.transformed(t0) & win) for k, v in regions(kit, c).items()}
        mx = db.Trans(db.Trans.M90, wk, 0)    # x' = wk - x
        rm = {k: v.transformed(mx) for k, v in rr.items()}
        kits.append((c.name, wk, {"R0": rr, "MX": rm},
                     {k: v.area() for k, v in rr.items()}))
    if not kits:
        emit("XOR nokit %s: no kit cell of height %.2f and width <= %.2f in %s"
             % (a.cell, ROW_H, W * dbu, kit_path))
        finish(1)

    emit("XOR %s: W=%.2f, %d kit cells of width <= W, threshold %.0f%% per layer"
         % (a.cell, W * dbu, len(kits), THRESH * 100))
    widths = sorted(set(k[1] for k in kits))
    n = 0
    matches = []
    for half in ("bottom", "top"):
        H = halves[half]
        for orient in ("R0", "MX"):
            for wk in widths:
                group = [k for k in kits if k[1] == wk]
                offs = list(range(0, W - wk + 1, site))
                best = None  # (score, kitname, off, rels)
                gn = 0
                nm0 = len(matches)
                for off in offs:
                    win = db.Region(db.Box(off, 0, off + wk, rowh))
                    ours_w = {}
                    for ln, r in H.items():
                        ours_w[ln] = (r & win).transformed(db.Trans(-off, 0))
                    oa = {ln: r.area() for ln, r in ours_w.items()}
                    for kname, _, orr, ka in group:
                        gn += 1
                        rels = []
                        for ln, _, _ in LAYERS:
                            den = max(oa[ln], ka[ln])
                            if den == 0:
                                rels.append(0.0)
                                continue
                            x = (ours_w[ln] ^ orr[orient][ln]).area()
                            rels.append(x / den)
                        score = max(rels)
                        if score < THRESH:
                            matches.append((kname, half, orient, off, rels, ours_w, orr[orient]))
                        if best is None or score < best[0]:
                            best = (score, kname, off, rels)
                n += gn
                bs = "" if best is None else " closest %s x=%.2f (%s)" % (
                    best[1], best[2] * dbu,
                    " ".join("%s %.1f%%" % (LAYERS[i][0], 100 * v) for i, v in enumerate(best[3]))
                    )
                emit("XOR group half=%s orient=%s kitW=%.2f: %d kit x %d offsets = %d%s%s"
                     % (half, orient, wk * dbu, len(group), len(offs), gn,
                        " MATCH" if len(matches) > nm0 else "",
                        bs))
    if matches:
        for kname, half, orient, off, rels, _, _ in matches:
            emit("XOR match %s: kit %s half=%s orient=%s x=%.2f xor %s" % (
                a.cell, kname, half, orient, off * dbu,
                " ".join("%s %.2f%%" % (LAYERS[i][0], 100 * v) for i, v in enumerate(rels))))
        kname, half, orient, off, rels, ow, kr = matches[0]
        if a.out:
            os.makedirs(a.out, exist_ok=True)
            L = db.Layout()
            L.dbu = dbu
            top = L.create_cell(a.cell + "_xor_" + kname)
            for i, (ln, l, d) in enumerate(LAYERS):
                top.shapes(L.layer(l, d)).insert(ow[ln])
                top.shapes(L.layer(l, 100 + d)).insert(kr[ln])
                top.shapes(L.layer(l, 200 + d)).insert(ow[ln] ^ kr[ln])
            L.write(os.path.join(a.out, a.cell + ".xor_kit_match.gds"))
        emit("XOR FAIL %s: matches kit cell %s at half=%s orient=%s x=%.2f (%d matches, %d comparisons)"
             % (a.cell, kname, half, orient, off * dbu, len(matches), n))
        finish(1)
    emit("XOR PASS %s (%d comparisons)" % (a.cell, n))
    finish(0)


if __name__ == "__main__":
    main()

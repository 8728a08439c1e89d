#!/usr/bin/env python3
"""Generate test GDS for scripts/xor_kit.py into a run folder (never into git).

Usage: $PYTHON_EXE tests/cases/xor/make_cases.py [--dir run/xor_cases] [--check]

Each case is one flattened 7.56-high cell in DIR/<case>.gds, cell name = case name.
--check runs scripts/xor_kit.py on every case and compares with the expected verdict.
"""
import argparse
import os
import subprocess
import sys

import klayout.db as db

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "..", "scripts"))
import params  # noqa: E402  (tech/params.tcl)

THRESH = params.num(params.load(), "xor_thresh")  # scripts/xor_kit.py's threshold
KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.ref",
                   "sg13g2_stdcell", "gds", "sg13g2_stdcell.gds")
ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))))
H, ROW = 7560, 3780

# name: (expected, width nm, [(kit cell, x, half, mirror_x)], extra)
CASES = {
    "me_xcase_copy_bot":   ("FAIL", 1920, [("sg13g2_nand2_1", 0, "bottom", False)], None),
    "me_xcase_copy_top":   ("FAIL", 1920, [("sg13g2_nand2_1", 0, "top", False)], None),
    "me_xcase_copy_topmx": ("FAIL", 1920, [("sg13g2_nand2_1", 0, "top", True)], None),
    "me_xcase_embed2p88":  ("FAIL", 4800, [("sg13g2_nand2_2", 960, "bottom", False)], "rects"),
    "me_xcase_embed_top":  ("FAIL", 4800, [("sg13g2_nand4_1", 1440, "top", True)], "rects"),
    "me_xcase_near":       ("FAIL", 1920, [("sg13g2_nand2_1", 0, "bottom", False)], "nudge"),
    "me_xcase_unrelated":  ("PASS", 2880, [], "rects"),
    # the threshold itself: a copy with a notch cut out of its Metal1 VSS rail so that the
    # Metal1 XOR is 0.99 (caught) or 1.01 (passes) times the threshold; Activ, GatPoly equal
    "me_xcase_thr_under":  ("FAIL", 1920, [("sg13g2_nand2_1", 0, "bottom", False)], ("notch", 0.99)),
    "me_xcase_thr_over":   ("PASS", 1920, [("sg13g2_nand2_1", 0, "bottom", False)], ("notch", 1.01)),
}
NOTCH_H = 100  # nm: the notch's height, from y = 0 up, inside the rail (0.22 above y = 0)


def place(kit, name, x, half, mx):
    """Transform mapping kit cell (origin at its boundary) to its spot in our frame."""
    c = kit.cell(name)
    b = c.bbox_per_layer(kit.find_layer(189, 4))
    wk = b.width()
    t = db.Trans(-b.left, -b.bottom)
    if mx:
        t = db.Trans(db.Trans.M90, wk, 0) * t
    if half == "top":
        t = db.Trans(db.Trans.M0, 0, H) * t
    return db.Trans(x, 0) * t


def rects(top, L, w):
    """Unrelated but plausible geometry: rails, taps, a few devices/wires."""
    m1, act, poly = L.layer(8, 0), L.layer(1, 0), L.layer(5, 0)
    for y in (0, ROW, H):
        top.shapes(m1).insert(db.Box(0, y - 220, w, y + 220))
        top.shapes(act).insert(db.Box(0, y - 150, w, y + 150))
    top.shapes(act).insert(db.Box(300, 500, 1700, 1300))
    top.shapes(act).insert(db.Box(300, 6250, 2100, 7000))
    top.shapes(poly).insert(db.Box(700, 300, 830, 3500))
    top.shapes(poly).insert(db.Box(1210, 4100, 1340, 7300))
    top.shapes(m1).insert(db.Box(1000, 900, 1300, 3000))
    top.shapes(m1).insert(db.Box(400, 4500, 2500, 4800))


def make(kit, name, w, placements, extra, path):
    """Write the case; for a notch case return the Metal1 XOR it reaches (relative)."""
    L = db.Layout()
    L.dbu = kit.dbu
    top = L.create_cell(name)
    if extra == "rects":
        rects(top, L, w)
        # keep rects out of the area the kit cells occupy
        for kn, x, half, mx in placements:
            wk = kit.cell(kn).bbox_per_layer(kit.find_layer(189, 4)).width()
            y0, y1 = (0, ROW) if half == "bottom" else (ROW, H)
            hole = db.Region(db.Box(x, y0, x + wk, y1))
            for li in L.layer_indexes():
                r = db.Region(top.shapes(li)) - hole
                top.shapes(li).clear()
                top.shapes(li).insert(r)
    for kn, x, half, mx in placements:
        kc = kit.cell(kn)
        t = place(kit, kn, x, half, mx)
        for li in kit.layer_indexes():
            info = kit.get_info(li)
            r = db.Region(kc.begin_shapes_rec(li)).transformed(t)
            top.shapes(L.layer(info.layer, info.datatype)).insert(r)
    if isinstance(extra, tuple) and extra[0] == "notch":
        # Metal1 of the kit cell inside its boundary (what xor_kit.py compares with)
        kn = placements[0][0]
        kc = kit.cell(kn)
        kb = kc.bbox_per_layer(kit.find_layer(189, 4))
        ka = (db.Region(kc.begin_shapes_rec(kit.find_layer(8, 0))) & db.Region(kb)).area()
        length = int(round(extra[1] * THRESH * ka / NOTCH_H))
        li = L.layer(8, 0)
        r = db.Region(top.shapes(li)).merged() - db.Region(db.Box(0, 0, length, NOTCH_H))
        top.shapes(li).clear()
        top.shapes(li).insert(r)
        # the Metal1 XOR the case reaches, as xor_kit.py measures it at x = 0
        win = db.Region(db.Box(0, 0, kb.width(), ROW))
        kr = db.Region(kc.begin_shapes_rec(kit.find_layer(8, 0))).transformed(place(kit, kn, 0, "bottom", False)) & win
        ours = r & win
        rel = (ours ^ kr).area() / max(ours.area(), kr.area())
    if extra == "nudge":
        # near-copy: move one Metal1 polygon of the interior by 20 nm in x
        li = L.layer(8, 0)
        r = db.Region(top.shapes(li)).merged()
        polys = sorted((p for p in r.each() if p.bbox().top < 3000 and p.bbox().bottom > 500),
                       key=lambda p: p.area())
        p = polys[0]
        r = (r - db.Region(p)) + db.Region(p.moved(20, 0))
        top.shapes(li).clear()
        top.shapes(li).insert(r.merged())
    top.shapes(L.layer(189, 4)).insert(db.Box(0, 0, w, H))
    L.write(path)
    return rel if isinstance(extra, tuple) else None


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--dir", default=os.path.join(ROOT, "run", "xor_cases"))
    ap.add_argument("--check", action="store_true")
    a = ap.parse_args()
    os.makedirs(a.dir, exist_ok=True)
    kit = db.Layout()
    kit.read(KIT)
    bad = 0
    for name, (exp, w, pl, extra) in CASES.items():
        path = os.path.join(a.dir, name + ".gds")
        rel = make(kit, name, w, pl, extra, path)
        note = ""
        if rel is not None:
            # the case must sit on its side of the threshold, close to it
            side = (rel < THRESH) == (exp == "FAIL") and abs(rel / THRESH - extra[1]) < 0.005
            bad += not side
            note = ", Metal1 XOR %.4f %% vs threshold %.4f %%%s" % (
                100 * rel, 100 * THRESH, "" if side else " BAD: not where the case wants it")
        print("wrote %s (expect %s%s)" % (path, exp, note))
        if a.check:
            p = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "xor_kit.py"),
                                path, name, "--out", a.dir], capture_output=True, text=True)
            last = p.stdout.strip().splitlines()[-1]
            got = "PASS" if p.returncode == 0 else "FAIL"
            ok = got == exp and last.startswith("XOR " + exp)
            bad += not ok
            print("  %s rc=%d %s" % ("ok " if ok else "BAD", p.returncode, last))
    if a.check:
        # missing input and missing kit
        p = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "xor_kit.py"),
                            os.path.join(a.dir, "nope.gds"), "x"], capture_output=True, text=True)
        ok = p.returncode != 0 and p.stdout.startswith("error:")
        bad += not ok
        print("  %s missing-gds rc=%d %s" % ("ok " if ok else "BAD", p.returncode, p.stdout.strip()))
        p = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "xor_kit.py"),
                            os.path.join(a.dir, "me_xcase_unrelated.gds"), "me_xcase_unrelated",
                            "--kit", "/nonexistent/kit.gds"], capture_output=True, text=True)
        ok = p.returncode == 1 and "nokit" in p.stdout
        bad += not ok
        print("  %s missing-kit rc=%d %s" % ("ok " if ok else "BAD", p.returncode, p.stdout.strip()))
        print("CASES %s (%d bad)" % ("PASS" if not bad else "FAIL", bad))
        sys.exit(1 if bad else 0)


if __name__ == "__main__":
    main()

"""LEF-versus-GDS pin check for one cell.

usage: $PYTHON_EXE scripts/pincheck.py CELL.lef CELL.gds CELL
Fails unless
  - the LEF SIZE equals the GDS boundary (189/4) and the macro sits on our SITE;
  - every LEF PORT rectangle of every pin lies inside the GDS Metal1 (8/0) polygon
    that carries that pin's label (8/25 text);
  - every signal pin covers a point of the pin grid (MC(pin_xgrid) x MC(pin_ygrid));
  - every labelled pin of the GDS is a pin of the LEF, and the reverse.
Last line: "PINS PASS CELL (N shapes)" or "PINS FAIL CELL: ...".
"""
import os, re, sys
import klayout.db as db
sys.path.insert(0, os.path.dirname(__file__))
import params


def parse_lef(path, cell):
    txt = open(path).read()
    m = re.search(r'MACRO\s+%s\b(.*?)END\s+%s\b' % (cell, cell), txt, re.S)
    if not m:
        raise SystemExit(f'PINS FAIL {cell}: no MACRO {cell} in {path}')
    body = m.group(1)
    size = re.search(r'SIZE\s+([\d.]+)\s+BY\s+([\d.]+)', body)
    site = re.search(r'\bSITE\s+(\S+)\s*;', body)
    pins = {}
    for pm in re.finditer(r'PIN\s+(\S+)(.*?)END\s+\1\b', body, re.S):
        name, pb = pm.group(1), pm.group(2)
        use = re.search(r'USE\s+(\S+)\s*;', pb)
        rects = []
        for port in re.findall(r'PORT(.*?)END', pb, re.S):
            layer = None
            for line in port.splitlines():
                lm = re.match(r'\s*LAYER\s+(\S+)', line)
                if lm:
                    layer = lm.group(1)
                rm = re.match(r'\s*RECT\s+([-\d.]+)\s+([-\d.]+)\s+([-\d.]+)\s+([-\d.]+)', line)
                if rm:
                    rects.append((layer, tuple(float(v) for v in rm.groups())))
        pins[name] = (use.group(1) if use else 'SIGNAL', rects)
    return (tuple(float(v) for v in size.groups()) if size else None,
            site.group(1) if site else None, pins)


def main(lef, gds, cell):
    mc = params.load()
    errs = []
    size, site, pins = parse_lef(lef, cell)
    ly = db.Layout()
    ly.read(gds)
    c = ly.cell(cell)
    if c is None:
        raise SystemExit(f'PINS FAIL {cell}: no cell {cell} in {gds}')
    dbu = ly.dbu
    bnd = db.Region(c.begin_shapes_rec(ly.layer(189, 4))).bbox()
    if size is None or abs(size[0] - bnd.width() * dbu) > 1e-6 or abs(size[1] - bnd.height() * dbu) > 1e-6:
        errs.append(f'LEF SIZE {size} differs from the GDS boundary {bnd.width()*dbu} x {bnd.height()*dbu}')
    if site != mc['site']:
        errs.append(f'LEF SITE {site} is not {mc["site"]}')
    m1 = db.Region(c.begin_shapes_rec(ly.layer(8, 0)))
    m1.merge()
    labels = {}
    it = c.begin_shapes_rec(ly.layer(8, 25))
    while not it.at_end():
        sh = it.shape()
        if sh.is_text():
            t = sh.text.transformed(it.trans())
            labels.setdefault(t.string, []).append(db.Point(t.x, t.y))
        it.next()
    xg, yg = params.num(mc, 'pin_xgrid'), params.num(mc, 'pin_ygrid')
    nshapes = 0
    for name, (use, rects) in pins.items():
        if name not in labels:
            errs.append(f'LEF pin {name} has no label in the GDS')
            continue
        net = db.Region()
        for p in labels[name]:
            net += m1.interacting(db.Region(db.Box(p.x - 1, p.y - 1, p.x + 1, p.y + 1)))
        on_grid = False
        for layer, (x0, y0, x1, y1) in rects:
            nshapes += 1
            if layer != 'Metal1':
                errs.append(f'pin {name}: shape on {layer}, not Metal1')
                continue
            r = db.Region(db.DBox(x0, y0, x1, y1).to_itype(dbu))
            if not (r - net).is_empty():
                errs.append(f'pin {name}: LEF RECT {x0} {y0} {x1} {y1} is not on its GDS Metal1 shape')
            gx0, gx1 = int(-(-x0 // xg)), int(x1 // xg)
            gy0, gy1 = int(-(-y0 // yg)), int(y1 // yg)
            if gx0 <= gx1 and gy0 <= gy1:
                on_grid = True
        if use.upper() not in ('POWER', 'GROUND') and not on_grid:
            errs.append(f'signal pin {name} covers no point of the {xg} x {yg} pin grid')
    for name in labels:
        if name not in pins:
            errs.append(f'GDS label {name} is not a LEF pin')
    if errs:
        for e in errs:
            print('  ' + e)
        print(f'PINS FAIL {cell}: {errs[0]}')
        sys.exit(1)
    print(f'PINS PASS {cell} ({nshapes} shapes)')


if __name__ == '__main__':
    if len(sys.argv) != 4:
        sys.exit(__doc__)
    main(*sys.argv[1:])

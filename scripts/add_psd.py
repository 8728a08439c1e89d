"""Add the written-down pSD bands (tech/params.tcl MC(psd_bands)) to a Magic GDS.

Magic cannot draw pSD and its generated pSD stops short of the cell edge, which fails
pSD.b once cells abut; the kit's cells carry full-width bands, so ours do too.
usage: $PYTHON_EXE scripts/add_psd.py IN.gds OUT.gds CELL
"""
import sys
import klayout.db as db
sys.path.insert(0, __import__('os').path.dirname(__file__))
import params

PSD = (14, 0)
BOUNDARY = (189, 4)


def main(src, dst, cell):
    mc = params.load()
    ly = db.Layout()
    ly.read(src)
    c = ly.cell(cell)
    if c is None:
        sys.exit(f"error: {src} has no cell {cell}")
    bnd = db.Region(c.shapes(ly.layer(*BOUNDARY))).bbox()
    if bnd.empty():
        sys.exit(f"error: {cell} has no boundary (189/4) in {src}")
    w = bnd.width() * ly.dbu
    ov = params.num(mc, 'psd_ovx')
    li = ly.layer(*PSD)
    psd = db.Region(c.shapes(li))
    for y0, y1 in params.nums(mc, 'psd_bands'):
        psd.insert(db.DBox(-ov, y0, w + ov, y1).to_itype(ly.dbu))
    psd.merge()
    c.shapes(li).clear()
    c.shapes(li).insert(psd)
    ly.write(dst)


if __name__ == '__main__':
    if len(sys.argv) != 4:
        sys.exit(__doc__)
    main(*sys.argv[1:])

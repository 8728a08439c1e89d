"""Add one rectangle to a copy of a cell's GDS (a planted DRC fault).
usage: $PYTHON_EXE tests/fault_gds.py IN.gds OUT.gds CELL LAYER DT x0 y0 x1 y1"""
import sys
import klayout.db as db
src, dst, cell, layer, dt = sys.argv[1:6]
x0, y0, x1, y1 = (float(v) for v in sys.argv[6:10])
ly = db.Layout()
ly.read(src)
c = ly.cell(cell)
c.shapes(ly.layer(int(layer), int(dt))).insert(db.DBox(x0, y0, x1, y1))
ly.write(dst)

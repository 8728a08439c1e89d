"""Add rectangles to a copy of a cell's GDS (planted DRC faults and DRC boundary cases).
usage: $PYTHON_EXE tests/fault_gds.py IN.gds OUT.gds CELL LAYER DT x0 y0 x1 y1 [x0 y0 x1 y1 ...]
(microns, cell coordinates)"""
import sys
import klayout.db as db
if len(sys.argv) < 10 or (len(sys.argv) - 6) % 4:
    print("error: " + __doc__.splitlines()[1].strip())
    sys.exit(2)
src, dst, cell, layer, dt = sys.argv[1:6]
v = [float(s) for s in sys.argv[6:]]
ly = db.Layout()
ly.read(src)
if not ly.has_cell(cell):
    print("error: no cell %s in %s" % (cell, src))
    sys.exit(2)
shapes = ly.cell(cell).shapes(ly.layer(int(layer), int(dt)))
for i in range(0, len(v), 4):
    shapes.insert(db.DBox(*v[i:i + 4]))
ly.write(dst)

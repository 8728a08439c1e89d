"""Build the abutment array of one cell for DRC.

usage: $PYTHON_EXE scripts/abut.py CELL.gds CELL OUT.gds
The array holds, on two double rows:
  row pair 0: kit cells (upright below, flipped above) | CELL | CELL mirrored in x |
              CELL | CELL rotated 180 | kit cells
  row pair 1: CELL mirrored in y stacked on row pair 0 (shares the VSS rail at 7.56),
              beside CELL upright, and kit cells in both kit rows.
Kit cells come from the kit's stdcell GDS at run time (never copied into git).
"""
import os, sys
import klayout.db as db
sys.path.insert(0, os.path.dirname(__file__))
import params

KIT_CELLS = ('sg13g2_inv_1', 'sg13g2_nand2_1', 'sg13g2_dfrbp_1', 'sg13g2_fill_1')


def main(src, cell, dst):
    mc = params.load()
    H = params.num(mc, 'cell_h')
    R = params.num(mc, 'kit_row_h')
    kit = os.path.join(os.environ.get('PDK_ROOT') or '/opt/pdk', 'ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds')
    ly = db.Layout()
    ly.read(src)
    ours = ly.cell(cell)
    if ours is None:
        sys.exit(f'error: {src} has no cell {cell}')
    ly.read(kit)
    dbu = ly.dbu
    top = ly.create_cell(f'{cell}_abut')
    W = ours.dbbox_per_layer(ly.layer(189, 4)).width()

    def put(c, x, y, rot=0, mirror=False):
        t = db.DCplxTrans(1.0, rot, mirror, x, y)
        top.insert(db.DCellInstArray(c.cell_index(), t))

    def kw(name):
        return ly.cell(name).dbbox_per_layer(ly.layer(189, 4)).width()

    # row pair 0
    x = 0.0
    for name in KIT_CELLS[:2]:
        k = ly.cell(name)
        put(k, x, 0.0)                       # upright kit row 0
        put(k, x, H, 0, True)                # kit row 1 is flipped (MX about its bottom, so origin at H)
        x += kw(name)
    put(ours, x, 0.0); x += W
    put(ours, x + W, 0.0, 180, True); x += W    # mirrored in x (MY)
    put(ours, x, 0.0); x += W
    put(ours, x + W, H, 180); x += W            # rotated 180
    for name in KIT_CELLS[2:]:
        k = ly.cell(name)
        put(k, x, 0.0)
        put(k, x, H, 0, True)
        x += kw(name)
    # row pair 1: stacked on the VSS rail at y = H
    x = 0.0
    put(ours, x, 2 * H, 0, True); x += W        # mirrored in y
    put(ours, x, H); x += W
    for name in KIT_CELLS[:2]:
        k = ly.cell(name)
        put(k, x, H)                          # kit row 2 upright (VSS at H)
        put(k, x, H + 2 * R, 0, True)         # kit row 3 flipped
        x += kw(name)
    ly.write(dst, db.SaveLayoutOptions())


if __name__ == '__main__':
    if len(sys.argv) != 4:
        sys.exit(__doc__)
    main(*sys.argv[1:])

"""PNG of a layout with the kit's layer properties.
usage: $PYTHON_EXE scripts/png.py IN.gds TOPCELL OUT.png [width_px]"""
import os, sys
import klayout.db as db
import klayout.lay as lay


def main(src, cell, out, px='900'):
    lyp = os.path.join(os.environ.get('PDK_ROOT') or '/opt/pdk', 'ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp')
    v = lay.LayoutView()
    v.load_layout(src, True)
    if os.path.exists(lyp):
        v.load_layer_props(lyp)
    ly = v.active_cellview().layout()
    c = ly.cell(cell)
    if c is None:
        sys.exit(f'error: {src} has no cell {cell}')
    v.active_cellview().cell = c
    v.max_hier()
    v.set_config('background-color', '#ffffff')
    v.set_config('grid-visible', 'false')
    v.zoom_fit()
    bb = c.dbbox()
    w = int(px)
    h = max(200, int(w * bb.height() / max(bb.width(), 1e-3)))
    v.save_image(out, w, h)


if __name__ == '__main__':
    if len(sys.argv) < 4:
        sys.exit(__doc__)
    main(*sys.argv[1:])

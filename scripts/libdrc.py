"""Build the library DRC layout: every library cell and its abutment arrays in one GDS,
for one kit DRC run (scripts/check.tcl: make check, make libcheck).

usage: $PYTHON_EXE scripts/libdrc.py SPEC OUT.gds TOP
SPEC, one directive a line ('#' starts a comment):
  group NAME ROLE REGION...   a group of regions; ROLE check (its errors fail the run) or
                              case (a planted test case, reported apart)
  cell NAME GDS [SRC]         a library cell of the current group: cell SRC (default NAME)
                              of GDS, named NAME here (a renamed copy when SRC != NAME)
  plant WHERE LAYER DT x0 y0 x1 y1 [x2 y2 ...]
                              a shape added to cell WHERE (cell coordinates; a cell of this
                              group only) or to the region WHERE of this group (region
                              coordinates: x from its left, y from its bottom): with two
                              points the rectangle they span, with three or more the polygon
                              through them.  A cell's shapes go in before the group is
                              placed, so its bounding box in OUT.place holds them
Regions, one above the other, MC(libdrc_gap) apart (above the highest frame of a region
or, when a planted shape reaches higher, above its placement's bounding box):
  alone    every cell alone
  pairs    every cell beside itself and every other cell, every orientation on each side
           (R0 MX MY R180), in rows of at most MC(libdrc_row_w) stacked at the double-row
           pitch (shared VSS rails).  A pair mirrored in y (both flipped) or in x (sides
           swapped) is the same pair to DRC, so each pair of faces (a cell's left or right
           edge) meets once flipped alike and once flipped apart: one walk (chain) instead
           of all 16 orientation pairs of each two cells, 4N^2+2N abutments for N cells
  stack    every cell on top of every cell, every orientation each, left-aligned, in
           columns at the double-row pitch, MC(libdrc_gap) apart; a stack mirrored in y
           (the cells swap) is the same stack, so each two faces (a cell's bottom or top
           edge, mirrored in x or not) meet once: 8N^2+2N abutments
  kit      for each cell a row of it and the kit cells of MC(libdrc_kit_cells) in turn,
           each kit cell in both kit rows the cell spans (a stack: R0 below MX, or MY below
           R180: both ways round), so each kit cell both ways round stands on both sides of
           ours; a flipped kit row below, an upright one on top and a kit double row
           between such rows, all on shared VSS rails.  Ours stands in R0 only: mirrored
           about the double row's middle the layout maps each stack onto itself and ours
           R0 onto MX; mirrored about a vertical line it swaps the sides and turns R0 into
           MY and a stack into its other way round; DRC does not change under either
  control  the kit cells alone, both ways round, in one double row: must be clean
Kit cells come from the kit's GDS at run time; their shapes go into the top cell (placed
flat: the kit DRC in deep mode costs far more time per kit instance than for the same
shapes in the top cell).
Writes OUT.gds (top cell TOP) and OUT.place:
  group NAME ROLE
  region GROUP NAME KIND x0 y0 x1 y1         (KIND: check, or control for control)
  place GROUP REGION CELL ORIENT x0 y0 x1 y1 X0 Y0 X1 Y1 OX OY
                                   (the placed frame, prBoundary 189/4, its bounding box
                                   and where the cell's origin lies)
"""
import os, sys
import klayout.db as db
sys.path.insert(0, os.path.dirname(__file__))
import params

ORIENTS = ('R0', 'MX', 'MY', 'R180')
# KLayout: mirror about the x axis first, then rotate
TRANS = {'R0': (0, False), 'MX': (0, True), 'MY': (180, True), 'R180': (180, False)}
# a kit stack, lower and upper kit row: way A the kit's own row pattern, B mirrored in y
WAYS = {'A': ('R0', 'MX'), 'B': ('MY', 'R180')}
REGIONS = ('alone', 'pairs', 'stack', 'kit', 'control')


# The face a placement shows a neighbour.  Beside: the cell's left (l) or right (r) edge,
# flipped in y or not; on top: its bottom (b) or top (t) edge, mirrored in x or not.
# Orientation -> (edge on the left, flipped), (edge at the bottom, mirrored).
SIDE = {'R0': ('l', 0), 'MX': ('l', 1), 'MY': ('r', 0), 'R180': ('r', 1)}
BASE = {'R0': ('b', 0), 'MX': ('t', 0), 'MY': ('b', 1), 'R180': ('t', 1)}
OTHER = {'l': 'r', 'r': 'l', 'b': 't', 't': 'b'}


def beside(p, q):
    """The class of p = (cell, orient) left of q: the faces that meet and whether one of
    the two is flipped; the same for the pair mirrored in x or y (DRC does not change)."""
    (a, o1), (b, o2) = p, q
    return frozenset([(a, OTHER[SIDE[o1][0]]), (b, SIDE[o2][0])]), SIDE[o1][1] ^ SIDE[o2][1]


def ontop(p, q):
    """The class of q = (cell, orient) on top of p, left-aligned: the faces that meet,
    mirrored or not; the same for the pair mirrored in y (which swaps them)."""
    (a, o1), (b, o2) = p, q
    return frozenset([(a, OTHER[BASE[o1][0]], BASE[o1][1]), (b, *BASE[o2])])


def chain(faces, labels):
    """A walk over faces (each a tuple whose second item is an edge l r b t) in which each
    unordered pair of faces {x, y} (x == y too) meets exactly once with each label: a step
    from face s to face t with label k stands for a placement that shows the partner of t
    (the cell's other edge) to s, and t to the next one.  The pairs are oriented so that
    every face has as many steps in as out (between two partner pairs {p, p'} and {q, q'}
    a 4-cycle p-q, q-p', p'-q', q'-p), and walked as one Euler circuit (Hierholzer)."""
    part = lambda f: (f[0], OTHER[f[1]], *f[2:])
    pairs = [(f, part(f)) for f in faces if f[1] in 'lb']
    steps = []                    # (x, y): the pair {x, y} met from x
    for f, g in pairs:
        steps += [(f, f), (g, g), (f, g)]
    for i, (p, p2) in enumerate(pairs):
        for q, q2 in pairs[i + 1:]:
            steps += [(p, q), (q, p2), (p2, q2), (q2, p)]
    out = {f: [] for f in faces}
    for x, y in reversed(steps):
        for k in reversed(labels):
            out[x].append((part(y), k))
    assert all(len(out[f]) == sum(part(y) == f for x, y in steps) * len(labels) for f in faces)
    stack, walk = [(pairs[0][1], labels[0])], []
    while stack:
        f = stack[-1][0]
        if out[f]:
            stack.append(out[f].pop())
        else:
            walk.append(stack.pop())
    assert len(walk) == len(steps) * len(labels) + 1
    return walk[::-1]


def cut(seq, size, limit):
    """Cut a chain into pieces of total size <= limit (at least two items each); each
    piece starts with the last item of the one before, so no pair is lost."""
    pieces, cur, tot = [], [], 0.0
    for it in seq:
        if len(cur) >= 2 and tot + size(it) > limit:
            pieces.append(cur)
            cur, tot = [cur[-1]], size(cur[-1])
        cur.append(it)
        tot += size(it)
    if len(cur) > 1 or not pieces:
        pieces.append(cur)
    return pieces


def shape(pts):
    """The shape of a plant's coordinates: two points the rectangle they span, three or
    more the polygon through them."""
    v = [float(p) for p in pts]
    if len(v) == 4:
        return db.DBox(*v)
    return db.DPolygon([db.DPoint(v[i], v[i + 1]) for i in range(0, len(v), 2)])


class Builder:
    def __init__(self, top):
        mc = params.load()
        self.H = params.num(mc, 'cell_h')
        self.R = params.num(mc, 'kit_row_h')
        self.gap = params.num(mc, 'libdrc_gap')
        self.row_w = params.num(mc, 'libdrc_row_w')
        self.kit_names = params._tcl_list(mc['libdrc_kit_cells'])
        self.ly = db.Layout()
        self.ly.dbu = params.num(mc, 'gds_dbu')
        self.top = self.ly.create_cell(top)
        self.frame = self.ly.layer(189, 4)
        self.cells = {}          # name -> Cell (ours and the kit's)
        self.frames = {}         # name -> its frame (DBox)
        self.boxes = {}          # name -> its bounding box, all layers (DBox)
        self.lines = []          # the .place file
        self.y = 0.0             # the next region starts here
        self.reach = 0.0         # the highest top of a bounding box placed so far
        root = os.environ.get('PDK_ROOT') or '/opt/pdk'
        kit = os.path.join(root, 'ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds')
        if not os.path.exists(kit):
            print(f'nokit: no ihp-sg13g2 kit under PDK_ROOT={root}')
            sys.exit(1)
        self.kit = db.Layout()
        self.kit.read(kit)
        for k in self.kit_names:
            if self.kit.cell(k) is None:
                sys.exit(f'error: no kit cell {k} in {kit} (MC(libdrc_kit_cells))')
            self.copy(k, self.kit.cell(k))

    def copy(self, name, cell):
        self.cells[name] = self.ly.create_cell(name)
        self.cells[name].copy_tree(cell)
        self.frames[name] = self.cells[name].dbbox_per_layer(self.frame)
        self.boxes[name] = self.cells[name].dbbox()

    def load(self, name, gds, src=None):
        if name in self.cells:
            return
        src = src or name
        if not os.path.exists(gds):
            sys.exit(f'error: no GDS {gds}')
        ly = db.Layout()
        ly.read(gds)
        c = ly.cell(src)
        if c is None:
            sys.exit(f'error: {gds} has no cell {src}')
        if c.dbbox_per_layer(ly.layer(189, 4)).empty():
            sys.exit(f'error: cell {src} of {gds} has no prBoundary (189/4)')
        self.copy(name, c)

    def width(self, name):
        return self.frames[name].width()

    def put(self, group, region, name, o, x, y):
        """Place cell name in orientation o with its frame's lower left at x, y; returns
        the frame's width."""
        c = self.cells[name]
        t = db.DCplxTrans(1.0, *TRANS[o], 0, 0)
        b = t * self.frames[name]
        t = db.DCplxTrans(x - b.left, y - b.bottom) * t
        if name in self.kit_names:
            # the kit's cells go in flat: the kit DRC in deep mode costs far more time per
            # kit instance than for the same shapes in the top cell
            it = t.to_itrans(self.ly.dbu)
            for li in self.ly.layer_indexes():
                self.top.shapes(li).insert(c.shapes(li), it)
        else:
            self.top.insert(db.DCellInstArray(c.cell_index(), t))
        bb = t * self.boxes[name]
        self.reach = max(self.reach, bb.top)
        org = t * db.DPoint(0, 0)
        self.lines.append(f'place {group} {region} {name} {o} {x:.3f} {y:.3f} {x + b.width():.3f} {y + b.height():.3f}'
                          f' {bb.left:.3f} {bb.bottom:.3f} {bb.right:.3f} {bb.top:.3f} {org.x:.3f} {org.y:.3f}')
        return b.width()

    def kit_row(self, group, region, seq, x, y, rows='both'):
        """The kit cells seq ((name, way) pairs) side by side from x as stacks at y, or
        only their upright kit row at y (rows 'lo') or flipped one at y + R ('hi');
        returns the x where they end."""
        for k, way in seq:
            if rows != 'hi':
                self.put(group, region, k, WAYS[way][0], x, y)
            if rows != 'lo':
                self.put(group, region, k, WAYS[way][1], x, y + self.R)
            x += self.width(k)
        return x

    def group(self, name, role, regions, cells, plants):
        self.lines.append(f'group {name} {role}')
        H, R = self.H, self.R
        kit_seq = [(k, way) for k in self.kit_names for way in 'AB']
        nodes = [(c, o) for c in cells for o in ORIENTS]

        def alone(y0):
            x = 0.0
            for c in cells:
                x += self.put(name, 'alone', c, 'R0', x, y0) + self.gap
            return x - self.gap, H

        def pairs(y0):
            # each face of each cell beside each, flipped or not: (face, flip) -> orientation
            walk, flip, seq = chain([(c, e) for c in cells for e in 'lr'], (0, 1)), 0, []
            for (c, e), k in walk:
                flip ^= k
                seq.append((c, {v: o for o, v in SIDE.items()}[(OTHER[e], flip)]))
            rows = cut(seq, lambda n: self.width(n[0]), self.row_w)
            met = {beside(p, q) for row in rows for p, q in zip(row, row[1:])}
            assert met == {beside(p, q) for p in nodes for q in nodes}
            w = 0.0
            for r, row in enumerate(rows):
                x = 0.0
                for c, o in row:
                    x += self.put(name, 'pairs', c, o, x, y0 + r * H)
                w = max(w, x)
            return w, len(rows) * H

        def stack(y0):
            walk = chain([(c, e, m) for c in cells for e in 'bt' for m in (0, 1)], (0,))
            seq = [(c, {v: o for o, v in BASE.items()}[(OTHER[e], m)]) for (c, e, m), _ in walk]
            cols = cut(seq, lambda n: H, self.row_w)
            met = {ontop(p, q) for col in cols for p, q in zip(col, col[1:])}
            assert met == {ontop(p, q) for p in nodes for q in nodes}
            x = 0.0
            for col in cols:
                x += max(self.put(name, 'stack', c, o, x, y0 + j * H) for j, (c, o) in enumerate(col))
                x += self.gap
            return x - self.gap, max(len(col) for col in cols) * H

        def kit(y0):
            w = self.kit_row(name, 'kit', kit_seq, 0.0, y0 - R, 'hi')
            y = y0 + R
            for i, c in enumerate(cells):
                if i:
                    self.kit_row(name, 'kit', kit_seq, 0.0, y - H)
                x = self.put(name, 'kit', c, 'R0', 0.0, y)
                for k in kit_seq:
                    x = self.kit_row(name, 'kit', [k], x, y)
                    x += self.put(name, 'kit', c, 'R0', x, y)
                w = max(w, x)
                y += 2 * H
            self.kit_row(name, 'kit', kit_seq, 0.0, y - H, 'lo')
            return w, y - H + R - y0

        def control(y0):
            return self.kit_row(name, 'control', kit_seq, 0.0, y0), H

        # the shapes planted into this group's cells first, so that each placement's
        # bounding box (OUT.place) holds them
        for where, layer, dt, *pts in plants:
            if where in cells:
                self.cells[where].shapes(self.ly.layer(int(layer), int(dt))).insert(shape(pts))
                self.boxes[where] = self.cells[where].dbbox()
        body = {'alone': alone, 'pairs': pairs, 'stack': stack, 'kit': kit, 'control': control}
        origin = {}
        for r in regions:
            if r not in body:
                sys.exit(f'error: unknown region {r} (the regions: {" ".join(REGIONS)})')
            if r != 'control' and not cells:
                sys.exit(f'error: group {name}: region {r} needs library cells')
            y0 = origin[r] = self.y
            w, h = body[r](y0)
            kind = 'control' if r == 'control' else 'check'
            self.lines.append(f'region {name} {r} {kind} 0.000 {y0:.3f} {w:.3f} {y0 + h:.3f}')
            # the next region MC(libdrc_gap) above this one, and above every shape placed in
            # it (a planted shape may reach above the frames)
            self.y = max(y0 + h, self.reach) + self.gap
        for where, layer, dt, *pts in plants:
            if where in origin:
                self.top.shapes(self.ly.layer(int(layer), int(dt))).insert(
                    db.DTrans(db.DVector(0, origin[where])) * shape(pts))
            elif where not in cells:
                sys.exit(f'error: plant: {where} is neither a region nor a cell of group {name}')

    def write(self, out):
        for k in self.kit_names:
            self.ly.delete_cell(self.cells[k].cell_index())
        self.ly.write(out)
        with open(os.path.splitext(out)[0] + '.place', 'w') as f:
            f.write('\n'.join(self.lines) + '\n')


def main(spec, out, top):
    b = Builder(top)
    groups = []          # [name, role, regions, cells, plants]
    for n, line in enumerate(open(spec), 1):
        w = line.split('#')[0].split()
        if not w:
            continue
        if w[0] == 'group' and len(w) >= 4 and w[2] in ('check', 'case'):
            groups.append([w[1], w[2], w[3:], [], []])
        elif w[0] == 'cell' and len(w) in (3, 4) and groups:
            b.load(w[1], w[2], w[3] if len(w) == 4 else None)
            groups[-1][3].append(w[1])
        elif w[0] == 'plant' and (len(w) == 8 or (len(w) >= 10 and len(w) % 2 == 0)) and groups:
            groups[-1][4].append(w[1:])
        else:
            sys.exit(f'error: {spec}:{n}: cannot read "{line.strip()}"')
    if not groups:
        sys.exit(f'error: {spec}: no group')
    for g in groups:
        for p in g[4]:
            if any(p[0] in h[3] for h in groups if h is not g):
                sys.exit(f'error: {spec}: plant into {p[0]}, a cell of another group too')
    for g in groups:
        b.group(*g)
    b.write(out)


if __name__ == '__main__':
    if len(sys.argv) != 4:
        sys.exit(__doc__)
    main(*sys.argv[1:])

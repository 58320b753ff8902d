"""Layout of dfe_half, one half's summer and data slicer with its SR latch, on IHP SG13G2.

python layout/dfe_half.py writes build/gds/dfe_half.gds. Devices are the kit's PCells (SG13_dev, through
klayout.db) copied into gdstk cells; placement, wires and labels are written out below, in um.
"""

import os
import sys

import gdstk

PDK_KLAYOUT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout")
GDS = os.path.join("build", "gds", "dfe_half.gds")

# layer, datatype
ACTIV, GATPOLY, CONT, NWELL, PSD = (1, 0), (5, 0), (6, 0), (31, 0), (14, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0)}  # 6 is TopMetal1
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 5: (125, 0)}  # VIA[n] joins metal n and n+1
PIN_DT, TEXT_DT = 2, 25

# design rules used in the straps (SG13G2 layout rules)
VIA_SIZE = 0.19     # Via1 to Via4
PAD = 0.40          # a via's landing pad on an intermediate metal, over Mn's 0.144 um2 minimum area
GRID = 0.005


def snap(v):
    return round(round(v / GRID) * GRID, 3)


# kit PCells
def _pcell_library():
    sys.path += [os.path.join(PDK_KLAYOUT, "python"),
                 os.path.join(PDK_KLAYOUT, "python", "pycell4klayout-api", "source", "python")]
    import klayout.db as db
    sys.modules.setdefault("pya", db)   # the kit's PCell code imports pya
    import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
    layout = db.Layout()
    layout.dbu = 0.001
    return db, layout


_DB = None
_PCELLS = {}


def pcell(kind, **params):
    """The kit's PCell KIND with PARAMS (strings, as '2u'), as a gdstk cell; cached."""
    global _DB
    key = kind + "".join(f"_{k}{v}" for k, v in sorted(params.items()))
    key = key.replace(".", "p")
    if key in _PCELLS:
        return _PCELLS[key]
    if _DB is None:
        _DB = _pcell_library()
    db, layout = _DB
    kcell = layout.create_cell(kind, "SG13_dev", params)
    cell = gdstk.Cell("pc_" + key)
    for li in layout.layer_indexes():
        info = layout.get_info(li)
        region = db.Region(kcell.begin_shapes_rec(li))
        region.merge()
        for poly in region.each():
            pts = [(p.x * 0.001, p.y * 0.001) for p in poly.each_point_hull()]
            cell.add(gdstk.Polygon(pts, layer=info.layer, datatype=info.datatype))
    _PCELLS[key] = cell
    return cell


# geometry
class Box:
    """An axis-aligned rectangle on one layer, in the coordinates of the cell being drawn."""

    def __init__(self, x0, y0, x1, y1, layer=None):
        self.x0, self.y0, self.x1, self.y1 = min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)
        self.layer = layer

    @property
    def cx(self):
        return (self.x0 + self.x1) / 2

    @property
    def cy(self):
        return (self.y0 + self.y1) / 2

    def moved(self, trans):
        (ax, ay), (bx, by) = trans.point(self.x0, self.y0), trans.point(self.x1, self.y1)
        return Box(ax, ay, bx, by, self.layer)

    def __repr__(self):
        return f"Box({self.x0:.3f}, {self.y0:.3f}, {self.x1:.3f}, {self.y1:.3f}, {self.layer})"


class Trans:
    """Placement of a device cell: mirror about the x axis (flip_y), then about the y axis (flip_x), then move."""

    def __init__(self, x, y, flip_x=False, flip_y=False):
        self.x, self.y, self.flip_x, self.flip_y = x, y, flip_x, flip_y

    def point(self, px, py):
        return (self.x + (-px if self.flip_x else px), self.y + (-py if self.flip_y else py))

    def reference(self, cell):
        # gdstk: x_reflection mirrors y, then rotation; flip_x alone is a y-mirror turned by 180 degrees
        if self.flip_x and self.flip_y:
            return gdstk.Reference(cell, (self.x, self.y), rotation=3.141592653589793)
        if self.flip_x:
            return gdstk.Reference(cell, (self.x, self.y), rotation=3.141592653589793, x_reflection=True)
        return gdstk.Reference(cell, (self.x, self.y), x_reflection=self.flip_y)


def _boxes(cell, layer):
    out = []
    for poly in cell.polygons:
        if (poly.layer, poly.datatype) == layer:
            (x0, y0), (x1, y1) = poly.bounding_box()
            out.append(Box(x0, y0, x1, y1, layer))
    return out


class Mos:
    """A strapped MOS cell: the kit's PCell with gate bar (g, Metal1, above), source bar (s, Metal1, below)
    and drain bar (d, Metal2, across); the gate strap is on Metal2 too (g2). Columns of the PCell alternate source, drain, source from the left."""

    _cache = {}

    def __init__(self, kind, w, l, ng=1):
        self.kind, self.w, self.l, self.ng = kind, w, l, ng
        key = f"{kind}_w{w:g}_l{l:g}_ng{ng}".replace(".", "p")
        if key in Mos._cache:
            self.cell, self.g, self.g2, self.s, self.d, self.bbox = Mos._cache[key]
            return
        pc = pcell(kind, w=f"{w:g}u", l=f"{l:g}u", ng=str(ng))
        cell = gdstk.Cell(key)
        cell.add(gdstk.Reference(pc))
        cols = sorted(_boxes(pc, METAL[1]), key=lambda b: b.x0)
        gates = sorted(_boxes(pc, GATPOLY), key=lambda b: b.x0)
        act = _boxes(pc, ACTIV)
        top = max([b.y1 for b in act] + [c.y1 for c in cols])
        bot = min([b.y0 for b in act] + [c.y0 for c in cols])
        assert len(cols) == ng + 1 and len(gates) == ng, (key, len(cols), len(gates))

        def rect(layer, x0, y0, x1, y1):
            cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), layer=layer[0], datatype=layer[1]))
            return Box(snap(x0), snap(y0), snap(x1), snap(y1), layer)

        src, drn = cols[0::2], cols[1::2]
        ym = snap((min(c.y0 for c in drn) + max(c.y1 for c in drn)) / 2)
        # gate: poly bar above the highest active or Metal1 and clear of the drain bar's Metal2,
        # contacts on it, a Metal1 strap over them and a Metal2 strap over that (g on either metal)
        yb = max(top + 0.12, ym + 0.30)
        gx0, gx1 = gates[0].x0, gates[-1].x1
        if gx1 - gx0 < 0.60:
            gx0, gx1 = (gx0 + gx1) / 2 - 0.30, (gx0 + gx1) / 2 + 0.30
        for gt in gates:
            rect(GATPOLY, gt.x0, gt.y1 - 0.02, gt.x1, yb + 0.02)
        rect(GATPOLY, gx0, yb, gx1, yb + 0.38)
        n = max(1, int((gx1 - gx0 - 0.14 + 0.18) // 0.34))
        c0 = (gx0 + gx1) / 2 - (n * 0.34 - 0.18) / 2
        for i in range(n):
            rect(CONT, c0 + i * 0.34, yb + 0.11, c0 + i * 0.34 + 0.16, yb + 0.27)
        g = rect(METAL[1], gx0 + 0.02, yb + 0.06, gx1 - 0.02, yb + 0.32)
        nv = max(1, int((g.x1 - g.x0 - 0.10 + 0.22) // 0.41))
        v0 = g.cx - (nv * 0.41 - 0.22) / 2
        for i in range(nv):
            rect(VIA[1], v0 + i * 0.41, g.cy - 0.095, v0 + i * 0.41 + 0.19, g.cy + 0.095)
        g2 = rect(METAL[2], g.x0, g.y0, g.x1, g.y1)
        # sources: even columns run down to a Metal1 bar 0.34 below the lowest active or Metal1
        sb = bot - 0.34
        for c in src:
            rect(METAL[1], c.x0, sb, c.x1, c.y1)
        sx0, sx1 = src[0].x0, src[-1].x1
        if sx1 - sx0 < 0.40:
            sx0, sx1 = (sx0 + sx1) / 2 - 0.2, (sx0 + sx1) / 2 + 0.2
        s = rect(METAL[1], sx0, sb - 0.26, sx1, sb)
        # drains: a Via1 on each odd column at mid height on a 0.30 x 0.31 pad, one Metal2 bar across them
        for c in drn:
            rect(METAL[1], c.cx - 0.15, ym - 0.155, c.cx + 0.15, ym + 0.155)
            rect(VIA[1], c.cx - 0.095, ym - 0.095, c.cx + 0.095, ym + 0.095)
        dx0, dx1 = drn[0].cx - 0.1, drn[-1].cx + 0.1
        if dx1 - dx0 < 0.5:
            dx0, dx1 = (dx0 + dx1) / 2 - 0.25, (dx0 + dx1) / 2 + 0.25
        d = rect(METAL[2], dx0, ym - 0.15, dx1, ym + 0.15)
        (bx0, by0), (bx1, by1) = cell.bounding_box()
        self.cell, self.g, self.g2, self.s, self.d = cell, g, g2, s, d
        self.bbox = Box(bx0, by0, bx1, by1)
        Mos._cache[key] = (cell, g, g2, s, d, self.bbox)


class Drawing:
    """The cell being drawn, with the shapes and references that the blocks add to it."""

    def __init__(self, name):
        self.cell = gdstk.Cell(name)
        self.cells = {}

    def rect(self, layer, x0, y0, x1, y1):
        b = Box(snap(x0), snap(y0), snap(x1), snap(y1), layer)
        self.cell.add(gdstk.rectangle((b.x0, b.y0), (b.x1, b.y1), layer=layer[0], datatype=layer[1]))
        return b

    def place(self, subcell, trans):
        self.cells[subcell.name] = subcell
        self.cell.add(trans.reference(subcell))

    def mos(self, kind, w, l, ng, x, y, flip_x=False, flip_y=False):
        """A strapped MOS with its PCell origin at (x, y); returns its g, s, d boxes and bbox where placed."""
        m = Mos(kind, w, l, ng)
        t = Trans(x, y, flip_x, flip_y)
        self.place(m.cell, t)
        m = Mos(kind, w, l, ng)
        m.g, m.g2, m.s, m.d, m.bbox = (m.g.moved(t), m.g2.moved(t), m.s.moved(t), m.d.moved(t),
                                         m.bbox.moved(t))
        return m

    def via(self, n, x, y, lower=True, upper=True):
        """Via n (metal n to n+1) centred at (x, y), with square landing pads on the metals asked for."""
        h = VIA_SIZE / 2
        x, y = snap(x), snap(y)
        self.rect(VIA[n], x - h, y - h, x + h, y + h)
        for m, pad in ((n, lower), (n + 1, upper)):
            if pad:
                self.rect(METAL[m], x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)

    def stack(self, x, y, m_from, m_to):
        lo, hi = sorted((m_from, m_to))
        for n in range(lo, hi):
            self.via(n, x, y)

    def hwire(self, m, x0, x1, y, w=0.3):
        return self.rect(METAL[m], min(x0, x1) - w / 2, y - w / 2, max(x0, x1) + w / 2, y + w / 2)

    def vwire(self, m, x, y0, y1, w=0.3):
        return self.rect(METAL[m], x - w / 2, min(y0, y1) - w / 2, x + w / 2, max(y0, y1) + w / 2)

    def label(self, m, text, x, y, size=0.2):
        """A port: a pin shape and its name on metal m, at a point that a drawn shape of that net covers."""
        layer = METAL[m][0]
        self.cell.add(gdstk.rectangle((x - size / 2, y - size / 2), (x + size / 2, y + size / 2),
                                      layer=layer, datatype=PIN_DT))
        self.cell.add(gdstk.Label(text, (x, y), layer=layer, texttype=TEXT_DT))

    def ptap(self, x0, y0, x1, y1):
        """A substrate tap row (the kit's ptap1) with its Metal1."""
        self.place(pcell("ptap1", w=f"{snap(x1 - x0):g}u", l=f"{snap(y1 - y0):g}u"), Trans(x0, y0))

    def ntap(self, x0, y0, x1, y1):
        """An n-well tap row (the kit's ntap1) with its Metal1; the well around it is drawn by the caller."""
        self.place(pcell("ntap1", w=f"{snap(x1 - x0):g}u", l=f"{snap(y1 - y0):g}u"), Trans(x0, y0))

    def write(self, path):
        lib = gdstk.Library(unit=1e-6, precision=1e-9)
        for c in self.cell.dependencies(True):
            lib.add(c)
        lib.add(self.cell)
        lib.write_gds(path)


# summer
WIDTH = 37.0
NMOS = "nmos"

# bands, bottom to top
Y_SIGNAL = 5.6          # signal row origin (flipped: gates below, sources above)
Y_TRACK = {"inp": 1.6, "inn": 2.2, "d1p": 2.0, "d1n": 2.8}
Y_LOW, Y_HIGH = 6.65, 8.75   # output tracks
Y_OUT = {"outp": Y_LOW, "outn": Y_HIGH}   # left of the crossover
Y_TBUS = 7.35
Y_SWITCH = 8.6          # code switch row origin
Y_INV = 16.4            # dump gate inverters: nmos origin, the pmos flipped INV_PITCH above it
INV_PITCH = 1.9
Y_VDD = 18.975          # vdd stripe over the inverters' ntap
Y_DUMP = 21.15          # dump switch drains (flipped row: gates below)
Y_CS = 24.2             # first current source row origin
Y_VSS_TOP = 57.3

# lanes (metal3 verticals)
X_VSS = 1.1
X_IBIAS = 2.5
X_TAIL = (3.84, 6.78, 9.72)
X_VDD_LANE = 21.5
X_DUMP = 22.15
X_CROSS = (23.7, 24.37, 25.1)   # outn down, outp up, outn on the low track

# tap code tracks on metal4 (left edge to the code switch gates)
TAP_TRACK = {f"tap2_{k}": 11.1 + 0.6 * k for k in range(5)}
TAP_TRACK.update({f"tap1_{k}": 14.1 + 0.6 * k for k in range(6)})

# dac slices: name, slot width, code and dump switch (w, ng)
TAP2_SLICES = [
    ("2_0", 1.7, (0.3, 1)),
    ("2_1", 1.7, (0.6, 1)),
    ("2_2", 1.7, (1.2, 1)),
    ("2_3", 1.7, (2.4, 1)),
    ("2_4", 2.05, (4.8, 2)),
]
TAP1_SLICES = [
    ("1_5", 3.55, (9.6, 5)),
    ("1_4", 2.05, (4.8, 2)),
    ("1_3", 1.7, (2.4, 1)),
    ("1_2", 1.7, (1.2, 1)),
    ("1_1", 1.7, (0.6, 1)),
    ("1_0", 1.7, (0.3, 1)),
]

# current source rows: kind, finger width, then (device, fingers, x) pieces.
# the bias diode sits between the tail rows and the dac rows it mirrors
CS_ROWS = [("tail", 1.0, [("tail", 24, 1.4)])] * 8 + [
    ("nb", 1.01, [("nb", 20, 1.4)]),
    ("a", 1.0, [("c1_1", 4, 24.0), ("c1_0", 2, 32.12)]),
    ("b", 1.0, [("c1_5", 24, 1.4)]),
    ("b", 1.0, [("c1_5", 24, 1.4)]),
    ("c", 1.0, [("c1_5", 16, 1.4), ("c1_4", 8, 24.38)]),
    ("c", 1.0, [("c1_3", 16, 1.4), ("c1_2", 8, 24.38)]),
    ("d", 1.0, [("c1_4", 24, 1.4)]),
    ("e", 0.8, [("c2_0", 2, 4.4), ("c2_1", 4, 10.5), ("c2_2", 8, 16.92)]),
    ("f", 0.8, [("c2_4", 16, 1.4), ("c2_4", 8, 24.38)]),
    ("f", 0.8, [("c2_3", 16, 1.4), ("c2_4", 8, 24.38)]),
]


# topvia1 with its metal5 and topmetal1 pads
def topvia(D, x, y):
    D.rect(VIA[5], x - 0.21, y - 0.21, x + 0.21, y + 0.21)
    D.rect(METAL[5], x - 0.31, y - 0.31, x + 0.31, y + 0.31)
    D.rect(METAL[6], x - 0.82, y - 0.82, x + 0.82, y + 0.82)


# via2 on a metal2 strap, metal3 to y_to, via3 there
def drop(D, box, x, y_to, m_to=4):
    D.via(2, x, box.cy, lower=False)
    D.vwire(3, x, box.cy, y_to, w=0.4 if abs(y_to - box.cy) < 0.8 else 0.3)
    if m_to == 4:
        D.via(3, x, y_to, lower=False, upper=False)


# via stack on a metal1 bar, no metal1 pad
def bar_stack(D, x, y, top=3):
    D.via(1, x, y, lower=False)
    for n in range(2, top):
        D.via(n, x, y)


# point on drain bar d nearest to lane with a via pad clear of the other lanes
def clear_x(d, lane, all_lanes):
    spots = [snap(d.x0 + 0.15 + 0.05 * i) for i in range(int((d.x1 - d.x0 - 0.3) / 0.05) + 1)]
    spots = [x for x in spots if all(abs(x - other) >= (0.6 if other == lane else 0.65) for other in all_lanes)]
    return min(spots, key=lambda x: abs(x - lane))


# minimum inverter: nmos at x, pmos flipped above it, gates joined between them and drains on a metal2
# strap at the right. Returns both devices and the input and output via heights on the gate column.
def inverter(D, x):
    n = D.mos(NMOS, 0.15, 0.13, 1, x, Y_INV)
    p = D.mos("pmos", 0.15, 0.13, 1, x, Y_INV + INV_PITCH, flip_y=True)
    for m in (1, 2):
        D.rect(METAL[m], n.g.x0, n.g.y0, n.g.x1, p.g.y1)
    D.rect(METAL[2], x + 0.93, n.d.y0, x + 1.13, p.d.y1)
    D.rect(METAL[2], x + 0.2, p.d.y0, p.d.x1, p.d.y1)
    return n, p, (n.g.y0 + p.g.y1) / 2, p.d.cy


def draw_summer(D):
    ports = {}
    lanes = {}

    # power stripes
    D.rect(METAL[4], 0, 0, WIDTH, 1.0)
    D.rect(METAL[4], 0, Y_VDD - 0.5, WIDTH, Y_VDD + 0.5)
    D.rect(METAL[4], 0, Y_VSS_TOP - 0.5, WIDTH, Y_VSS_TOP + 0.5)
    ports["vss"] = (4, 0.5, 0.5)
    ports["vdd"] = (4, 0.5, Y_VDD)

    # substrate tap under the signal row
    D.ptap(0.8, 0.25, 35.6, 0.75)
    for x in (X_VSS, 9.0, 20.0, 31.5):
        bar_stack(D, x, 0.5, 4)

    # main pair, split abba: the halves share one centroid, so gradients across the row cancel
    main = []
    for side, x in (("p", 1.2), ("n", 4.14), ("n", 7.08), ("p", 10.02)):
        main.append((side, D.mos(NMOS, 8, 0.13, 4, x, Y_SIGNAL, flip_y=True)))
    for side, m in main:
        gate, out = ("inp", "outn") if side == "p" else ("inn", "outp")
        drop(D, m.g2, m.d.cx, Y_TRACK[gate])
        drop(D, m.d, m.d.cx, Y_OUT[out])
    D.rect(METAL[1], main[0][1].s.x0, main[0][1].s.y0, main[-1][1].s.x1, main[-1][1].s.y1)
    for x in X_TAIL:
        bar_stack(D, x, main[0][1].s.cy)
    D.hwire(4, 0.45, main[3][1].d.cx, Y_TRACK["inp"])
    D.hwire(4, 0.45, main[2][1].d.cx, Y_TRACK["inn"])

    # dump pair, gates to vdd through the lane beside it
    dump_p = D.mos(NMOS, 12, 0.13, 6, 13.96, Y_SIGNAL, flip_y=True)
    dump_n = D.mos(NMOS, 12, 0.13, 6, 17.92, Y_SIGNAL, flip_y=True)
    # the output ports hang off the dump pair drains, 2.2 um apart
    for m, out in ((dump_p, "outp"), (dump_n, "outn")):
        x = m.d.x0 + 0.24 if m is dump_n else m.d.x1 - 0.24
        drop(D, m.d, x, Y_OUT[out])
        D.vwire(3, x, 0.15, m.d.cy)
        ports[out] = (3, x, 0.15)
    D.rect(METAL[2], dump_p.g2.x0, dump_p.g2.y0, X_VDD_LANE + 0.2, dump_p.g2.y1)
    D.rect(METAL[1], dump_p.s.x0, dump_p.s.y0, X_DUMP + 0.2, dump_p.s.y1)
    D.via(2, X_VDD_LANE, dump_p.g2.cy, lower=False)
    D.vwire(3, X_VDD_LANE, dump_p.g2.cy, Y_VDD)
    D.stack(X_VDD_LANE, Y_VDD, 1, 4)
    bar_stack(D, X_DUMP, dump_p.s.cy)

    # tap pairs side by side, tap-1 in the corner next to its d1 ports
    tap2_p = D.mos(NMOS, 6, 0.13, 4, 23.2, Y_SIGNAL, flip_y=True)
    tap2_n = D.mos(NMOS, 6, 0.13, 4, 26.14, Y_SIGNAL, flip_y=True)
    tap1_p = D.mos(NMOS, 10, 0.13, 5, 29.5, Y_SIGNAL, flip_y=True)
    tap1_n = D.mos(NMOS, 10, 0.13, 5, 32.95, Y_SIGNAL, flip_y=True)
    drop(D, tap2_p.d, X_CROSS[1], Y_HIGH)
    D.via(3, X_CROSS[1], Y_LOW, lower=False, upper=False)
    drop(D, tap2_n.d, tap2_n.d.cx, Y_LOW)
    for m, port in ((tap2_p, "d2p"), (tap2_n, "d2n")):
        drop(D, m.g2, m.d.cx, 0.15, m_to=3)
        ports[port] = (3, m.d.cx, 0.15)
    drop(D, tap1_p.d, 31.1, Y_HIGH)
    drop(D, tap1_n.d, 35.2, Y_LOW)
    for m, port, x in ((tap1_p, "d1p", 31.8), (tap1_n, "d1n", 35.2)):
        drop(D, m.g2, x, Y_TRACK[port])
        D.hwire(4, x, WIDTH - 0.45, Y_TRACK[port])
        D.via(3, WIDTH - 0.45, Y_TRACK[port], lower=False, upper=False)
        D.hwire(3, WIDTH - 0.45, WIDTH - 0.15, Y_TRACK[port])
        ports[port] = (3, WIDTH - 0.15, Y_TRACK[port])
    for pair in ((tap2_p, tap2_n), (tap1_p, tap1_n)):
        D.rect(METAL[1], pair[0].s.x0, pair[0].s.y0, pair[1].s.x1, pair[1].s.y1)

    # output tracks 2.1 um apart, crossed over once so that outp and outn each run half
    # their length over the code switch row; the crossing goes under on a metal2 link.
    # outp runs on past its last taps at both ends to make up the rest of the balance
    D.hwire(4, 0.9, X_CROSS[1], Y_LOW)
    D.hwire(4, X_CROSS[1], 36.4, Y_HIGH)
    D.hwire(4, 2.37, X_CROSS[0], Y_HIGH)
    D.hwire(4, X_CROSS[2], 35.2, Y_LOW)
    D.vwire(3, X_CROSS[0], 8.0, Y_HIGH)
    D.via(3, X_CROSS[0], Y_HIGH, lower=False, upper=False)
    D.vwire(3, X_CROSS[2], Y_LOW, 8.0)
    D.via(3, X_CROSS[2], Y_LOW, lower=False, upper=False)
    for x in X_CROSS[0::2]:
        D.via(2, x, 8.0)
    D.hwire(2, X_CROSS[0], X_CROSS[2], 8.0)

    # load resistors side by side, so both see the same sheet gradient
    for x, net in ((1.4, "outp"), (6.4, "outn")):
        D.place(pcell("rppd", w="4u", l="8.15u", b="0", ps="0.18u"), Trans(x, 8.6))
        xs = x + 3.1 if net == "outp" else x + 1.1
        bar_stack(D, xs, 8.32)
        D.vwire(3, xs, 8.32, Y_OUT[net], w=0.4 if net == "outn" else 0.3)
        D.via(3, xs, Y_OUT[net], lower=False, upper=False)
        bar_stack(D, xs, 17.03)
        D.vwire(3, xs, 17.03, Y_VDD)
        D.via(3, xs, Y_VDD, lower=False, upper=False)

    # dac slices: code switch below, then the inverter of its tap bit and the dump switch it drives,
    # one source lane each. The code gate's riser carries the bit on up to the inverter, and above the
    # inverter the same column of metal3 takes the complement to the dump gate.
    tbus = {"t2": [], "t1": []}
    inverters, dumps = [], []
    for group, slices, x_start in (("t2", TAP2_SLICES, 12.3), ("t1", TAP1_SLICES, 22.6)):
        slot = x_start
        for bit, width, (w, ng) in slices:
            x0 = slot + 0.7
            lane = slot + 0.35
            lanes["s" + bit] = lane
            sw = D.mos(NMOS, w, 0.13, ng, x0, Y_SWITCH)
            D.rect(METAL[1], lane - 0.2, sw.s.y0, sw.s.x1, sw.s.y1)
            bar_stack(D, lane, sw.s.cy)
            x_drain = sw.d.x1 - 0.15 if ng <= 2 else sw.d.x1 - 0.3
            D.vwire(2, x_drain, Y_TBUS, sw.d.cy)
            tbus[group].append(x_drain)
            x_gate = sw.g2.x0 + 0.3
            tap = "tap" + bit
            drop(D, sw.g2, x_gate, TAP_TRACK[tap])
            D.hwire(4, 0.45, x_gate, TAP_TRACK[tap])

            n, p, y_in, y_out = inverter(D, x_gate - 0.435)
            inverters.append((n, p))
            D.vwire(3, x_gate, TAP_TRACK[tap], y_in)
            D.via(2, x_gate, y_in, lower=False, upper=False)

            dump = D.mos(NMOS, w, 0.13, ng, x0, Y_DUMP + Mos(NMOS, w, 0.13, ng).d.cy, flip_y=True)
            D.rect(METAL[1], lane - 0.2, dump.s.y0, dump.s.x1, dump.s.y1)
            bar_stack(D, lane, dump.s.cy)
            D.vwire(3, x_gate, y_out, dump.g2.cy)
            for y in (y_out, dump.g2.cy):
                D.via(2, x_gate, y, lower=False, upper=False)
            dumps.append(dump)
            lanes["s" + bit + "_from"] = sw.s.cy
            slot += width

    # code switch drains to the tap pair sources
    for group, pair in (("t2", (tap2_p, tap2_n)), ("t1", (tap1_p, tap1_n))):
        xs = tbus[group]
        x_tap = [pair[0].s.x0 + 0.3] if group == "t2" else [pair[0].s.x0 + 0.4, pair[1].s.x1 - 0.4]
        D.hwire(2, min(xs), max(xs + x_tap), Y_TBUS)
        for x in x_tap:
            D.rect(METAL[1], x - 0.15, pair[0].s.y0, x + 0.15, Y_TBUS + 0.15)
            D.via(1, x, Y_TBUS, lower=False, upper=False)

    # dump drains bridged to the dump lane
    D.hwire(2, dumps[0].d.x0 + 0.15, dumps[-1].d.x1 - 0.15, Y_DUMP)
    D.via(2, X_DUMP, Y_DUMP, lower=False)
    D.vwire(3, X_DUMP, dump_p.s.cy, Y_DUMP)

    # inverter supplies: vss bar out to the side tap, vdd on the ntap under the vdd stripe
    (n0, p0), (n1, p1) = inverters[0], inverters[-1]
    D.rect(METAL[1], n0.s.x0, n0.s.y0, 36.53, n0.s.y1)
    x_left, x_right = 12.0, 35.25
    D.rect(NWELL, x_left - 0.55, Y_INV + 0.95, x_right + 0.6, Y_VDD + 0.55)
    D.ntap(x_left - 0.3, Y_VDD - 0.275, x_right + 0.35, Y_VDD + 0.275)
    D.rect(METAL[1], p0.s.x0, p0.s.y0, p1.s.x1, Y_VDD)
    for x in (x_left, x_right):
        D.stack(x, Y_VDD, 1, 4)

    # current source rows: pairs mirrored about a shared gate bar or a shared source bar
    rows = []
    y = Y_CS
    for index, (kind, fw, pieces) in enumerate(CS_ROWS):
        flip = index % 2 == 1
        mos = [D.mos(NMOS, fw * n, 1, n, x, y, flip_y=flip) for _, n, x in pieces]
        rows.append((kind, flip, y, [(name, m) for (name, _, _), m in zip(pieces, mos)]))
        nxt = CS_ROWS[index + 1] if index + 1 < len(CS_ROWS) else None
        if nxt is None:
            break
        if flip:
            y += 0.94
        elif nxt[0] == kind:
            y += 2 * (mos[0].g.cy - y)
        else:
            ref = Mos(NMOS, nxt[1] * nxt[2][0][1], 1, nxt[2][0][1])
            y = snap(max(m.bbox.y1 for m in mos) + 0.25 + ref.bbox.y1)

    # sources to the side taps, gates to the bias lane
    y_lo = rows[0][3][0][1].s.y0
    D.ptap(0.3, y_lo, 0.8, Y_VSS_TOP)
    D.ptap(36.2, Y_INV - 0.8, 36.7, Y_VSS_TOP)
    D.stack(0.55, Y_VSS_TOP, 1, 4)
    D.stack(36.45, Y_VSS_TOP, 1, 4)
    for kind, flip, y0, ms in rows:
        s = ms[0][1].s
        D.rect(METAL[1], 0.47, s.y0, 36.53, s.y1)
        g = ms[0][1].g2
        D.rect(METAL[2], X_IBIAS - 0.2, g.y0, max(m.g2.x1 for _, m in ms), g.y1)
        D.via(2, X_IBIAS, g.cy, lower=False)
    bar_stack(D, X_VSS, rows[0][3][0][1].s.cy)
    D.vwire(3, X_VSS, 0.5, rows[0][3][0][1].s.cy)

    # drains to their lanes, through a metal4 jog where the lane misses the drain bar
    lanes.update({"tail": X_TAIL, "nb": (X_IBIAS,)})
    reach = {}
    all_lanes = [X_VSS, X_IBIAS, *X_TAIL] + [lanes["s" + s[0]] for s in TAP2_SLICES + TAP1_SLICES]
    for kind, flip, y0, ms in rows:
        by_name = {}
        for name, m in ms:
            by_name.setdefault(name, []).append(m)
        for name, group in by_name.items():
            if len(group) > 1:
                D.rect(METAL[2], group[0].d.x0, group[0].d.y0, group[-1].d.x1, group[-1].d.y1)
            d = Box(min(m.d.x0 for m in group), group[0].d.y0, max(m.d.x1 for m in group), group[0].d.y1)
            key = name if name in ("tail", "nb") else "s" + name[1:]
            targets = lanes[key] if isinstance(lanes[key], tuple) else (lanes[key],)
            for lane in targets:
                reach[lane] = max(reach.get(lane, 0), d.cy)
                if d.x0 + 0.15 <= lane <= d.x1 - 0.15:
                    D.via(2, lane, d.cy, lower=False)
                    continue
                x = clear_x(d, lane, all_lanes)
                D.via(2, x, d.cy, lower=False)
                if name == "nb":
                    D.hwire(3, lane, x, d.cy)
                    continue
                D.via(3, x, d.cy)
                D.hwire(4, x, lane, d.cy)
                D.via(3, lane, d.cy)

    for x in X_TAIL:
        D.vwire(3, x, main[0][1].s.cy, reach[x])
    for bit in [s[0] for s in TAP2_SLICES + TAP1_SLICES]:
        lane = lanes["s" + bit]
        D.vwire(3, lane, lanes["s" + bit + "_from"], reach[lane])
    D.vwire(3, X_IBIAS, rows[0][3][0][1].g2.cy, rows[-1][3][0][1].g2.cy)

    # ibias decoupling over the dac
    cib = pcell("cmim", w="20u", l="20u")
    D.place(cib, Trans(1.0, 36.9))
    D.rect(METAL[6], 19.0, 44.18, 23.82, 45.82)
    topvia(D, 23.0, 45.0)
    D.via(4, 23.0, 45.0, upper=False)
    D.hwire(4, 0.45, 23.0, 45.0)
    D.via(3, X_IBIAS, 45.0)
    for x in (3.0, 8.0, 13.0, 18.0):
        D.via(4, x, Y_VSS_TOP - 0.2, upper=False)

    # left edge ports: short metal3 stubs onto the metal4 tracks
    for net, y in [("inp", Y_TRACK["inp"]), ("inn", Y_TRACK["inn"]), ("ibias", 45.0)] + sorted(TAP_TRACK.items()):
        D.hwire(3, 0.15, 0.45, y)
        D.via(3, 0.45, y, lower=False, upper=False)
        ports[net] = (3, 0.15, y)
    return ports


# slicer
C = 13.2                # axis of the StrongARM
YSUB = 10.5             # middle substrate tap row
T = YSUB + 1.06         # tail row
YP = T + 4.4            # input pair row
YN = YP + 4.32          # latch nmos row
YJ = YN + 2.59          # gate junctions between the latch rows
YPM = YN + 5.18         # pmos row, flipped
H = YPM + 2.4           # part height
W = 29.6                # part width
XS = C + 5.2            # SR latch
LEG = 0.39              # threshold leg finger
# q tracks sit 1.8 um and more above the out tracks; at 1.2 um qp loaded outp 0.9 fF more than qn loaded outn
YQP, YQN = YJ + 2.4, YJ + 3.0


def jump(D, x, y, lo, hi, pad_lo=False, pad_hi=False):
    for n in range(lo, hi):
        D.via(n, x, y, lower=n > lo or pad_lo, upper=n + 1 < hi or pad_hi)


def box(D, m, x, y, wx=0.5, wy=0.3):
    return D.rect(METAL[m], x - wx / 2, y - wy / 2, x + wx / 2, y + wy / 2)


def width(kind, w, l, ng):
    b = Mos(kind, w, l, ng).bbox
    return b.x0, b.x1


def stub(D, y, x1=1.0):
    """a port on Metal3 from the left edge"""
    D.rect(METAL[3], 0, y - 0.15, x1, y + 0.15)
    D.via(3, x1 - 0.2, y, lower=False, upper=False)
    return (3, 0.1, y)


def draw_dac(D, ports):
    # switches in a column beside the ports, sw5 at the bottom
    sw = {}
    for i, k in enumerate((5, 4, 3, 2, 1, 0)):
        sw[k] = D.mos("nmos", 0.15, 0.13, 1, 1.35, 0.8 + 1.65 * i)
        g = sw[k].g2
        D.rect(METAL[3], 0, g.cy - 0.15, g.cx + 0.15, g.cy + 0.15)
        D.via(2, g.cx, g.cy, lower=False, upper=False)
        ports[f"trim{k}"] = (3, 0.1, g.cy)

    # trimsum
    xsum = 2.75
    for m in sw.values():
        D.rect(METAL[2], m.d.x0, m.d.y0, xsum + 0.15, m.d.y1)
        D.via(2, xsum, m.d.cy, lower=False, upper=False)
    D.vwire(3, xsum, sw[5].d.cy, sw[0].d.cy)

    # trim sources: eight rows of 8 units, alternate rows flipped to share gate and source bars
    xa = 3.2
    # row 7 keeps a gate bar of its own: its three devices put their gate contacts where row 6 has
    # none, and shared bars would merge the two sets of contacts into bars
    row_y = [1.4, 2.68, 3.62, 4.90, 5.84, 7.12, 8.06, 9.9]
    row_groups = [[(5, 8)]] * 4 + [[(4, 8)]] * 2 + [[(3, 8)], [(2, 4), (1, 2), (0, 1)]]
    src = {k: [] for k in range(6)}
    gates = []
    for r, (y, groups) in enumerate(zip(row_y, row_groups)):
        x = xa
        for k, ng in groups:
            x0, x1 = width("nmos", 0.2 * ng, 2, ng)
            m = D.mos("nmos", 0.2 * ng, 2, ng, x - x0, y, flip_y=r % 2 == 1)
            src[k].append(m)
            gates.append(m.g2)
            x += x1 - x0 + 0.3
    # row 7 gates on one bar, out to the gate riser
    xg = 22.4
    g7 = [m.g2 for m in src[2] + src[1] + src[0]]
    D.rect(METAL[2], g7[0].x0, g7[0].y0, xg + 0.15, g7[0].y1)
    gate_levels = sorted({round(g.cy, 3) for g in gates})
    for y in gate_levels:
        D.via(2, xg, y, lower=False, upper=False)
    D.vwire(3, xg, gate_levels[0], gate_levels[-1])

    # group risers at the left end of the array
    riser = {5: 3.55, 4: 4.15, 3: 4.75, 2: 5.35}
    span = {}
    for k, x in riser.items():
        ys = []
        for m in src[k][:1] if k == 2 else src[k]:
            D.rect(METAL[2], x - 0.15, m.d.y0, m.d.x1, m.d.y1)
            D.via(2, x, m.d.cy, lower=False, upper=False)
            ys.append(m.d.cy)
        span[k] = ys
    # groups 1 and 0 sit mid-row: their drains drop on Metal3
    for k in (1, 0):
        m = src[k][0]
        riser[k] = m.d.x1 - 0.2
        D.via(2, riser[k], m.d.cy, lower=False, upper=False)
        span[k] = [m.d.cy]

    # switch sources to the risers; sw5 on Metal2, the rest on Metal4
    for k, m in sw.items():
        xs, ys = m.s.cx, m.s.cy
        D.via(1, xs, ys, lower=False, upper=False)
        box(D, 2, xs, ys)
        if k == 5:
            D.hwire(2, xs, riser[k], ys)
            D.via(2, riser[k], ys, lower=False, upper=False)
        else:
            D.via(2, xs, ys, lower=False, upper=False)
            box(D, 3, xs, ys)
            D.via(3, xs, ys, lower=False, upper=False)
            D.hwire(4, xs, riser[k], ys)
            D.via(3, riser[k], ys, lower=False, upper=False)
        D.vwire(3, riser[k], min(span[k] + [ys]), max(span[k] + [ys]))

    # substrate taps, vss strap at the right end of the array
    D.rect(METAL[1], xa, src[2][0].s.y0, src[0][0].s.x1, YSUB + 0.25)
    D.ptap(3.2, 0.25, 29.4, 0.75)
    D.rect(METAL[1], 3.2, 0.5, 29.4, 0.85)
    D.rect(METAL[1], 22.9, 0.5, 23.15, 8.0)
    for m in src[5] + src[4] + src[3]:
        D.rect(METAL[1], m.s.x1 - 0.1, m.s.y0, 23.15, m.s.y1)
    D.rect(METAL[4], 0, 0, W, 1.0)
    for x in (7.0, 11.0, 15.0, 19.0, 27.0):
        jump(D, x, 0.5, 1, 4)

    # bias diode
    xb = D.mos("nmos", 10, 1, 4, 23.6, 1.4)
    D.via(2, 25.2, xb.d.cy, lower=False, upper=False)
    D.via(2, 25.2, xb.g2.cy, lower=False, upper=False)
    D.vwire(3, 25.2, xb.d.cy, xb.g2.cy)

    # sign inverter and steering
    yrow = 6.3
    steern = D.mos("nmos", 0.3, 0.13, 1, 23.7, yrow)
    steerp = D.mos("nmos", 0.3, 0.13, 1, 25.0, yrow)
    signn = D.mos("nmos", 0.3, 0.13, 1, 27.11, yrow, flip_x=True)
    signp = D.mos("pmos", 0.45, 0.13, 1, 28.1, yrow)
    D.rect(NWELL, 27.55, 4.66, 29.4, 7.4)
    D.ntap(28.0, 4.85, 29.0, 5.45)
    D.rect(METAL[1], signp.s.x0, 5.2, signp.s.x1, signp.s.y1)
    # trim6 on the gate straps, trim6b on the drains
    D.rect(METAL[2], steerp.g2.x0, steerp.g2.y0, signn.g2.x1, steerp.g2.y1)
    D.rect(METAL[2], signn.g2.x1 - 0.1, steerp.g2.y0, signp.g2.x0 + 0.1, signp.g2.y1)
    D.rect(METAL[2], signn.d.x0, signn.d.y0, signp.d.x1, signn.d.y1)
    # trimsum on the joined source bars
    D.rect(METAL[1], steern.s.x0, steern.s.y0, steerp.s.x1, steern.s.y1)
    D.via(1, 24.5, steern.s.cy, lower=False)
    jump(D, 24.5, steern.s.cy, 2, 4)

    # long tracks
    ytrack = {"ibias": 2.53, "trim6": 4.18, "trimsum": 5.83, "trim6b": 6.68, "injn": 7.53, "injp": 9.18}
    ports["ibias"] = stub(D, ytrack["ibias"])
    ports["trim6"] = stub(D, ytrack["trim6"])
    D.hwire(4, 0.8, 25.2, ytrack["ibias"])
    D.via(3, xg, ytrack["ibias"], lower=False, upper=False)
    box(D, 3, 25.2, ytrack["ibias"], 0.3, 0.5)
    D.via(3, 25.2, ytrack["ibias"], lower=False, upper=False)
    D.hwire(4, 0.8, 27.5, ytrack["trim6"])
    D.via(2, 27.5, 6.96, lower=False, upper=False)
    D.vwire(3, 27.5, ytrack["trim6"], 6.96)
    D.via(3, 27.5, ytrack["trim6"], lower=False, upper=False)
    D.hwire(4, xsum, 24.5, ytrack["trimsum"])
    D.via(3, xsum, ytrack["trimsum"], lower=False, upper=False)
    # trim6b over to the gate of steern
    D.via(2, 26.4, signn.d.cy, lower=False, upper=False)
    D.vwire(3, 26.4, signn.d.cy, ytrack["trim6b"])
    D.via(2, 24.0, steern.g2.cy, lower=False, upper=False)
    D.vwire(3, 24.0, ytrack["trim6b"], steern.g2.cy)
    D.hwire(4, 24.0, 26.4, ytrack["trim6b"])
    for x in (24.0, 26.4):
        D.via(3, x, ytrack["trim6b"], lower=False, upper=False)
    # injection currents leave towards the cascodes
    D.rect(METAL[2], steern.d.x0, steern.d.y0, 24.95, steern.d.y1)
    D.via(2, 24.8, steern.d.cy, lower=False, upper=False)
    D.vwire(3, 24.8, steern.d.cy, ytrack["injn"])
    D.via(3, 24.8, ytrack["injn"], lower=False, upper=False)
    D.hwire(4, C - 4.7, 24.8, ytrack["injn"])
    D.via(2, 25.66, steerp.d.cy, lower=False, upper=False)
    D.vwire(3, 25.66, steerp.d.cy, ytrack["injp"])
    D.via(3, 25.66, ytrack["injp"], lower=False, upper=False)
    D.hwire(4, C + 4.7, 25.66, ytrack["injp"])
    # signn to vss, signp to vdd on risers
    D.via(1, signn.s.cx, signn.s.cy, lower=False)
    jump(D, signn.s.cx, signn.s.cy, 2, 3, pad_lo=False)
    D.vwire(3, signn.s.cx, signn.s.cy, YSUB + 0.25)
    D.via(3, signn.s.cx, YSUB + 0.25, lower=False, upper=False)
    jump(D, 28.6, 5.15, 1, 3)
    D.vwire(3, 28.6, 5.15, YPM + 1.85)
    D.via(3, 28.6, YPM + 1.85, lower=False, upper=False)
    return ytrack


def mirror(D, kind, w, l, ng, x, y, flip_y=False, flip_x=False):
    """a device at x left of the axis and its mirror image on the right"""
    left = D.mos(kind, w, l, ng, x, y, flip_x=flip_x, flip_y=flip_y)
    right = D.mos(kind, w, l, ng, 2 * C - x, y, flip_x=not flip_x, flip_y=flip_y)
    return left, right


def draw_tail(D, ports):
    tail = D.mos("nmos", 12, 0.13, 4, C - 1.17, T)
    D.rect(METAL[1], tail.s.x0, YSUB + 0.25, tail.s.x1, tail.s.y1)

    # threshold legs on the left (midn) and their dummy on the right (midp), mirrored about the axis
    # so both mid nodes carry the same drain load; the two rows share one source bar on tail
    ys = T + 1.5
    xr = C - 1.67
    leg4, dum4 = mirror(D, "nmos", LEG * 16, 0.13, 16, xr - width("nmos", LEG * 16, 0.13, 16)[1], ys - 0.47,
                        flip_y=True)
    legs, dums = {4: leg4}, {4: dum4}
    x = xr
    for k in (3, 2, 1, 0):
        x0, x1 = width("nmos", LEG * 2 ** k, 0.13, 2 ** k)
        x -= x1
        legs[k], dums[k] = mirror(D, "nmos", LEG * 2 ** k, 0.13, 2 ** k, x, ys + 0.47)
        x -= 0.3 - x0
    for side in (legs, dums):
        row = side.values()
        D.rect(METAL[1], min(m.bbox.x0 for m in row), ys - 0.13, max(m.bbox.x1 for m in row), ys + 0.13)
        upper = [side[k] for k in (0, 1, 2, 3)]
        D.rect(METAL[2], min(m.d.x0 for m in upper), upper[0].d.y0, max(m.d.x1 for m in upper), upper[0].d.y1)
    # tail node on Metal2 across both sides
    x0 = min(m.bbox.x0 for m in legs.values())
    x1 = max(m.bbox.x1 for m in dums.values())
    D.rect(METAL[2], x0, ys - 0.15, x1, ys + 0.15)
    for xv in [x0 + 0.4 + 0.8 * i for i in range(int((x1 - x0 - 0.8) / 0.8) + 1)]:
        if abs(xv - C) > 2.0:
            D.via(1, xv, ys, lower=False, upper=False)

    # thr gates out to the left edge on Metal4
    ythr = {0: T + 2.625, 1: T + 2.0, 2: T + 1.45, 3: T + 0.9, 4: T + 0.3}
    for k, m in legs.items():
        g = m.g2
        xv = g.x0 + 0.25 if k == 4 else g.cx
        D.via(2, xv, g.cy, lower=False, upper=k in (0, 4))
        if k not in (0, 4):
            D.vwire(3, xv, g.cy, ythr[k])
        D.via(3, xv, ythr[k], lower=False, upper=False)
        D.hwire(4, 0.8, xv, ythr[k])
        ports[f"thr{k}"] = stub(D, ythr[k])

    # dummy gates to vss
    g0 = min((dums[k].g2 for k in (0, 1, 2, 3)), key=lambda g: g.x0)
    g1 = max((dums[k].g2 for k in (0, 1, 2, 3)), key=lambda g: g.x1)
    D.rect(METAL[2], g0.x0, g0.y0, g1.x1, g0.y1)
    xv = C + 8.0
    for g in (dums[4].g2, g0):
        D.via(2, xv, g.cy, lower=False, upper=False)
    D.vwire(3, xv, YSUB + 0.25, g0.cy)
    D.via(3, xv, YSUB + 0.25, lower=False, upper=False)

    # clk in from the left edge to the tail gate, then up the axis to a track midway between the out
    # tracks, so the precharge edge couples equally into outp and outn
    yc = tail.g2.cy
    ports["clk"] = stub(D, yc)
    D.hwire(4, 0.8, C, yc)
    D.via(2, C, yc, lower=False, upper=False)
    D.via(3, C, yc, lower=False, upper=False)
    D.vwire(3, C, yc, YJ)
    D.via(3, C, YJ, lower=False, upper=False)
    return tail, legs, dums, ys


def draw_core(D, ports, tracks):
    tail, legs, dums, ys = draw_tail(D, ports)

    # input pair split ABBA (xinn outside, xinp inside) for a common centroid on the axis
    wp = width("nmos", 12, 0.13, 6)[1]
    inn_a, inn_b = mirror(D, "nmos", 12, 0.13, 6, C - 0.6 - 2 * wp, YP)
    inp_a, inp_b = mirror(D, "nmos", 12, 0.13, 6, C - 0.2 - wp, YP)
    D.rect(METAL[1], inn_a.s.x0, inn_a.s.y0, inn_b.s.x1, inn_a.s.y1)
    for xv in (C - 1.3, C + 1.3):
        D.via(2, xv, ys, lower=False, upper=False)
        D.vwire(3, xv, ys, inn_a.s.cy)
        D.via(1, xv, inn_a.s.cy, lower=False)
        D.via(2, xv, inn_a.s.cy, lower=False, upper=False)

    # gates: inn and inp tracks of equal length on Metal4
    yinn, yinp = YP + 1.7, YP + 2.31
    for m, yt in ((inn_a, yinn), (inn_b, yinn), (inp_a, yinp), (inp_b, yinp)):
        D.via(2, m.g2.cx, m.g2.cy, lower=False, upper=abs(yt - m.g2.cy) < 0.3)
        D.vwire(3, m.g2.cx, m.g2.cy, yt)
        D.via(3, m.g2.cx, yt, lower=False, upper=False)
    for yt in (yinn, yinp):
        D.hwire(4, inn_a.g2.cx, inn_b.g2.cx, yt)
    for xv, yt, name in ((C - 0.55, yinn, "inn"), (C + 0.55, yinp, "inp")):
        D.via(3, xv, yt, lower=False, upper=False)
        D.vwire(3, xv, yt, H - 0.15)
        ports[name] = (3, xv, H - 0.1)

    # mid nodes: risers from the pair drains to two tracks of equal length
    ymn, ymp = YP + 3.55, YP + 4.15
    xmn, xmp = C - 6.46, C - 2.7
    for xv, m, yt, down in ((xmn, inn_a, ymn, legs), (2 * C - xmn, inn_b, ymn, None),
                            (xmp, inp_a, ymp, None), (2 * C - xmp, inp_b, ymp, dums)):
        D.via(2, xv, m.d.cy, lower=False, upper=False)
        ybot = m.d.cy
        if down:
            for k in (4, 0):
                D.via(2, xv, down[k].d.cy, lower=False, upper=False)
            ybot = down[4].d.cy
        D.vwire(3, xv, ybot, yt)
        D.via(3, xv, yt, lower=False, upper=False)
    for yt in (ymn, ymp):
        D.hwire(4, xmn, 2 * C - xmn, yt)

    # regenerative latch, cascodes and precharge mirrored about the same axis so outp and outn carry
    # equal load; the pmos row is flipped so its gate straps meet the nmos ones
    latnn, latnp = mirror(D, "nmos", 8, 0.13, 4, C - 2.64, YN)
    cascn, cascp = mirror(D, "nmos", 0.6, 0.13, 1, C - 3.95, YN + 0.7)
    latpn, latpp = mirror(D, "pmos", 2, 0.13, 1, C - 1.41, YPM, flip_y=True)
    pren, prep = mirror(D, "pmos", 3, 0.13, 2, C - 3.08, YPM, flip_y=True)
    comn, comp = mirror(D, "pmos", 2.84, 0.13, 1, C - 3.43, YJ + 3.15, flip_y=True, flip_x=True)

    for sign, mn, mp, casc, pre, yt in ((-1, latnn, latpn, cascn, pren, ymn), (1, latnp, latpp, cascp, prep, ymp)):
        # latch source from its mid track
        xv = C + sign * 1.47
        D.via(1, xv, mn.s.cy, lower=False)
        D.via(2, xv, mn.s.cy, lower=False, upper=False)
        D.vwire(3, xv, mn.s.cy, yt)
        D.via(3, xv, yt, lower=False, upper=False)
        # gate junction between the rows
        gx0, gx1 = max(mn.g.x0, mp.g.x0), min(mn.g.x1, mp.g.x1)
        for m in (1, 2):
            D.rect(METAL[m], gx0, mn.g.y0, gx1, mp.g.y1)
        # output node: latch, cascode and precharge drains on one riser
        D.rect(METAL[2], min(casc.d.x0, mn.d.x0), mn.d.y0, max(casc.d.x1, mn.d.x1), mn.d.y1)
        D.rect(METAL[2], min(pre.d.x0, mp.d.x0), mp.d.y0, max(pre.d.x1, mp.d.x1), pre.d.y1)
        xo = C + sign * 1.26
        for y in (mn.d.cy, mp.d.cy):
            D.via(2, xo, y, lower=False, upper=False)
        D.vwire(3, xo, mn.d.cy, mp.d.cy)
        D.via(3, xo, YJ + sign * 0.6, lower=False, upper=False)
        # cross-coupled gate from the other side's track
        xg = C + sign * 1.9
        D.via(2, xg, mn.g2.cy, lower=False, upper=False)
        D.vwire(3, xg, mn.g2.cy, YJ - sign * 0.6)
        D.via(3, xg, YJ - sign * 0.6, lower=False, upper=False)
        # precharge gate on the clk track
        xc = C + sign * 2.5
        D.via(2, xc, pre.g2.cy, lower=False, upper=False)
        D.vwire(3, xc, YJ, pre.g2.cy)
        D.via(3, xc, YJ, lower=False, upper=False)
        # cascode gate to vdd, source out to the steering switch
        xv = C + sign * 3.37
        D.rect(METAL[2], C + sign * 3.15, casc.g2.y0, casc.g2.cx, casc.g2.y1)
        D.via(2, xv, casc.g2.cy, lower=False, upper=False)
        D.vwire(3, xv, casc.g2.cy, YPM + 1.85)
        D.via(3, xv, YPM + 1.85, lower=False, upper=False)
        D.via(1, casc.s.cx, casc.s.cy, lower=False)
        xi = C + sign * 4.7
        D.hwire(2, casc.s.cx, xi, casc.s.cy, w=0.3)
        D.via(2, xi, casc.s.cy, lower=False, upper=False)
        yi = tracks["injn" if sign < 0 else "injp"]
        D.vwire(3, xi, casc.s.cy, yi)
        D.via(3, xi, yi, lower=False, upper=False)
    D.hwire(4, C - 2.5, C + 2.5, YJ)
    for yt in (YJ - 0.6, YJ + 0.6):
        D.hwire(4, C - 4.0, XS + 7.9, yt)

    # state compensation, mirrored too: gate on its out track, both plates on q
    for sign, m in ((-1, comn), (1, comp)):
        xv = m.g2.cx + sign * 0.13
        D.via(2, xv, m.g2.cy, lower=False, upper=False)
        D.vwire(3, xv, m.g2.cy, YJ + sign * 0.6)
        D.via(3, xv, YJ + sign * 0.6, lower=False, upper=False)
        xs = m.s.cx
        D.via(1, xs, m.s.cy, lower=False)
        D.rect(METAL[2], xs - 0.1, m.d.y0, xs + 0.1, m.s.cy)
        D.rect(METAL[2], min(m.d.x0, xs - 0.1), m.d.y0, max(m.d.x1, xs + 0.1), m.d.y1)
    # q plates out on Metal4
    for m, xv, yq in ((comn, comn.d.x0 + 0.25, YQP), (comp, comp.d.x1 - 0.25, YQN)):
        D.via(2, xv, m.d.cy, lower=False, upper=False)
        D.vwire(3, xv, m.d.cy, yq)
        D.via(3, xv, yq, lower=False, upper=False)
        D.hwire(4, xv, W - 0.35, yq)
    return [latpn, latpp, pren, prep]


def draw_sr(D, ports):
    # nand pairs mirrored about the latch's own axis; the gate straps of each column meet between the rows
    pp = D.mos("pmos", 8, 0.13, 4, XS, YPM, flip_y=True)
    kp = D.mos("pmos", 2, 0.13, 1, XS + 3.9, YPM, flip_x=True, flip_y=True)
    kn = D.mos("pmos", 2, 0.13, 1, XS + 4.8, YPM, flip_y=True)
    pn = D.mos("pmos", 8, 0.13, 4, XS + 8.7, YPM, flip_x=True, flip_y=True)
    ip = D.mos("nmos", 2, 0.13, 1, XS + 1.2, YN)
    fp = D.mos("nmos", 2, 0.13, 1, XS + 3.09, YN)
    fn = D.mos("nmos", 2, 0.13, 1, XS + 5.61, YN, flip_x=True)
    ins = D.mos("nmos", 2, 0.13, 1, XS + 7.5, YN, flip_x=True)
    for top, bot in ((pp, ip), (kp, fp), (kn, fn), (pn, ins)):
        gx0, gx1 = max(top.g.x0, bot.g.x0), min(top.g.x1, bot.g.x1)
        for m in (1, 2):
            D.rect(METAL[m], gx0, bot.g.y0, gx1, top.g.y1)

    # q nodes: pmos drains joined on Metal2, nmos drain reached by a riser that runs on to the top edge
    D.rect(METAL[2], pp.d.x0, pp.d.y0, kp.d.x1, pp.d.y1)
    D.rect(METAL[2], kn.d.x0, kn.d.y0, pn.d.x1, kn.d.y1)
    D.rect(METAL[2], XS + 2.55, fp.d.y0, fp.d.x1, fp.d.y1)
    D.rect(METAL[2], fn.d.x0, fn.d.y0, XS + 6.15, fn.d.y1)
    for name, xv, yq in (("qp", XS + 2.7, YQP), ("qn", XS + 6.0, YQN)):
        for y in (fp.d.cy, pp.d.cy):
            D.via(2, xv, y, lower=False, upper=False)
        D.vwire(3, xv, fp.d.cy, H - 0.15)
        D.via(3, xv, yq, lower=False, upper=False)
        ports[name] = (3, xv, H - 0.1)
        D.rect(METAL[3], W - 0.6, yq - 0.15, W, yq + 0.15)
        D.via(3, W - 0.35, yq, lower=False, upper=False)
        ports[name + ".right"] = (3, W - 0.1, yq)

    # cross coupling
    for xj, xr, yt in ((XS + 3.495, XS + 6.0, YJ + 1.2), (XS + 5.205, XS + 2.7, YJ - 1.2)):
        D.via(2, xj, YJ, lower=False, upper=False)
        D.vwire(3, xj, YJ, yt)
        D.via(3, xj, yt, lower=False, upper=False)
        D.via(3, xr, yt, lower=False, upper=False)
        D.hwire(4, xj, xr, yt)

    # set and reset inputs from the out tracks
    for xv, yt in ((XS + 1.6, YJ + 0.6), (XS + 7.1, YJ - 0.6)):
        D.via(2, xv, YJ, lower=False, upper=False)
        D.vwire(3, xv, YJ, yt)
        D.via(3, xv, yt, lower=False, upper=False)

    # nand stacks joined on Metal1 between the columns
    D.rect(METAL[1], ip.d.x1 - 0.3, ip.d.y0, fp.s.cx + 0.08, ip.d.y1)
    D.rect(METAL[1], fn.s.cx - 0.08, ins.d.y0, ins.d.x0 + 0.3, ins.d.y1)

    # substrate tap under the nmos, down to the vss stripe
    D.ptap(XS + 0.9, YN - 1.3, XS + 8.0, YN - 0.9)
    for m in (ip, ins):
        D.rect(METAL[1], m.s.x0, YN - 1.1, m.s.x1, m.s.y1)
    jump(D, XS + 7.7, YN - 1.1, 1, 3)
    D.vwire(3, XS + 7.7, YSUB + 0.25, YN - 1.1)
    D.via(3, XS + 7.7, YSUB + 0.25, lower=False, upper=False)
    return [pp, kp, kn, pn]


def draw_supplies(D, ports, pmos):
    # nwell over every pmos of the core and the latch, ntap row above them
    ytap = YPM + 1.6
    D.rect(NWELL, C - 4.95, YN + 2.38, XS + 9.05, H)
    D.ntap(C - 4.7, ytap, XS + 8.8, ytap + 0.55)
    for m in pmos:
        D.rect(METAL[1], m.s.x0, m.s.y1 - 0.05, m.s.x1, ytap + 0.3)
    D.rect(METAL[4], 0, YPM + 1.35, W, YPM + 2.35)
    ports["vdd"] = (4, 0.5, YPM + 1.85)
    for x in (C - 2.0, C + 2.0, XS + 1.0, XS + 4.35, XS + 7.2):
        jump(D, x, ytap + 0.25, 1, 4)

    # mid substrate tap row and vss stripe
    D.ptap(3.2, YSUB, 29.4, YSUB + 0.5)
    D.rect(METAL[4], 0, YSUB - 0.25, W, YSUB + 0.75)
    ports["vss"] = (4, 0.5, YSUB + 0.25)
    ports["vss.bottom"] = (4, 0.5, 0.5)
    for x in (4.0, 6.5, 11.0, 15.5, 20.0, 23.5):
        jump(D, x, YSUB + 0.25, 1, 4)


def draw_slicer(D):
    ports = {}
    tracks = draw_dac(D, ports)
    core = draw_core(D, ports, tracks)
    latch = draw_sr(D, ports)
    draw_supplies(D, ports, core + latch)
    return ports


# dfe_half
# the slicer sits under the summer with their right edges aligned, so the tap-1 inputs (d1p, d1n) and the
# sr latch outputs (qp, qn) share the right edge, where the mirrored other half faces this one
GAP = 2.04      # between the slicer's vdd stripe and the summer's vss stripe: two metal4 link tracks
STRAP_X = {"vdd": 33.2, "vss": 35.4}   # metal5 straps, right of the summer's capacitors


def draw_dfe_half():
    summer, slicer = Drawing("dfe_summer"), Drawing("dfe_slicer")
    sp, lp = draw_summer(summer), draw_slicer(slicer)
    (_, _), (sw, sh) = summer.cell.bounding_box()
    (_, _), (lw, lh) = slicer.cell.bounding_box()
    D = Drawing("dfe_half")
    xl, ys = snap(sw - lw), snap(lh + GAP)
    D.place(slicer.cell, Trans(xl, 0))
    D.place(summer.cell, Trans(0, ys))

    def at(ports, name, dx, dy):
        metal, x, y = ports[name]
        return metal, x + dx, y + dy

    ports = {name: at(sp, key, 0, ys) for name, key in [
        ("inp", "inp"), ("inn", "inn"), ("d1p", "d1p"), ("d1n", "d1n"), ("ibias_sum", "ibias")]}
    ports.update({f"tap1_{k}": at(sp, f"tap1_{k}", 0, ys) for k in range(6)})
    ports.update({f"tap2_{k}": at(sp, f"tap2_{k}", 0, ys) for k in range(5)})
    ports.update({name: at(lp, key, xl, 0) for name, key in [
        ("clk", "clk"), ("qp", "qp.right"), ("qn", "qn.right"), ("ibias_sl", "ibias"), ("vss", "vss.bottom")]})
    ports.update({f"trim{k}": at(lp, f"trim{k}", xl, 0) for k in range(7)})
    ports["vdd"] = at(lp, "vdd", xl, 0)

    # summer outputs down to the slicer inputs, sr latch outputs up to the tap-2 pair. outp's link is the
    # longer one, which offsets the extra wiring that outn carries in both parts.
    low, high = snap(lh + 0.55), snap(lh + 1.35)
    links = [("outp", "inp", high), ("outn", "inn", low), ("d2p", "qp", high), ("d2n", "qn", low)]
    for upper, lower, y in links:
        xu, xd = sp[upper][1], lp[lower][1] + xl
        D.vwire(3, xu, ys, y)
        D.via(3, xu, y)
        D.vwire(3, xd, y, lh)
        D.via(3, xd, y)
        D.hwire(4, xu, xd, y)
    ports["outp"] = (3, sp["outp"][1], snap((ys + high) / 2))
    ports["outn"] = (3, sp["outn"][1], snap((ys + low) / 2))

    # the data slicer's threshold legs stay off: thr4 .. thr0 to vss on a metal3 bar left of the slicer
    bar = xl - 0.6
    thr = [lp[f"thr{k}"][2] for k in range(5)]
    vss_mid = lp["vss"][2]
    for y in thr:
        D.hwire(3, bar, xl + 0.1, y)
    D.vwire(3, bar, vss_mid, max(thr))
    D.hwire(4, bar, xl + 0.5, vss_mid, w=1.0)
    D.via(3, bar, vss_mid, upper=False)

    # supplies: metal5 straps through every stripe of both parts
    stripes = {"vdd": [lp["vdd"][2], sp["vdd"][2] + ys],
               "vss": [lp["vss.bottom"][2], vss_mid, sp["vss"][2] + ys, Y_VSS_TOP + ys]}
    for net, ylist in stripes.items():
        x = STRAP_X[net]
        D.vwire(5, x, min(ylist), max(ylist), w=1.0)
        for y in ylist:
            for dx in (-0.25, 0.25):
                D.via(4, x + dx, y, lower=False, upper=False)

    for name, (metal, x, y) in sorted(ports.items()):
        D.label(metal, name, x, y)
    return D


def main():
    os.makedirs(os.path.dirname(GDS), exist_ok=True)
    D = draw_dfe_half()
    D.write(GDS)
    (x0, y0), (x1, y1) = D.cell.bounding_box()
    print(f"{GDS}: {x1 - x0:.2f} x {y1 - y0:.2f} um")


if __name__ == "__main__":
    main()

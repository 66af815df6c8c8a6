# vp_pump_core layout: the kit's PCells (library SG13_dev) placed and wired by hand rules.
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/vp_pump_core.py
#   [-rd png=docs/plots/vp_pump_core.png]                (a picture of it)
#   [-rd top=vp_stage]   (one stage alone at vp_stage's default sizes, isolated gate-control
#                         pair, labelled, for its own LVS: build/gds/vp_stage.gds)
# Wiring scheme of every row block: devices side by side in one row (Activ bottoms at y = 0);
# each terminal goes up to a Metal3 drop (Via1 + Via2 on a pad) that runs down to its net's
# Metal2 track in the channel under the row (one track per net, Via2 where they meet).
# Pump capacitors sit above the row: top plate (TopMetal1) down to a Metal4 column that
# lands on the pumped node's track, bottom plate (Metal5) on the clock.
# The core: S1-S4 in a row (one cell per size set, branches A and B mirror images about the
# stage's axis), the core's Metal2 tracks under them (one per net, grouped by phase: P1's
# nodes, the steady nets, P2's nodes), and under those, upside down so that their tracks
# face the core's, the range switches (under S1-S3) and the aux stage with MNo (under S4).
# Every row's port reaches the core's track by a Metal3 column (clocks: Metal4 from the
# bottom plates). Ports are labelled on Metal2 in the top cell.
import os
import pya

TOP = globals().get("top", "vp_pump_core")
OUT = globals().get("out", "build/gds/%s.gds" % TOP)

ly = pya.Layout()
ly.technology_name = "sg13g2"
ly.dbu = 0.001
L = lambda n, d=0: ly.layer(n, d)
ACT, POLY, CONT, M1, V1, M2, V2, M3, V3, M4, V4, M5, TV1, TM1 = (
    L(1), L(5), L(6), L(8), L(19), L(10), L(29), L(30), L(49), L(50), L(66), L(67), L(125), L(126))
NW = L(31)
TXT = {M1: (L(8, 2), L(8, 25)), M2: (L(10, 2), L(10, 25)), M3: (L(30, 2), L(30, 25)),
       M5: (L(67, 2), L(67, 25)), TM1: (L(126, 2), L(126, 25))}


def g(v):
    return round(v / 0.005) * 0.005       # the kit's 5 nm drawing grid


def box(cell, layer, x1, y1, x2, y2):
    x1, y1, x2, y2 = g(x1), g(y1), g(x2), g(y2)
    cell.shapes(layer).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def label(cell, layer, name, x, y):
    pin, txt = TXT[layer]
    cell.shapes(txt).insert(pya.DText(name, pya.DTrans(pya.DVector(x, y))))
    box(cell, pin, x - 0.05, y - 0.05, x + 0.05, y + 0.05)


def pcell(name, **p):
    return ly.create_cell(name, "SG13_dev", {k: str(v) for k, v in p.items()})


def up12(cell, x, y, horiz=True):
    """Via1 + Via2 stack at (x, y) with a Metal2 pad (0.144 um2 at least) and a Metal3 cap."""
    box(cell, V1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box(cell, V2, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    if horiz:
        box(cell, M2, x - 0.25, y - 0.15, x + 0.25, y + 0.15)
    else:
        box(cell, M2, x - 0.15, y - 0.25, x + 0.15, y + 0.25)
    box(cell, M3, x - 0.13, y - 0.15, x + 0.13, y + 0.15)


_dev_cache = {}


def mos(kind, w, l, ng):
    """A MOS wrapper: PCell, source/drain bars, gate strap and contact, body tap, terminal
    pads. Returns (cell, terminals {D,S,G,B: (x, y)}, x extent, top). Sources are the
    even Metal1 stripes (bar below the device), drains the odd ones (bar above); the
    stripes and the poly ends are read from the PCell as drawn."""
    key = (kind, w, l, ng)
    if key in _dev_cache:
        return _dev_cache[key]
    c = ly.create_cell("%s_w%g_l%g_ng%d" % (kind, w, l, ng))
    dev = pcell("nmos" if kind == "n" else "pmos", w="%gu" % w, l="%gu" % l, ng=ng)
    c.insert(pya.DCellInstArray(dev.cell_index(), pya.DTrans()))
    stripes = sorted({(round(sh.dbox.left, 3), round(sh.dbox.bottom, 3), round(sh.dbox.top, 3))
                      for sh in dev.shapes(M1).each()})
    polys = [sh.dbox for sh in dev.shapes(POLY).each()]
    yp = min(b.bottom for b in polys)
    xpr = max(b.right for b in polys)
    wa = dev.dbbox_per_layer(ACT).right
    act_top = dev.dbbox_per_layer(ACT).top
    xs = [s0 + 0.08 for s0, _, _ in stripes]
    s_top = max(t for _, _, t in stripes)
    s_bot = min(b for _, b, _ in stripes)
    ytop, ybot = s_top + 0.5, yp - 0.62
    for i, (x, (_, y0, y1)) in enumerate(zip(xs, stripes)):
        if i % 2:
            box(c, M1, x - 0.08, y1, x + 0.08, ytop)
        else:
            box(c, M1, x - 0.08, ybot, x + 0.08, y0)
    sx, dx = xs[0::2], xs[1::2]
    box(c, M1, sx[0] - 0.16, ybot - 0.3, sx[-1] + 0.16, ybot)
    box(c, M1, dx[0] - 0.16, ytop, dx[-1] + 0.16, ytop + 0.3)
    # gate strap under the row of fingers, contact at the left end
    box(c, POLY, -0.7, yp - 0.34, xpr, yp)
    box(c, CONT, -0.6, yp - 0.25, -0.44, yp - 0.09)
    box(c, M1, -1.35, yp - 0.32, -0.39, yp - 0.02)
    t = {"S": (sx[0], ybot - 0.15), "D": (dx[0], ytop + 0.15), "G": (-1.1, yp - 0.17)}
    for k, (x, y) in t.items():
        up12(c, x, y)
    # body tap at the right
    if kind == "n":
        tx = wa + 0.6
        tap = pcell("ptap1", w="0.78u", l="0.78u")
        c.insert(pya.DCellInstArray(tap.cell_index(), pya.DTrans(pya.DVector(tx, 0))))
        t["B"] = (tx + 0.39, 0.39)
        right = tx + 0.81
    else:
        tx = wa + 0.8
        ty = g(max(0.0, act_top / 2 - 0.5))
        tap = pcell("ntap1", w="1u", l="1u")
        c.insert(pya.DCellInstArray(tap.cell_index(), pya.DTrans(pya.DVector(tx, ty))))
        box(c, NW, -0.31, -0.31, tx + 1.24, max(act_top + 0.31, ty + 1.24))
        t["B"] = (tx + 0.5, ty + 0.5)
        right = tx + 1.24
    up12(c, *t["B"], horiz=False)
    r = (c, t, (-1.4, right), ytop + 0.3)
    _dev_cache[key] = r
    return r


class Row:
    """A row block: devices placed left to right (Activ bottoms at y = 0), a channel of
    Metal2 tracks below (one per net), one column per port at the right end; ext lists
    the points that the core continues to its own tracks."""

    def __init__(self, name, nets, pitch=0.7):
        self.cell = ly.create_cell(name)
        self.x = 0.0
        self.drops = []           # (net, x, y of the terminal pad)
        self.nets = list(nets)
        self.pitch = pitch
        self.ytop = 0.0
        self.ext = []             # (net, x, y, layer) continued by the level above
        self.cols = []            # x of Metal4 columns
        self.iso0 = None

    def add(self, kind, w, l, ng, d, gn, s, b, mirror=False):
        c, t, (xl, xr), ytop = mos(kind, w, l, ng)
        # a mirrored PMOS faces its twin's n-well tie: nBuLay 1.5 um apart (NBL.b)
        self.x += GAP + (1.0 if mirror and kind == "p" else 0.0)
        if mirror:
            tr = pya.DTrans(pya.DTrans.M90, pya.DVector(g(self.x + xr), 0))
        else:
            tr = pya.DTrans(pya.DVector(g(self.x - xl), 0))
        self.cell.insert(pya.DCellInstArray(c.cell_index(), tr))
        for k, net in (("D", d), ("G", gn), ("S", s), ("B", b)):
            p = tr * pya.DPoint(*t[k])
            self.drops.append((net, p.x, p.y))
        self.x += xr - xl
        self.ytop = max(self.ytop, ytop)
        return tr

    def iso_begin(self):
        self.x += GAP + 1.05 + 1.2
        self.iso0 = (self.x, len(self.drops))

    def iso_end(self, ring):
        """Close the isolated p-well opened by iso_begin; its n-well ring and nBuLay go to
        the net ring (the devices' ptaps carry the p-well's own net)."""
        x1 = self.iso0[0] - 1.2 + GAP
        x2 = self.x + 1.2
        ytop = max(y for _, _, y in self.drops[self.iso0[1]:]) + 0.15 + 1.2
        pt = isolbox(self.cell, x1, -2.45, x2, ytop, xr=self.free(x1 + 0.5))
        self.drops.append((ring, pt[0], pt[1]))
        up12(self.cell, pt[0], pt[1])
        self.x = x2 + 1.05
        self.ytop = max(self.ytop, ytop + 1.05)

    def free(self, x, taken=()):
        """Nearest x at or after x clear of every drop, column and port column."""
        occ = [d[1] for d in self.drops] + self.cols + list(taken)
        while any(abs(x - o) < 0.75 for o in occ):
            x += 0.1
        return g(x)

    def ports(self, names, x=None):
        """One Metal3 column per port at the right end (or from x); the level above
        continues each down from the port's track."""
        x = self.x + 1.5 if x is None else x
        self.port_x, self.port_x0 = {}, x
        for n in names:
            x = self.free(x)
            self.port_x[n] = x
            self.cols.append(x)
            x += 0.8
        self.x = max(self.x, x)
        return x

    def channel(self, x1, x2, y0=-4.5):
        """Track positions (y0 downward, in the order of self.nets); each track is drawn
        by tracks() only over the span its connections use (less coupling)."""
        self.ty, self.use = {}, {n: [] for n in self.nets}
        for i, n in enumerate(self.nets):
            self.ty[n] = y0 - i * self.pitch
        self.ybot = y0 - len(self.nets) * self.pitch
        for net, x, y in self.drops:
            yt = self.ty[net]
            box(self.cell, M3, x - 0.13, yt - 0.15, x + 0.13, y + 0.15)
            box(self.cell, V2, x - 0.095, yt - 0.095, x + 0.095, yt + 0.095)
            self.use[net].append(x)
        for n, x in self.port_x.items():
            self.ext.append((n, x, self.ty[n], M3))
            self.use[n].append(x)
        return self.ty

    def tracks(self):
        for n, xs in self.use.items():
            if xs:
                box(self.cell, M2, min(xs) - 0.3, self.ty[n] - 0.15, max(xs) + 0.3,
                    self.ty[n] + 0.15)

    def m4_to_track(self, x, ytop, net):
        """Metal4 column at x from ytop down to net's track (or, for a net that is not
        the row's, to the channel's bottom for the level above to continue)."""
        if net in self.ty:
            yt = self.ty[net]
            box(self.cell, M4, x - 0.15, yt - 0.25, x + 0.15, ytop)
            box(self.cell, V3, x - 0.095, yt - 0.095, x + 0.095, yt + 0.095)
            box(self.cell, M3, x - 0.15, yt - 0.25, x + 0.15, yt + 0.25)
            box(self.cell, V2, x - 0.095, yt - 0.095, x + 0.095, yt + 0.095)
            self.use[net].append(x)
        else:
            box(self.cell, M4, x - 0.15, self.ybot, x + 0.15, ytop)
            self.ext.append((net, x, self.ybot, M4))

    def cap(self, x0, yc, side, top, bot, xt=None, xb=None, labels=False):
        """cap_cmim at (x0, yc): top plate down to a via stack and a Metal4 column at xt to
        top's track; bottom plate (Metal5) down to a Metal4 column at xb."""
        c = pcell("cmim", w="%gu" % side, l="%gu" % side)
        self.cell.insert(pya.DCellInstArray(c.cell_index(), pya.DTrans(pya.DVector(x0, yc))))
        xt = self.free(x0 + 3.0 if xt is None else xt)
        self.cols.append(xt)
        xb = self.free(xt + 1.8 if xb is None else xb, taken=[xt - 0.8, xt, xt + 0.8])
        self.cols.append(xb)
        ys = yc - 3.0
        box(self.cell, TM1, xt - 1.0, ys - 1.0, xt + 1.0, yc + 1.5)
        box(self.cell, TV1, xt - 0.21, ys - 0.21, xt + 0.21, ys + 0.21)
        box(self.cell, M5, xt - 0.5, ys - 0.5, xt + 0.5, ys + 0.5)
        box(self.cell, V4, xt - 0.095, ys - 0.095, xt + 0.095, ys + 0.095)
        box(self.cell, M4, xt - 0.15, ys - 0.15, xt + 0.15, ys + 0.15)
        self.m4_to_track(xt, ys + 0.15, top)
        yb = yc - 1.6
        box(self.cell, M5, xb - 0.5, yb - 0.5, xb + 0.5, yc)
        box(self.cell, V4, xb - 0.095, yb - 0.095, xb + 0.095, yb + 0.095)
        self.m4_to_track(xb, yb + 0.15, bot)
        if labels:
            label(self.cell, M5, bot, x0 + side / 2, yc - 0.3)
        return xt, xb


def isolbox(cell, x1, y1, x2, y2, xr=None):
    """The kit's isolated p-well (nBuLay under an n-well ring) with its inner area about
    x1..x2, y1..y2; Recog.diode removed (a well, not a diode). Returns a point on the
    ring's Metal1 (bottom side) for its contact."""
    w, h = g(x2 - x1 + 2.1), g(y2 - y1 + 2.1)
    ib = pcell("isolbox", w="%gu" % h, l="%gu" % w, diode_layer="nil", cont_ring="O")
    sub = ly.create_cell("iso_%g_%g" % (w, h))
    sub.insert(pya.DCellInstArray(ib.cell_index(), pya.DTrans()))
    sub.flatten(True)
    sub.shapes(L(99, 31)).clear()
    cell.insert(pya.DCellInstArray(sub.cell_index(), pya.DTrans(pya.DVector(g(x1), g(y1)))))
    xr, yr = g(x1 + (w - 2.1) / 2) if xr is None else xr, g(y1) - 0.565
    box(cell, M1, xr - 0.25, yr - 0.14, xr + 0.25, yr + 0.14)
    return (xr, yr)


GAP = 1.2          # between devices: n-wells of different nets stay 1.8 um apart
CS, CGAP = 57.7, 3.2   # pump capacitor side, gap between capacitors' MIM edges
MNO = MNC = (40, 8)    # output NMOS MNo and MNc: width (um), fingers
# tracks grouped by phase (nets that swing with XA, the steady ones, those with XB), so that
# no two tracks in antiphase lie side by side
STAGE_NETS = ["XA", "VA", "LB", "UB", "GB", "NYB", "PWA", "INA", "OA", "GND", "BX", "INB",
              "OB", "PWB", "NYA", "GA", "UA", "LA", "VB", "XB"]
STAGE_PORTS = ["INA", "INB", "XA", "XB", "OA", "OB", "LA", "LB", "UA", "UB", "VA", "VB",
               "CKA", "CKB", "GND", "BX"]


class Pair:
    """Place devices of branch B from the axis x = 0 outward and their branch-A twins as
    the mirror image (M90), so the two branches match."""

    def __init__(self, row):
        self.r, self.x = row, 0.0

    def add(self, kind, w, l, ng, netsA, netsB):
        c, t, (xl, xr), ytop = mos(kind, w, l, ng)
        trB = pya.DTrans(pya.DVector(g(self.x - xl), 0))
        trA = pya.DTrans(pya.DTrans.M90, pya.DVector(-g(self.x - xl), 0))
        for tr, nets in ((trA, netsA), (trB, netsB)):
            self.r.cell.insert(pya.DCellInstArray(c.cell_index(), tr))
            for k, net in zip("DGSB", nets):
                p = tr * pya.DPoint(*t[k])
                self.r.drops.append((net, p.x, p.y))
        self.r.ytop = max(self.r.ytop, ytop)
        self.x += xr - xl
        return self.x


def stage(name, wsn=20, ngs=4, lsn=0.5, iso=False, labels=False):
    """vp_stage (wp 12u/0.13u ng 4, wx 2u/0.5u, wy 4u/0.13u, cs 57.7u, cm 2 as the
    netlist's defaults; the secondary NMOS wsn/ngs/lsn default to the netlist's too, and
    the core gives its own): branch A left of the axis x = 0, branch B its mirror image. Each
    branch's secondary NMOS and its two body switches in their own isolated p-well (ring
    on the drain INA/INB, p-well PWA/PWB)."""
    r = Row(name, STAGE_NETS)
    p = Pair(r)
    bx = "BX" if iso else "GND"
    # gate-control NMOS pair at the axis (in one isolated p-well on BX for S2 and S4)
    p.x = 0.6
    p.add("n", 2, 0.5, 1, ("GA", "XA", "LA", bx), ("GB", "XB", "LB", bx))
    if iso:
        x2 = p.x + 1.2
        ring = isolbox(r.cell, -x2, -2.45, x2, 4.15)
        r.drops.append(("BX", ring[0], ring[1]))
        up12(r.cell, ring[0], ring[1])
        p.x = x2 + 1.05
    # PMOS gate-control pull-up and cascode (n-well on the upper tap)
    p.x += GAP
    p.add("p", 4, 0.13, 1, ("GA", "XA", "NYA", "UA"), ("GB", "XB", "NYB", "UB"))
    p.x += GAP
    p.add("p", 4, 0.13, 1, ("NYA", "VA", "UA", "UA"), ("NYB", "VB", "UB", "UB"))
    # transfer PMOS (n-well on the stage output)
    p.x += GAP
    p.add("p", 12, 0.13, 4, ("OA", "GA", "XA", "OA"), ("OB", "GB", "XB", "OB"))
    # secondary NMOS and its body switches, one isolated p-well a branch (as Row.iso_begin
    # and iso_end, mirrored)
    p.x += GAP + 1.05 + 1.2
    x1, n0 = p.x - 1.2 + GAP, len(r.drops)
    for dev in ((wsn, lsn, ngs, ("INA", "XB", "XA", "PWA"), ("INB", "XA", "XB", "PWB")),
                (2, 0.5, 1, ("PWA", "XA", "INA", "PWA"), ("PWB", "XB", "INB", "PWB")),
                (2, 0.5, 1, ("PWA", "INA", "XA", "PWA"), ("PWB", "INB", "XB", "PWB"))):
        p.x += GAP
        p.add("n", *dev[:3], *dev[3:])
    x2 = p.x + 1.2
    ytop = max(y for _, _, y in r.drops[n0:]) + 0.15 + 1.2
    xr = r.free(x1 + 0.5)
    for net, (a, b), xc in (("INB", (x1, x2), xr), ("INA", (-x2, -x1), -xr)):
        ring = isolbox(r.cell, a, -2.45, b, ytop, xr=xc)
        r.drops.append((net, ring[0], ring[1]))
        up12(r.cell, ring[0], ring[1])
    p.x = x2 + 1.05
    # one Metal3 column for each port beyond the devices (A side mirrored), then the
    # capacitor columns
    xcol = p.x + 1.5
    # the capacitors' inner edges: CGAP apart, or further out so that both capacitor
    # columns (xcol, xcol + 1.8) land inside the bottom plate
    xc0 = max(CGAP / 2, xcol + 3.3 - CS)
    xport = xcol + 2.6
    pairs = [("XA", "XB"), ("INA", "INB"), ("OA", "OB"), ("LA", "LB"), ("UA", "UB"), ("VA", "VB"),
             ("GND", "GND")] + ([("BX", "BX")] if iso else [])
    r.port_x = {}
    for i, (na, nb) in enumerate(pairs):
        r.port_x[na] = -(xport + 0.8 * i)
        r.port_x[nb] = xport + 0.8 * i
        r.cols += [xport + 0.8 * i, -(xport + 0.8 * i)]
    xhalf = max(xport + 0.8 * len(pairs) + 0.5, xc0 + CS + 1.0)
    r.channel(-xhalf, xhalf)
    # pump capacitors: two per branch in a column above the row, plates joined
    yc = 16.0
    for sgn, xn, ck in ((-1, "XA", "CKA"), (1, "XB", "CKB")):
        x0 = xc0 if sgn > 0 else -xc0 - CS
        c = pcell("cmim", w="%gu" % CS, l="%gu" % CS)
        r.cell.insert(pya.DCellInstArray(c.cell_index(), pya.DTrans(pya.DVector(x0, yc + CS + CGAP))))
        box(r.cell, M5, x0 + 5, yc + CS, x0 + CS - 5, yc + CS + CGAP)
        box(r.cell, TM1, x0 + 5, yc + CS - 1, x0 + CS - 5, yc + CS + CGAP + 1)
        r.cap(x0, yc, CS, xn, ck, xt=sgn * xcol, xb=sgn * (xcol + 1.8), labels=labels)
    r.xhalf = xhalf
    r.tracks()
    if labels:
        for n in STAGE_NETS:
            if n in r.port_x:
                label(r.cell, M2, n, r.port_x[n], r.ty[n])
    return r


def write(cell):
    os.makedirs(os.path.dirname(OUT) or ".", exist_ok=True)
    opt = pya.SaveLayoutOptions()
    opt.select_cell(cell.cell_index())
    ly.write(OUT, opt)
    print("written", OUT, cell.name, cell.dbbox())


RS_PORTS = ["S2OA", "S2OB", "S3IA", "S3IB", "X2A", "X2B", "X3A", "X3B", "AUXA", "AUXB",
            "L3A", "L3B", "TA", "TB", "P1", "P2", "VIN", "VOUT", "GND", "SER_H", "PAR_H"]
RS_TRACKS = ["P1", "X3A", "AUXA", "X2B", "TA", "L3B", "S2OA", "S3IA", "GSAA", "NSAA", "RCA",
             "PWCA", "MCA", "GSCA", "VIN", "VOUT", "GND", "SER_H", "PAR_H", "AUXR", "GSP", "GSS",
             "GMX", "GSCB", "MCB", "PWCB", "RCB", "NSAB", "GSAB", "S3IB", "S2OB", "L3A", "TB", "X2A",
             "AUXB", "X3B", "P2"]


def rangesw():
    """vp_rangesw: every device of the netlist, A and B twins side by side (B mirrored)."""
    r = Row("vp_rangesw", RS_TRACKS)
    P, N = "p", "n"
    pairs = [  # (kind, w, l, ng, (D G S B) of A, of B)
        (P, 20, 0.13, 4, ("S3IA", "GSAA", "S2OA", "S2OA"), ("S3IB", "GSAB", "S2OB", "S2OB")),
        (P, 1, 0.13, 1, ("NSAA", "SER_H", "RCA", "RCA"), ("NSAB", "SER_H", "RCB", "RCB")),
        (N, 1, 0.13, 1, ("NSAA", "SER_H", "GND", "GND"), ("NSAB", "SER_H", "GND", "GND")),
        (P, 1, 0.13, 1, ("GSAA", "NSAA", "RCA", "RCA"), ("GSAB", "NSAB", "RCB", "RCB")),
        (N, 4, 0.5, 1, ("GSAA", "VIN", "SER_H", "GND"), ("GSAB", "VIN", "SER_H", "GND")),
        (N, 10, 0.3, 2, ("S3IA", "PAR_H", "VIN", "GND"), ("S3IB", "PAR_H", "VIN", "GND")),
        (P, 4, 0.13, 1, ("VOUT", "GSCA", "MCA", "RCA"), ("VOUT", "GSCB", "MCB", "RCB")),
        (P, 1, 0.13, 1, ("RCA", "S2OA", "VOUT", "RCA"), ("RCB", "S2OB", "VOUT", "RCB")),
        (P, 1, 0.13, 1, ("RCA", "VOUT", "S2OA", "RCA"), ("RCB", "VOUT", "S2OB", "RCB")),
        (P, 1, 0.13, 1, ("GSCA", "PAR_H", "RCA", "RCA"), ("GSCB", "PAR_H", "RCB", "RCB")),
        (N, 1, 0.13, 1, ("GSCA", "PAR_H", "GND", "GND"), ("GSCB", "PAR_H", "GND", "GND")),
        (P, 1, 0.13, 1, ("AUXR", "AUXB", "AUXA", "AUXR"), ("AUXR", "AUXA", "AUXB", "AUXR")),
        (P, 1, 0.13, 1, ("AUXR", "X3B", "X3A", "AUXR"), ("AUXR", "X3A", "X3B", "AUXR")),
        (P, 2, 0.13, 1, ("TA", "GSS", "X3A", "TA"), ("TB", "GSS", "X3B", "TB")),
        (P, 1, 0.5, 1, ("TA", "GSP", "AUXA", "AUXR"), ("TB", "GSP", "AUXB", "AUXR")),
        (P, 2, 0.13, 1, ("L3A", "GSAA", "X2A", "X2A"), ("L3B", "GSAB", "X2B", "X2B")),
        (N, 2, 0.13, 1, ("L3A", "PAR_H", "P2", "GND"), ("L3B", "PAR_H", "P1", "GND")),
    ]
    for kind, w, l, ng, na, nb in pairs:
        r.add(kind, w, l, ng, *na)
        r.add(kind, w, l, ng, *nb, mirror=True)
    # GSP / GSS drivers
    r.add(P, 0.15, 5, 1, "GSP", "VOUT", "AUXR", "AUXR")
    r.add(P, 0.15, 2, 1, "GSP", "GSS", "AUXR", "AUXR")
    r.add(N, 2, 0.5, 1, "GSP", "VOUT", "GMX", "GND")
    r.add(N, 2, 0.5, 1, "GMX", "PAR_H", "VIN", "GND")
    r.add(P, 1, 0.13, 1, "GSS", "GSP", "AUXR", "AUXR")
    # MNc of each branch with its body switches in an isolated p-well (ring on S2 out), and
    # the GSS pull-down NMOS in one on VIN between them
    r.iso_begin()
    r.add(N, MNC[0], 1, MNC[1], "S2OA", "AUXB", "MCA", "PWCA")
    r.add(N, 2, 0.5, 1, "PWCA", "S2OA", "MCA", "PWCA")
    r.add(N, 2, 0.5, 1, "PWCA", "MCA", "S2OA", "PWCA")
    r.iso_end("S2OA")
    r.iso_begin()
    r.add(N, 1, 0.5, 1, "GSS", "GSP", "VIN", "VIN")
    r.iso_end("VIN")
    r.iso_begin()
    r.add(N, 2, 0.5, 1, "PWCB", "MCB", "S2OB", "PWCB", mirror=True)
    r.add(N, 2, 0.5, 1, "PWCB", "S2OB", "MCB", "PWCB", mirror=True)
    r.add(N, MNC[0], 1, MNC[1], "S2OB", "AUXA", "MCB", "PWCB", mirror=True)
    r.iso_end("S2OB")
    r.ports(RS_PORTS)
    r.channel(-1.0, r.x + 14.0)
    # AUXR hold capacitor (top plate AUXR, bottom plate VOUT) above the row's right end
    r.cap(r.port_x0 - 13.0, 12.0, 11.5, "AUXR", "VOUT")
    r.tracks()
    return r


AUX_NETS = ["AUXA", "PWOA", "O4A", "PWXA", "VOUT", "PWXB", "O4B", "PWOB", "AUXB"]
AUX_PORTS = ["AUXA", "O4A", "VOUT", "O4B", "AUXB"]


def aux():
    """Output NMOS MNo and the aux stage (NMOS and 3 pF per branch): each NMOS with its two
    body switches in its own isolated p-well, ring on VOUT; A left, B mirrored to the right."""
    r = Row("vp_aux", AUX_NETS)
    for main, mir in (((MNO[0], 1, MNO[1], "O4A", "AUXB", "VOUT", "PWOA"), False),
                      ((8, 0.5, 2, "VOUT", "AUXB", "AUXA", "PWXA"), False),
                      ((8, 0.5, 2, "VOUT", "AUXA", "AUXB", "PWXB"), True),
                      ((MNO[0], 1, MNO[1], "O4B", "AUXA", "VOUT", "PWOB"), True)):
        d, s, b = main[3], main[5], main[6]
        devs = [main, (2, 0.5, 1, b, d, s, b), (2, 0.5, 1, b, s, d, b)]
        r.iso_begin()
        for dev in (devs[::-1] if mir else devs):
            r.add("n", *dev, mirror=mir)
        r.iso_end("VOUT")
    r.ports(AUX_PORTS)
    xc = 46.5
    r.channel(-1.0, max(r.x, 2 * xc) + 2.0)
    r.cap(0.6, 14.0, 44.7, "AUXA", "P1", xt=3.0)
    r.cap(0.6 + xc, 14.0, 44.7, "AUXB", "P2", xt=3.0 + xc)
    r.tracks()
    return r


# the core's tracks, 1 um apart, grouped by phase as the stage's: P1's nodes, the steady
# nets, P2's nodes
CORE_TRACKS = ["P1", "X1A", "X3A", "AUXA", "X2B", "X4B", "TA", "L3B", "VIN", "O1A", "S2OA",
               "S3IA", "O3A", "O4A", "GND", "VOUT", "SER_H", "PAR_H", "O4B", "O3B", "S3IB",
               "S2OB", "O1B", "L3A", "TB", "X4A", "X2A", "AUXB", "X1B", "X3B", "P2"]


def core():
    top = ly.create_cell("vp_pump_core")
    blocks = []
    # (stage, secondary NMOS width and fingers, gate-control pair isolated on VIN)
    sizes = [("S1", 20, 4, False), ("S2", 20, 4, True), ("S3", 30, 6, True), ("S4", 40, 8, True)]
    maps = {
        "S1": "VIN VIN X1A X1B O1A O1B P2 P1 X2A X2B X2B X2A P1 P2 GND GND",
        "S2": "O1A O1B X2A X2B S2OA S2OB X1A X1B TA TB TB TA P2 P1 GND VIN",
        "S3": "S3IA S3IB X3A X3B O3A O3B L3A L3B X4A X4B X4B X4A P1 P2 GND VIN",
        "S4": "O3A O3B X4A X4B O4A O4B X3A X3B AUXA AUXB AUXB AUXA P2 P1 GND VIN"}
    # the four stages in a row above the core's tracks
    x = 0.0
    for nm, wsn, ngs, iso in sizes:
        r = stage("vp_stage_" + nm.lower(), wsn, ngs, lsn=1.0, iso=iso)
        m = dict(zip(STAGE_PORTS, maps[nm].split()))
        x += r.xhalf
        blocks.append((r, m, pya.DTrans(pya.DVector(g(x), 0))))
        x += r.xhalf + 3.0
    nets = CORE_TRACKS
    y0 = min(r.ybot for r, _, _ in blocks) - 2.0
    ty = {n: y0 - i * 1.0 for i, n in enumerate(nets)}
    ylow = y0 - len(nets) * 1.0 - 1.0
    # range switches under S1-S3 and the aux stage under S4, upside down (M0), so that
    # their tracks face the core's
    rs, ax = rangesw(), aux()
    blocks.append((rs, {}, pya.DTrans(pya.DTrans.M0, pya.DVector(g(40.0), g(ylow + rs.ybot)))))
    # the aux stage's columns to the core's tracks keep 0.8 um from every other block's
    taken = [(tr * pya.DPoint(xe, ye)).x for r, m, tr in blocks for _, xe, ye, _ in r.ext]
    xa0 = 40.0 + rs.cell.dbbox().right + 4.0
    while any(abs(xa0 + xe - t) < 0.8 for _, xe, _, _ in ax.ext for t in taken):
        xa0 += 0.1
    blocks.append((ax, {}, pya.DTrans(pya.DTrans.M0, pya.DVector(g(xa0), g(ylow + ax.ybot)))))
    use = {n: [] for n in nets}
    for r, m, tr in blocks:
        for n, xe, ye, _ in r.ext:
            use[m.get(n, n)].append(g((tr * pya.DPoint(xe, ye)).x))
    for n, xs in use.items():
        box(top, M2, min(xs) - 0.3, ty[n] - 0.15, max(xs) + 0.3, ty[n] + 0.15)
    for r, m, tr in blocks:
        top.insert(pya.DCellInstArray(r.cell.cell_index(), tr))
        for n, xe, ye, layer in r.ext:
            pt = tr * pya.DPoint(xe, ye)
            xa, ye, yt = g(pt.x), g(pt.y), ty[m.get(n, n)]
            lo, hi = min(ye, yt), max(ye, yt)
            if layer == M3:
                box(top, M3, xa - 0.13, lo - 0.15, xa + 0.13, hi + 0.15)
                box(top, V2, xa - 0.095, ye - 0.095, xa + 0.095, ye + 0.095)
            else:
                box(top, M4, xa - 0.15, yt - 0.25 if yt < ye else ye,
                    xa + 0.15, yt + 0.25 if yt > ye else ye)
                box(top, V3, xa - 0.095, yt - 0.095, xa + 0.095, yt + 0.095)
                box(top, M3, xa - 0.15, yt - 0.25, xa + 0.15, yt + 0.25)
            box(top, V2, xa - 0.095, yt - 0.095, xa + 0.095, yt + 0.095)
    for n in ["VIN", "VOUT", "GND", "P1", "P2", "SER_H", "PAR_H"]:
        label(top, M2, n, min(use[n]), ty[n])
    return top


def picture(png, width=1000):
    """A PNG of the written GDS with the kit's layer colours (for docs/plots)."""
    lv = pya.LayoutView()
    lv.load_layout(OUT, False)
    lv.load_layer_props(os.path.join(os.environ["PDK_ROOT"],
                                     "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    lv.max_hier()
    lv.zoom_fit()
    bb = lv.active_cellview().cell.dbbox()
    lv.save_image(png, width, int(width * bb.height() / bb.width()) + 20)
    print("written", png)


if TOP == "vp_pump_core":
    write(core())
    if globals().get("png"):
        picture(png)
if TOP == "vp_stage":
    s = stage("vp_stage", iso=True, labels=True)
    write(s.cell)

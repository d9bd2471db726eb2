# bp_vcdl layout: the delay line core of bospulse drawn with the kit's PCells (SG13_dev).
#
# Run from the project root (`make layout`):
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/bp_vcdl.py
# Writes build/layout/bp_vcdl.gds (top cell bp_vcdl).
#
# Floor plan (um). Two device bands share one VSS rail at y = 0:
#   main band (y > 0): nMOS row, a two-track channel (the half's input and plates; out), pMOS
#     row, VDD rail; above it the MIMs of each loaded inverter on two shelves. From the left:
#     ring select, TRIG's buffer and the mux's transmission gates, enb, coarse-line buffers, a
#     dummy half, the ten halves of C0..C4 and the loopback half, C4's next (one cell, one
#     orientation, one pitch).
#   tap band (y < 0, mirrored): one tap slot (the tap buffer) at the foot of each cell's output,
#     RING_OUT; input and tap pins on Metal4 at its bottom edge.
# A half, left to right: inverter, fine switch and its enb tie, then coarse bit k = 0..4 as its
# own unit: the plate's tie, then the transmission gate (nMOS under pMOS, 2^k fingers each).
# Wiring: Metal1 in devices and rails; Metal2 vertical stubs; Metal3 horizontal tracks; Metal4
# vertical risers; Metal5 the VSS sheet under the coarse MIMs, plate islands, and the loopback's
# run in the tap band; TopMetal1 the MIMs' top plates. Bus tracks run the whole row, so every cell
# sees them alike: nMOS-gate buses under the nMOS row (c0..c3) and across the rail over the tap
# band's nMOS row (c4, VCTRL, enb), pMOS-gate buses (c0b..c4b) over the pMOS row. The channel
# holds only a half's own nets: the cell nodes are the delay line's largest parasitic.
import math
import os
import klayout.db as db

ROOT = os.getcwd()
OUT = os.path.join(ROOT, "build", "layout", "bp_vcdl.gds")

# Sizes come from the schematic (spice/bp_vcdl.spice); LVS holds the drawing to it.
SCH = open(os.path.join(ROOT, "spice", "bp_vcdl.spice")).read().lower()


def subckt(name):
    return SCH.split(".subckt %s " % name)[1].split(".ends")[0]


def size(sub, inst):
    """(w, l, ng) of a device of the schematic, in um (a MIM: w, l, 1)."""
    line = [t for t in subckt(sub).splitlines() if t.split() and t.split()[0] == inst][0]
    kv = dict(t.split("=") for t in line.split() if "=" in t)
    return float(kv["w"].rstrip("u")), float(kv["l"].rstrip("u")), int(kv.get("ng", "1"))


HALF = "bp_vcdl_half"
NBITS = sum(1 for t in subckt(HALF).splitlines() if t.split()[:1] and t.split()[0].startswith("xtn"))
# MIM sides on the 5 nm grid (an off-grid side fails DRC; LVS allows 1 %)
SIDE = {"f": round(size(HALF, "xcf")[0] / 0.005) * 0.005}
SIDE.update({"c%d" % k: round(size(HALF, "xcc%d" % k)[0] / 0.005) * 0.005 for k in range(NBITS)})
assert all(size(HALF, "xcc%d" % k)[0] == size(HALF, "xcc%d" % k)[1] for k in range(NBITS)), "MIMs are square"

ly = db.Layout()
ly.dbu = 0.001
L = {n: ly.layer(*ld) for n, ld in dict(
    act=(1, 0), poly=(5, 0), cont=(6, 0), m1=(8, 0), v1=(19, 0), m2=(10, 0), v2=(29, 0),
    m3=(30, 0), v3=(49, 0), m4=(50, 0), v4=(66, 0), m5=(67, 0), tv1=(125, 0), tm1=(126, 0),
    nwell=(31, 0), m1t=(8, 25), m3t=(30, 25), m4t=(50, 25), m1p=(8, 2), m3p=(30, 2),
    m4p=(50, 2)).items()}
_pc = {}


def pcell(name, **p):
    key = (name, tuple(sorted(p.items())))
    if key not in _pc:
        _pc[key] = ly.create_cell(name, "SG13_dev", p)
    return _pc[key]


def g(v):
    return round(v / 0.005) * 0.005


class Pen:
    """Draws into a cell in a frame shifted by (x0, y0) and, for the tap band, mirrored in y.
    Keeps its Metal2 stubs, Metal3 tracks and Metal4 risers by net, to refuse two nets that
    touch (see check)."""

    def __init__(self, cell, x0=0.0, flip=False, band=None):
        self.c, self.x0, self.f, self.b = cell, x0, flip, band or MAIN
        self.stubs, self.tracks, self.risers = [], [], []

    def Y(self, y):
        return -y if self.f else y

    def box(self, lay, x1, y1, x2, y2):
        ya, yb = sorted((self.Y(y1), self.Y(y2)))
        xa, xb = sorted((self.x0 + x1, self.x0 + x2))
        self.c.shapes(L[lay]).insert(db.DBox(g(xa), g(ya), g(xb), g(yb)))

    def sq(self, lay, x, y, h):
        self.box(lay, x - h, y - h, x + h, y + h)

    def put(self, cell, x, y):
        t = db.DTrans(db.DTrans.M0 if self.f else db.DTrans.R0, db.DVector(g(self.x0 + x), g(self.Y(y))))
        self.c.insert(db.DCellInstArray(cell.cell_index(), t))

    def via(self, n, x, y, pad=0.145):
        # via n joins metal n and n+1; 0.19 um cut, 0.29 um pads (0.4 where a pad stands alone)
        self.sq("m%d" % n, x, y, pad)
        self.sq("v%d" % n, x, y, 0.095)
        self.sq("m%d" % (n + 1), x, y, pad)

    def text(self, lay, x, y, s):
        self.c.shapes(L[lay + "t"]).insert(db.DText(s, db.DTrans(db.DVector(g(self.x0 + x), g(self.Y(y))))))
        self.sq(lay + "p", x, y, 0.1)

    def check(self):
        """Metal2 stubs and Metal4 risers of two nets closer than 0.21 um in x over a common y
        range, and Metal3 tracks of two nets on one row closer than that, would short."""
        for items, w in ((self.stubs, 0.5), (self.risers, 0.5), (self.tracks, 0.61)):
            for i, (a0, a1, b0, b1, na) in enumerate(items):
                for c0, c1, d0, d1, nb in items[i + 1:]:
                    if na != nb and abs(a0 - c0) < w and b0 < d1 + 0.21 and d0 < b1 + 0.21:
                        raise SystemExit("%s: %s and %s meet at %.3f, %.3f" % (self.c.name, na, nb, a0, b0))


# ---- bands (band frame: VSS rail centred on y = 0, devices above) ----
RAIL, YN = 0.45, 0.95          # VSS rail half height; lowest nMOS Activ


class Band:
    """Rows of a device band. Devices face the channel: nMOS Activ tops at YNT, pMOS bottoms at
    YPB. Track rows: four over the nMOS row, nc in the channel, nover over the pMOS row."""

    def __init__(self, wn, wp, nc, nover):
        self.YNT = YN + wn
        self.YGN = self.YNT + 0.5                      # nMOS gate contacts
        self.TY = [0.45 + 0.6 * i for i in range(4)] + [self.YGN + 0.5 + 0.6 * i for i in range(nc)]
        self.YGP = self.TY[-1] + 0.5                   # pMOS gate contacts
        self.YPB = self.YGP + 0.5
        self.TY += [self.YGP + 0.6 + 0.6 * i for i in range(nover)]
        top = max(self.YPB + wp, self.TY[-1] + 0.4)
        self.VDD0, self.VDD1 = top + 0.8, top + 1.8    # VDD rail, holds the 1 um ntap1
        self.NW0, self.NW1 = self.YGP + 0.1, self.VDD1 + 0.4
        self.YPIN = self.VDD1 + 1.0


def fw(sub, inst):
    w, l, ng = size(sub, inst)
    return w / ng


# main band: the widest fingers of the halves and the logic; rows (see header)
HN = ["xn", "xsf", "xpf"] + ["xtn%d" % k for k in range(NBITS)] + ["xpd%d" % k for k in range(NBITS)]
HP = ["xp"] + ["xtp%d" % k for k in range(NBITS)]
MAIN = Band(max([fw(HALF, i) for i in HN] + [1.0]), max([fw(HALF, i) for i in HP] + [1.2]), 2, NBITS)
TAP = Band(1.5, 3.6, 5, 3)
NBUS = ["c%d" % k for k in range(NBITS)] + ["vctrl", "enb"]
R = {}
for i, net in enumerate(NBUS):                 # past the fourth: over the tap band's nMOS row
    if i < 4:
        R[net] = i
    else:
        R[net] = len(MAIN.TY)
        MAIN.TY.append(-TAP.TY[i - 4])
assert len(NBUS) <= 8, "too many nMOS-gate buses"
R.update(loc=4, out=5)
R.update({"c%db" % k: 6 + k for k in range(NBITS)})
R.update({"in": 4, "xf": 4}, **{"y%d" % k: 4 for k in range(NBITS)})   # a half's local nets
TY = MAIN.TY
RAILNET = {"n": "VSS", "p": "VDD"}


def mos(pen, kind, x, w, l, S, D, G, tr, ng=1, comb=None):
    """A transistor of ng fingers with its origin at x; diffusions S, D, S, ... from the left.
    A net 'VSS'/'VDD' goes to the rail ('VDD:hi' also to net hi's track), any other to its track
    row tr[net] on a Metal2 stub. Its gates are joined by poly at the channel side, with one
    contact right of the last diffusion. comb: a net whose diffusions join on a Metal1 comb on
    the rail side and leave on one stub, so that its stubs do not run beside the other net's
    (a transmission gate's plate side). Returns {net: [x of its stubs]}."""
    B = pen.b
    fp = l + 0.38                              # finger pitch
    wf = round(w / ng, 3)
    n = kind == "n"
    pen.put(pcell("nmos" if n else "pmos", w="%gu" % w, l="%gu" % l, ng="%d" % ng), x, B.YNT - wf if n else B.YPB)
    yend, inward = (B.YNT, -1) if n else (B.YPB, 1)
    ygc = B.YGN if n else B.YGP
    xd = [x + 0.15 + fp * i for i in range(ng + 1)]
    xg = xd[-1] + 0.54
    for i in range(ng):
        xp = x + 0.34 + fp * i
        pen.box("poly", xp, yend, xp + l, ygc + (0.18 if n else -0.18))
    pen.box("poly", x + 0.34, ygc - 0.18, xg + 0.18, ygc + 0.18)
    pen.sq("cont", xg, ygc, 0.08)
    pen.sq("m1", xg, ygc, 0.155)
    got = {}
    cx = [xt for i, xt in enumerate(xd) if (S if i % 2 == 0 else D) == comb]
    if len(cx) > 1:
        yr = (B.YNT - wf - 0.45) if n else (B.YPB + wf + 0.45)
        for xt in cx:
            pen.box("m1", xt - 0.08, yr, xt + 0.08, (B.YNT - wf + 0.05) if n else (B.YPB + wf - 0.05))
        pen.box("m1", cx[0] - 0.155, yr - 0.155, cx[-1] + 0.155, yr + 0.155)
        stub(pen, cx[0], yr, tr[comb], comb)
        got[comb] = cx[:1]
    for i, xt in enumerate(xd):
        net = S if i % 2 == 0 else D
        if len(cx) > 1 and net == comb:
            continue
        got.setdefault(net, []).append(xt)
        if net.split(":")[0] in ("VSS", "VDD"):
            rail, _, tie = net.partition(":")
            assert rail == RAILNET[kind]
            if n:
                pen.box("m1", xt - 0.08, RAIL - 0.05, xt + 0.08, B.YNT - wf + 0.1)
            else:
                pen.box("m1", xt - 0.08, B.YPB + wf - 0.1, xt + 0.08, B.VDD0 + 0.05)
            if tie:
                pen.box("m1", xt - 0.155, yend, xt + 0.155, yend + inward * 0.31)
                stub(pen, xt, yend + inward * 0.145, tr[tie], tie)
        else:
            pen.box("m1", xt - 0.155, yend, xt + 0.155, yend + inward * 0.31)
            stub(pen, xt, yend + inward * 0.145, tr[net], net)
    got.setdefault(G, []).append(xg)
    if G in ("VSS", "VDD"):
        assert G == RAILNET[kind]
        yr = 0.0 if n else (B.VDD0 + B.VDD1) / 2
        pen.sq("v1", xg, ygc, 0.095)
        pen.box("m2", xg - 0.145, min(ygc, yr) - 0.145, xg + 0.145, max(ygc, yr) + 0.145)
        pen.via(1, xg, yr)
        pen.stubs.append((xg, xg, min(ygc, yr), max(ygc, yr), G))
    else:
        stub(pen, xg, ygc, tr[G], G)
    return got


def pitch(sub, inst):
    """Column width of a device: its fingers, its gate contact and room to the next one."""
    w, l, ng = size(sub, inst)
    return g(0.15 + (l + 0.38) * ng + 1.04)


def stub(pen, x, y, row, net):
    """Metal2 from a Via1 at (x, y) to the track row, with its Via2."""
    yt = pen.b.TY[row]
    lo, hi = min(y, yt), max(y, yt)
    if hi - lo < 0.3:                 # Metal2 minimum area on a short stub
        lo, hi = (lo - 0.3, hi) if yt < y else (lo, hi + 0.3)
    pen.via(1, x, y)
    pen.box("m2", x - 0.145, lo - 0.145, x + 0.145, hi + 0.145)
    pen.via(2, x, yt)
    pen.stubs.append((x, x, lo, hi, net))


def track(pen, row, xa, xb, net):
    xa, xb = min(xa, xb) - 0.2, max(xa, xb) + 0.2
    pen.box("m3", xa, pen.b.TY[row] - 0.15, xb, pen.b.TY[row] + 0.15)
    pen.tracks.append((row, row, xa, xb, net))


def riser(pen, x, ya, yb, net):
    pen.box("m4", x - 0.145, min(ya, yb) - 0.145, x + 0.145, max(ya, yb) + 0.145)
    pen.risers.append((x, x, min(ya, yb), max(ya, yb), net))


def inv(pen, x, a, y, wn, wp, tr, ngn=1, ngp=1):
    mos(pen, "n", x, wn, 0.13, "VSS", y, a, tr, ng=ngn)
    mos(pen, "p", x, wp, 0.13, "VDD", y, a, tr, ng=ngp)


def nand2(pen, x, a, b, y, nint, tr, wn, wp):
    mos(pen, "n", x, wn, 0.13, nint, y, a, tr)
    mos(pen, "p", x, wp, 0.13, "VDD", y, a, tr)
    mos(pen, "n", x + 1.7, wn, 0.13, "VSS", nint, b, tr)
    mos(pen, "p", x + 1.7, wp, 0.13, "VDD", y, b, tr)


# ---- the loaded inverter (half of a delay cell) ----
XINV = 0.5
COLS = [("inv", ["xn"], XINV)]
_x = XINV + pitch(HALF, "xn")
for name, insts in [("fine", ["xsf", "xpf"])] + [("b%d" % k, ["xtn%d" % k, "xpd%d" % k][::-1]) for k in range(NBITS)]:
    COLS.append((name, insts, _x))
    _x += sum(pitch(HALF, i) for i in insts)
XDEV = _x                                       # end of the half's devices
# MIMs: two shelves above the main band, each MIM over (or near) its devices; its top plate
# reaches its riser through a TopMetal1 tab and a Metal5 island below the MIM. Coarse plates'
# bottoms join the VSS sheet; the fine MIM's bottom plate is out, cut out of the sheet.
SHELVES = [["f"] + ["c%d" % k for k in range(1, NBITS, 2)], ["c%d" % k for k in range(0, NBITS, 2)]]
FGAP = 1.5                                      # out's plate to the VSS plates and sheet
YC = MAIN.NW1 + 0.45                            # bottom of the first island strip
ISL = 1.32                                      # island height


def spans():
    """x span of each MIM's plate net on the loc row (from the device columns)."""
    sp = {}
    for name, insts, x in COLS:
        wdt = sum(pitch(HALF, i) for i in insts)
        key = "f" if name == "fine" else ("c" + name[1:] if name[0] == "b" else None)
        if key:     # (target for the MIM's centre, the riser: a plate diffusion's stub)
            sp[key] = (x + wdt / 2, x + (0.66 if key == "f" else pitch(HALF, insts[0]) + 0.15))
    return sp


def place_mims(P):
    """Per MIM: (x0 of the MIM, y0, side, riser x, tab x, island y). Shelves left to right,
    each MIM centred over its devices where its neighbours allow; MIM edges 1.7 um or more apart
    (TopMetal1 1.64 um whatever the PCell's inset)."""
    sp, out, yi = spans(), {}, YC
    for shelf in SHELVES:
        ym = yi + ISL + 0.9
        xs, prev = [], 0.25
        for m in shelf:
            s = SIDE[m]
            gap = FGAP if (m == "f" or (xs and xs[-1][0] == "f")) else 0.5
            x0 = max(prev + gap + 0.6, sp[m][0] - s / 2)
            xs.append([m, x0, s])
            prev = x0 + s + 0.6
        lim = P - 0.25                         # compact from the right if the shelf overflows
        for i in range(len(xs) - 1, -1, -1):
            m, x0, s = xs[i]
            x0 = min(x0, lim - 0.6 - s)
            xs[i][1] = x0
            lim = x0 - 0.6 - (FGAP if (m == "f" or (i and xs[i - 1][0] == "f")) else 0.5)
        assert xs[0][1] >= 0.85, "shelf %s does not fit the pitch" % shelf
        bars = []
        for m, x0, s in xs:
            xr = sp[m][1]
            xt = min(max(xr, x0 + 1.2), x0 + s - 1.2)
            out[m] = (x0, ym, s, xr, xt, yi)
            bars.append((min(xr, xt), max(xr, xt)))
        bars.sort()
        assert all(b[0] - a[1] > 1.5 for a, b in zip(bars, bars[1:])), "plate islands of shelf %s meet" % shelf
        assert all(min(abs(xr - t) for t in (0.0, P - 0.6, P)) > 0.6 for xr in (v[3] for v in out.values())), "riser"
        # next strip: a tab 1.64 um or more above the highest top plate (the PCell's TopMetal1
        # reaches 0.05 to 0.37 um inside the MIM's edge, by its side)
        yi = ym + max(s for _, _, s in xs) + 1.35
    return out, yi - 0.75


P = g(max(XDEV + 0.6, 12.0))                    # pitch of the halves
while True:
    try:
        MIMS, YTOP = place_mims(P)
        break
    except AssertionError:
        P = g(P + 0.5)


def half(cell, kind):
    """A loaded inverter. kind 'dummy': every device on its rail, every plate on VSS."""
    pen = Pen(cell)
    live = kind == "live"

    xs = {}

    def dev(k, x, inst, S, D, G, comb=None):
        S, D, G = (v if live or v in RAILNET.values() else RAILNET[k] for v in (S, D, G))
        for net, v in mos(pen, k, x, *size(HALF, inst)[:2], S, D, G, R, ng=size(HALF, inst)[2], comb=comb if live else None).items():
            xs.setdefault(net, []).extend(v)
    for name, insts, x in COLS:
        if name == "inv":
            dev("n", x, "xn", "VSS", "out", "in")
            dev("p", x, "xp", "VDD", "out", "in")
        elif name == "fine":
            dev("n", x, "xsf", "VSS", "xf", "vctrl")
            dev("n", x + pitch(HALF, "xsf"), "xpf", "xf", "VSS", "enb")
        else:
            k = int(name[1:])
            ng = size(HALF, "xtn%d" % k)[2]
            y = "y%d" % k
            # the plate's tie, then the gate from a plate diffusion (no more out diffusions
            # than plate ones); the gate's plate diffusions on combs
            dev("n", x, "xpd%d" % k, "VSS", y, "c%db" % k)
            xt = x + pitch(HALF, "xpd%d" % k)
            dev("n", xt, "xtn%d" % k, y, "out", "c%d" % k, comb=y)
            dev("p", xt, "xtp%d" % k, y, "out", "c%db" % k, comb=y)
    if live:
        track(pen, R["out"], min(xs["out"]), P + 0.3, "out")
        track(pen, R["loc"], -0.3, min(xs["in"]), "in")
        pen.via(3, 0.0, TY[R["loc"]])
        riser(pen, 0.0, TY[R["loc"]], TY[R["out"]], "in")
        pen.via(3, 0.0, TY[R["out"]])
    caps(pen, kind, xs)
    pen.check()


HOLES = []                                      # a half's Metal5 of other nets than VSS


def caps(pen, kind, xs):
    for m, (x0, y0, s, xr, xt, yi) in MIMS.items():
        pen.put(pcell("cmim", w="%gu" % s, l="%gu" % s), x0, y0)
        pen.box("tm1", xt - 0.82, yi + 0.38, xt + 0.82, y0 + 1.0)
        pen.box("tv1", xt - 0.21, yi + ISL - 0.52, xt + 0.21, yi + ISL - 0.1)
    if kind != "live":
        return                                  # a dummy's plates are on the VSS sheet
    for net in ["xf"] + ["y%d" % k for k in range(NBITS)]:
        track(pen, R["loc"], min(xs[net]), max(xs[net]), net)
    # each top plate joined to its net: island under the tab, Metal4 riser from the loc row
    for m in ["f"] + ["c%d" % k for k in range(NBITS)]:
        x0, y0, s, xr, xt, yi = MIMS[m]
        net = "xf" if m == "f" else "y" + m[1:]
        isl = (min(xr, xt) - 0.31, yi, max(xr, xt) + 0.31, yi + ISL)
        pen.box("m5", *isl)
        HOLES.append(isl)
        pen.via(3, xr, TY[R["loc"]])
        riser(pen, xr, TY[R["loc"]], yi + 0.145, net)
        pen.sq("v4", xr, yi + 0.145, 0.095)
    # out: to the fine MIM's bottom plate, at its lower margin
    x0, y0, s = MIMS["f"][:3]
    HOLES.append((x0 - 0.6 - FGAP + 0.3, y0 - 0.6 - FGAP + 0.3, x0 + s + 0.6 + FGAP - 0.3, y0 + s + 0.6 + FGAP - 0.3))
    pen.via(3, XO, TY[R["out"]])
    riser(pen, XO, TY[R["out"]], y0 - 0.3, "out")
    pen.sq("v4", XO, y0 - 0.3, 0.095)


# a half's Metal4 risers: the plates' (up from the loc row), the input's at 0, out's to the fine MIM
RISERS = [v[3] for v in MIMS.values()] + [0.0, P - 0.6]
XO = next(x for x in [MIMS["f"][0] + 0.1 * i for i in range(int(SIDE["f"] * 10))] if all(abs(x - t) > 0.6 for t in RISERS))


# ---- tap slot: the tap buffer at the foot of a cell's output, in the tap band ----
TAPSUB = subckt("bp_vcdl_tap")
assert sorted(t.split()[0] for t in TAPSUB.splitlines() if t.split() and t[0] == "x") == sorted(
    "xpa xna xtn xtp xpt xnt xpz xnz xpb xnb xpc1 xnc1 xpc2 xnc2".split()), "tap buffer changed"
TR_T = dict(hi=4, z=4, in_=5, y=5, x=6, tb=7, lo=8, t=8, ro=4, lb=6)
YLB = TAP.YGP + 0.6                # lb's Metal5 run along the tap band, over its pMOS row
# columns: the tap buffer's one-finger devices 1.7 um apart
XTC = [1.0 + 1.7 * i for i in range(7)]
XTIN = 0.5                         # the cell output's riser: the slot sits at its foot
XPIN_T, XPIN_TB = XTC[3] + 0.66 + 5.34, XTC[4] + 0.66 + 5.34
S_, D_, G_ = 0.15, 0.66, 1.2       # a column's source, drain and gate contact x
INV = [size("bp_vcdl_inv", i)[0] for i in ("xn", "xp")]


def tapslot(cell):
    pen = Pen(cell, band=TAP)
    w = lambda inst: size("bp_vcdl_tap", inst)[0]
    c = XTC
    mos(pen, "n", c[0], w("xna"), 0.13, "VSS", "x", "in_", TR_T)
    mos(pen, "p", c[0], w("xpa"), 0.13, "VDD:hi", "x", "in_", TR_T)
    mos(pen, "n", c[1], w("xtn"), 0.13, "x", "y", "hi", TR_T)
    mos(pen, "p", c[1], w("xtp"), 0.13, "x", "y", "lo", TR_T)
    mos(pen, "n", c[2], w("xnz"), 0.13, "VSS:lo", "z", "x", TR_T)
    mos(pen, "p", c[2], w("xpz"), 0.13, "VDD", "z", "x", TR_T)
    inv(pen, c[3], "y", "t", w("xnt"), w("xpt"), TR_T)
    inv(pen, c[4], "z", "tb", w("xnb"), w("xpb"), TR_T)
    inv(pen, c[5], "t", "tb", w("xnc1"), w("xpc1"), TR_T)
    inv(pen, c[6], "tb", "t", w("xnc2"), w("xpc2"), TR_T)
    for net, a, b in (("in_", XTIN, c[0] + G_), ("hi", c[0] + S_, c[1] + G_),
                      ("lo", c[1] + G_, c[2] + S_), ("x", c[0] + D_, c[2] + G_), ("y", c[1] + D_, c[3] + G_),
                      ("z", c[2] + D_, c[4] + G_), ("t", c[3] + D_, XPIN_T), ("tb", c[4] + D_, XPIN_TB)):
        track(pen, TR_T[net], a, b, net)
    for x, net in ((XPIN_TB, "tb"), (XPIN_T, "t")):
        pen.via(3, x, TAP.TY[TR_T[net]])
        riser(pen, x, TAP.TY[TR_T[net]], TAP.YPIN, net)
    pen.check()


def rails(pen, xa, xb, taps):
    B = pen.b
    pen.box("m1", xa, -RAIL, xb, RAIL)
    pen.box("m1", xa, B.VDD0, xb, B.VDD1)
    pen.box("nwell", xa, B.NW0, xb, B.NW1)
    x = xa + 0.6
    while x + 2.0 < xb:                # an ntap1 ends 1 um or more inside the NWell (NBL.a)
        if taps:
            pen.put(pcell("ptap1", w="0.78u", l="0.78u"), x, -0.39)
        pen.put(pcell("ntap1", w="1u", l="1u"), x, B.VDD0)
        x += 6.4


def build():
    top = ly.create_cell("bp_vcdl")
    hc, dc, tc = (ly.create_cell(n) for n in ("bp_vcdl_half", "bp_vcdl_dummy", "bp_vcdl_tapslot"))
    half(hc, "live")
    half(dc, "dummy")
    tapslot(tc)
    main, tap = Pen(top), Pen(top, flip=True, band=TAP)
    TT = TAP.TY
    S, D, G = 0.15, 0.66, 1.2
    wn, wp = size("bp_vcdl_nand2", "xna")[0], size("bp_vcdl_nand2", "xpa")[0]

    # ---- left end: ring select and mux, enb, coarse-line buffers ----
    col = [1.0 + 1.7 * i for i in range(12 + 2 * NBITS)]
    X0 = col[-1] + 2.5                     # left dummy
    XEND = X0 + P * 12
    tr = dict(R, RING=R["c0"], EN=R["c1"], ns1=R["c2"], trigb=R["c2"], trigd=R["c3"], lb=R["loc"],
              TRIG=R["loc"], lin=R["out"], sel=R["c0b"], selb=R["c1b"])
    nand2(main, col[0], "RING", "EN", "selb", "ns1", tr, wn, wp)
    inv(main, col[2], "selb", "sel", *INV, tr)
    inv(main, col[3], "TRIG", "trigb", *INV, tr)
    inv(main, col[4], "trigb", "trigd", *[size("bp_vcdl_invx2", i)[0] for i in ("xn", "xp")], tr)
    # the mux's two transmission gates, one device a column (each gate contact alone at its x);
    # at: the x of each of their nets' stubs, which the tracks below join
    xtg = [col[5] + (pitch("bp_vcdl_tg", "xn") + 0.1) * i for i in range(4)]
    at = {}
    for x, k, a, g_ in zip(xtg, "npnp", ("trigd", "trigd", "lb", "lb"), ("selb", "sel", "sel", "selb")):
        w, l, ng = size("bp_vcdl_tg", "x" + k)
        for net, xs in mos(main, k, x, w, l, a, "lin", g_, tr, ng=ng).items():
            at.setdefault(net, []).extend(xs)
    assert xtg[3] + pitch("bp_vcdl_tg", "xp") < col[11], "the mux's gates overlap enb's inverter"
    inv(main, col[11], "EN", "enb", *INV, tr)
    track(main, R["enb"], col[11] + D, XEND - 0.6, "enb")
    pins = [("RING", col[0] + G), ("EN", col[1] + G), ("TRIG", col[3] + G)]
    for k in range(NBITS):
        c = col[12 + 2 * k]
        tr["CS%d" % k] = R["loc"]
        inv(main, c, "CS%d" % k, "c%db" % k, *INV, tr)
        inv(main, c + 1.7, "c%db" % k, "c%d" % k, *INV, tr)
        track(main, R["c%db" % k], c + D, XEND - 0.6, "c%db" % k)
        track(main, R["c%d" % k], c + 1.7 + D, XEND - 0.6, "c%d" % k)
        pins.append(("CS%d" % k, c + G))
    for name, xg in pins:                  # inputs: Metal4 pins at the bottom edge
        track(main, tr[name], xg, xg + 0.5, name)
        main.via(3, xg + 0.5, TY[tr[name]])
        riser(main, xg + 0.5, TY[tr[name]], -TAP.YPIN, name)
        main.text("m4", xg + 0.5, -TAP.YPIN + 0.15, name)
    xlb = col[11] - 0.4
    for net, a, b in (("EN", col[1] + G, col[11] + G), ("selb", col[0] + D, max(at["selb"])),
                      ("ns1", col[0] + S, col[1] + D), ("sel", col[2] + D, max(at["sel"])), ("trigb", col[3] + D, col[4] + G),
                      ("trigd", col[4] + D, max(at["trigd"])), ("lb", min(at["lb"]), xlb),
                      ("lin", min(at["lin"]), X0 + P + 0.3)):
        track(main, tr[net], a, b, net)
    # VCTRL's bus, labelled at its left end
    track(main, R["vctrl"], X0 - 1.0, XEND - 0.6, "vctrl")
    main.text("m3", X0 - 1.0, TY[R["vctrl"]], "VCTRL")

    # ---- the row: dummy, ten halves, dummy; the VSS sheet under the coarse MIMs ----
    for i in range(12):
        c = dc if i == 0 else hc
        top.insert(db.DCellInstArray(c.cell_index(), db.DTrans(db.DVector(g(X0 + P * i), 0))))
    sheet = db.Region(db.Box(int(g(X0 - 0.6) * 1000), int(YC * 1000), int(g(XEND + 0.6) * 1000), int(g(YTOP) * 1000)))
    holes = db.Region()
    for i in range(1, 12):
        for a, b, c_, d in HOLES:
            holes.insert(db.Box(*(int(round(v * 1000)) for v in (X0 + P * i + a, b, X0 + P * i + c_, d))))
    sheet = (sheet - holes.sized(300)).sized(-110).sized(110)
    top.shapes(L["m5"]).insert(sheet)
    x = XEND + 0.3                         # the sheet down to the VSS rail at the right end
    main.via(4, x, YC + 0.5, 0.2)
    riser(main, x, -0.15, YC + 0.5, "VSS")
    for n in (3, 2, 1):
        main.via(n, x, -0.15, 0.2)

    # ---- tap band: a slot at the foot of each cell's output ----
    XS = [X0 + P * (2 * k + 3) - 0.6 - XTIN for k in range(5)]
    for k in range(5):
        top.insert(db.DCellInstArray(tc.cell_index(), db.DTrans(db.DTrans.M0, db.DVector(g(XS[k]), 0))))
        xr = XS[k] + XTIN
        riser(main, xr, TY[R["out"]], -TT[TR_T["in_"]], "n%d" % k)
        main.via(3, xr, TY[R["out"]])
        tap.via(3, xr, TT[TR_T["in_"]])
        tap.text("m4", XS[k] + XPIN_T, TAP.YPIN - 0.15, "T%d" % (k + 1))
        tap.text("m4", XS[k] + XPIN_TB, TAP.YPIN - 0.15, "T%dB" % (k + 1))
    # the loopback half (the last of the row): its out track down to Metal5, back to the mux
    xro = XS[4] + XPIN_TB + 1.5
    xh = X0 + P * 11
    xj = xh + next(x for x in [g(xro + 3.8 - xh + 0.1 * i) for i in range(int(P * 10))]
                   if all(abs(x - t) > 0.7 for t in RISERS + [XO]))
    main.via(3, xj, TY[R["out"]])
    riser(main, xj, TY[R["out"]], -YLB, "lb")
    tap.via(4, xj, YLB)
    inv(tap, xro, "lb", "ro", *[size("bp_vcdl_invx2", i)[0] for i in ("xn", "xp")], TR_T)
    yl = TT[TR_T["lb"]]
    tap.box("m5", xlb - 0.2, YLB - 0.15, xj + 0.2, YLB + 0.15)
    tap.box("m5", xro + G + 0.4, yl - 0.2, xro + G + 0.8, YLB + 0.15)
    track(tap, TR_T["lb"], xro + G, xro + G + 0.6, "lb")
    tap.via(3, xro + G + 0.6, yl, 0.2)
    tap.via(4, xro + G + 0.6, yl, 0.2)
    track(tap, TR_T["ro"], xro + D, xro + 3.0, "ro")
    tap.via(3, xro + 3.0, TT[TR_T["ro"]])
    riser(tap, xro + 3.0, TT[TR_T["ro"]], TAP.YPIN, "ro")
    tap.text("m4", xro + 3.0, TAP.YPIN - 0.15, "RING_OUT")
    riser(main, xlb, TY[tr["lb"]], -YLB, "lb")
    main.via(3, xlb, TY[tr["lb"]])
    tap.via(4, xlb, YLB)
    main.check()
    tap.check()

    # ---- rails, wells, taps; the two VDD rails joined at both ends ----
    XR = max(XEND + 1.6, xro + 4.0)
    rails(main, 0.0, XR, True)
    rails(tap, 0.0, XR, False)
    for x in (0.4, XR - 0.4):
        main.via(1, x, (MAIN.VDD0 + MAIN.VDD1) / 2)
        tap.via(1, x, (TAP.VDD0 + TAP.VDD1) / 2)
        main.box("m2", x - 0.145, -(TAP.VDD0 + TAP.VDD1) / 2, x + 0.145, (MAIN.VDD0 + MAIN.VDD1) / 2)
    main.text("m1", 0.3, 0.0, "VSS")
    main.text("m1", 1.5, (MAIN.VDD0 + MAIN.VDD1) / 2, "VDD")
    return top


# klayout -zz swallows an exception (and SystemExit) and returns 0, leaving an old GDS in place:
# print it and exit non-zero instead
try:
    top = build()
except BaseException:
    import sys
    import traceback
    traceback.print_exc()
    sys.stderr.flush()
    os._exit(1)
os.makedirs(os.path.dirname(OUT), exist_ok=True)
ly.write(OUT)
b = top.dbbox()
print("bp_vcdl: %.2f x %.2f um, halves %.2f um apart -> %s" % (b.width(), b.height(), P, OUT))

# bp_vcdl layout: the delay line core of bospulse drawn with the kit's PCells (SG13_dev).
#
# Run from the project root (`make layout`):
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/bp_vcdl.py
# Writes build/layout/bp_vcdl.gds (top cell bp_vcdl).
#
# Floor plan (um). Two device bands share one VSS rail at y = 0:
#   main band (y > 0): VSS rail, nMOS row, a short channel, pMOS row, VDD rail; above it the MIM
#     capacitors of each loaded inverter. From the left: ring select and mux, (enb), coarse-line
#     buffers, a dummy half, the ten halves of C0..C4 (one cell, one orientation), a dummy half.
#   tap band (y < 0, mirrored, with rows of its own for the tap buffers' wider devices): under
#     each unit its plate's VCTRL switch and enb tie-down; one tap slot at the foot of each cell's
#     output (tap buffer and phantom), the loopback and RING_OUT; input and tap pins on Metal4 at
#     the bottom edge.
# Wiring: Metal1 inside devices and rails; Metal2 vertical stubs from a terminal to its track;
# Metal3 horizontal tracks; Metal4 vertical risers; Metal5/TopMetal1 the MIM plates, and in the
# tap band the loopback's run back to the mux (Metal5 is free there). The buses
# run the whole length of the row, so every cell sees them alike: the CS lines over the main
# band's device rows, VCTRL and enb once each over the tap band's nMOS row (the main band's base
# switches and tie-downs reach them across the VSS rail). Only each half's own nets (in, out,
# base plates, unit plates) use the main channel, which keeps the cell nodes short: their wiring
# is the delay line's largest parasitic.
import os
import klayout.db as db

ROOT = os.getcwd()
OUT = os.path.join(ROOT, "build", "layout", "bp_vcdl.gds")

# The schematic decides what is drawn (spice/bp_vcdl.spice): the coarse bit of each unit of a
# loaded inverter, whether plates have tie-down nMOS (base plates on enb, a unit's plate on its
# onb), whether a unit's MIM sits on a switched plate of its own (SW: a VCTRL switch and an enb
# tie-down, as a small base section) or on VSS, and the sizes of the inverter's devices. The
# drawing below is by hand for each of these; LVS holds it to the schematic.
SCH = open(os.path.join(ROOT, "spice", "bp_vcdl.spice")).read().lower()


def subckt(name):
    return SCH.split(".subckt %s " % name)[1].split(".ends")[0]


def size(sub, inst):
    """(w, l) of a device of the schematic, in um."""
    line = [t for t in subckt(sub).splitlines() if t.split() and t.split()[0] == inst][0]
    kv = dict(t.split("=") for t in line.split() if "=" in t)
    return float(kv["w"].rstrip("u")), float(kv["l"].rstrip("u"))


HALF, UNIT = subckt("bp_vcdl_half"), subckt("bp_vcdl_unit")
UNITS = [int(t.split()[2][1:]) for t in HALF.splitlines() if t.strip().endswith("bp_vcdl_unit")]
TIE = " enb " in HALF.splitlines()[0] + " "
SW = any(t.split()[:1] == ["xsw"] for t in UNIT.splitlines())
NBITS = max(UNITS) + 1
UCAP = [t.split()[0] for t in UNIT.splitlines() if "cap_cmim" in t][0]
ULOW = [t for t in UNIT.splitlines() if t.split()[:1] == [UCAP]][0].split()[2]   # its bottom plate
assert (ULOW == "x") == SW and (not SW or TIE), "a unit drawn neither way: %s" % UNIT
WUC = size("bp_vcdl_unit", UCAP)[0]               # unit MIM side
assert size("bp_vcdl_half", "xcba")[0] == 4.9, "the base MIMs are drawn 4.9 um"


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
    Keeps the Metal2 stubs it drew, by net, to refuse two nets on one x (see check)."""

    def __init__(self, cell, x0=0.0, y0=0.0, flip=False, band=None):
        self.c, self.x0, self.y0, self.f = cell, x0, y0, flip
        self.b = band or MAIN
        self.stubs = []

    def Y(self, y):
        return self.y0 - y if self.f else self.y0 + y

    def box(self, lay, x1, y1, x2, y2):
        ya, yb = sorted((self.Y(y1), self.Y(y2)))
        xa, xb = sorted((self.x0 + x1, self.x0 + x2))
        self.c.shapes(L[lay]).insert(db.DBox(g(xa), g(ya), g(xb), g(yb)))

    def sq(self, lay, x, y, h):
        self.box(lay, x - h, y - h, x + h, y + h)

    def put(self, cell, x, y):
        # a PCell with its origin at (x, y); mirrored bands mirror the device too
        t = db.DTrans(db.DTrans.M0 if self.f else db.DTrans.R0, db.DVector(g(self.x0 + x), g(self.Y(y))))
        self.c.insert(db.DCellInstArray(cell.cell_index(), t))

    def via(self, n, x, y, pad=0.145):
        # via n joins metal n and n+1 (n = 1..4); 0.19 um cut, 0.29 um pads (0.4 where a pad
        # stands alone, for the minimum metal area)
        self.sq("m%d" % n, x, y, pad)
        self.sq("v%d" % n, x, y, 0.095)
        self.sq("m%d" % (n + 1), x, y, pad)

    def text(self, lay, x, y, s):
        self.c.shapes(L[lay + "t"]).insert(db.DText(s, db.DTrans(db.DVector(g(self.x0 + x), g(self.Y(y))))))
        self.sq(lay + "p", x, y, 0.1)

    def check(self):
        """Two Metal2 stubs of different nets closer than 0.21 um would short or break DRC."""
        s = sorted(self.stubs)
        for i, (xa, ya0, ya1, na) in enumerate(s):
            for xb, yb0, yb1, nb in s[i + 1:]:
                if xb - xa >= 0.5:
                    break
                if na != nb and yb0 < ya1 + 0.21 and ya0 < yb1 + 0.21:
                    raise SystemExit("%s: stubs of %s and %s meet at x %.3f" % (self.c.name, na, nb, xa))


# ---- band geometry (band frame: VSS rail centred on y = 0, devices above) ----
RAIL = 0.45          # VSS rail half height
YN = 0.95            # nMOS Activ bottom


class Band:
    """Rows of a device band for its widest nMOS and pMOS. Track rows, bottom up: four over the
    nMOS row, nc in the channel, three between the pMOS row and the VDD rail."""

    def __init__(self, wn, wp, nc):
        self.YGN = YN + wn + 0.5                      # nMOS gate contacts
        self.TY = [0.45, 1.05, 1.65, 2.25] + [self.YGN + 0.5 + 0.6 * i for i in range(nc)]
        self.YGP = self.TY[-1] + 0.5                  # pMOS gate contacts
        self.YPT = self.YGP + 0.5 + wp                # pMOS Activ top
        self.TY += [self.YPT + 0.25 + 0.6 * i for i in range(3)]
        self.VDD0, self.VDD1 = self.YPT + 0.8, self.YPT + 1.8   # VDD rail, holds the 1 um ntap1
        self.NW0, self.NW1 = self.YGP + 0.1, self.VDD1 + 0.4    # NWell strip
        self.YPIN = self.VDD1 + 1.0                   # the band's outer edge (pins)


# The main band puts its nMOS-gate buses first, then the half's own nets, and its pMOS-gate
# buses above the pMOS row, clear of the transmission gates' drains. Its widest devices are the
# mux's 1u nMOS and the tap-free 2.4u pMOS; the tap band holds the tap buffers' 1.5u/3.6u output
# inverters and uses the channel only (five rows), so it has rows of its own.
NBUS = (["enb"] if TIE else []) + ["c%d" % b for b in range(NBITS)]
# yv: the unit plates' via pads, along the units; in_: the half's input, at its start (one row)
LOCAL = ["yv", "xba", "xbb", "out"]
PBUS = ["c%db" % b for b in range(NBITS)]
NC = max(len(NBUS) - 4, 0) + len(LOCAL)         # main channel rows
MAIN = Band(1.0, 2.4, NC)
TAP = Band(1.5, 3.6, 5)
TRB = dict(vctrl=0, x=2, enb=3)                  # tap-band rows over its nMOS row
# VCTRL and enb have one bus each, in the tap band over its nMOS row (VCTRL under the VSS rail's
# far edge, 1.8 um from enb): the main band's base switches and base tie-downs reach them with
# their gate stubs across the rail, as two more rows of the main band. The main band's row 0 stays
# empty along the halves, so that no long bus runs beside VCTRL across the rail.
MAIN.TY += [-TAP.TY[TRB["vctrl"]], -TAP.TY[TRB["enb"]]]
TY, YGN, YGP, YPT = MAIN.TY, MAIN.YGN, MAIN.YGP, MAIN.YPT
VDD0, VDD1 = MAIN.VDD0, MAIN.VDD1
YC = MAIN.NW1 + 0.45  # bottom of the capacitor region
R = {net: i for i, net in enumerate(NBUS)}
R["vctrl"], R["enb_t"] = len(TY) - 2, len(TY) - 1
R.update({net: max(len(NBUS), 4) + i for i, net in enumerate(LOCAL)})
R["in_"] = R["yv"]
R.update({net: 4 + NC + i for i, net in enumerate(PBUS)})
RAILNET = {"n": "VSS", "p": "VDD"}


def mos(pen, kind, x, w, l, S, D, G, tr, lift=(), top=False):
    """One transistor with its origin at x. S, D, G: 'VSS'/'VDD' (to the rail) or a net whose
    track row is tr[net]; a net in lift gets a via stack up to Metal4 instead of a stub. top: the
    gate contact sits on the gate's own poly, off the strip's end (a gate of 0.3 um or longer),
    instead of beside the drain. Returns the x of its gate contact."""
    B = pen.b
    wpc = 0.68 + l
    xs, xd = x + 0.15, x + wpc - 0.15
    xg = x + 0.34 + l / 2 if top else xd + 0.54
    assert not top or l >= 0.3
    n = kind == "n"
    dev = pcell("nmos" if n else "pmos", w="%gu" % w, l="%gu" % l, ng="1")
    ya = YN if n else B.YPT - w               # Activ bottom
    pen.put(dev, x, ya)
    yend = YN + w if n else B.YPT - w         # strip end that faces the channel
    inward = -1 if n else 1                   # from that end into the device
    ygc = B.YGN if n else B.YGP
    # gate: poly from the gate end to a contact beside the drain
    if top:
        pen.box("poly", x + 0.34, yend if n else yend - 0.18, x + 0.34 + l, ygc + (-0.18 if not n else 0.18))
    else:
        pen.box("poly", x + 0.34, yend if n else yend - 0.18, x + 0.34 + l, ygc + (0.18 if not n else -0.18))
        pen.box("poly", x + 0.34, ygc - 0.18, xg + 0.18, ygc + 0.18)
    pen.sq("cont", xg, ygc, 0.08)
    pen.sq("m1", xg, ygc, 0.155)
    for net, xt in ((S, xs), (D, xd)):
        if net.split(":")[0] in ("VSS", "VDD"):
            # a rail terminal; 'VDD:hi' also takes the rail to the track of net hi from the
            # strip's inner end (a tie for gates held on or off)
            rail, _, tie = net.partition(":")
            assert rail == RAILNET[kind]
            if n:
                pen.box("m1", xt - 0.08, RAIL - 0.05, xt + 0.08, YN + 0.1)
            else:
                pen.box("m1", xt - 0.08, B.YPT - 0.1, xt + 0.08, B.VDD0 + 0.05)
            if tie:
                pen.box("m1", xt - 0.155, yend, xt + 0.155, yend + inward * 0.31)
                stub(pen, xt, yend + inward * 0.145, tr[tie], tie)
        else:
            pen.box("m1", xt - 0.155, yend, xt + 0.155, yend + inward * 0.31)
            yv = yend + inward * 0.145
            if net in lift:
                # Via1 on the strip, Via2 and Via3 at least 0.7 um below the pMOS row's top,
                # clear of the buses above it
                ys = min(yv, B.YPT - 0.7)
                pen.via(1, xt, yv)
                pen.box("m2", xt - 0.145, ys - 0.25, xt + 0.145, max(yv + 0.145, ys + 0.25))
                for n_ in (2, 3):
                    pen.sq("v%d" % n_, xt, ys, 0.095)
                    pen.box("m%d" % (n_ + 1), xt - 0.145, ys - 0.25, xt + 0.145, ys + 0.25)
                pen.stubs.append((xt, ys - 0.105, yv, net))
            else:
                stub(pen, xt, yv, tr[net], net)
    if G in ("VSS", "VDD"):
        assert G == RAILNET[kind]
        yr = 0.0 if n else (B.VDD0 + B.VDD1) / 2
        pen.sq("v1", xg, ygc, 0.095)
        pen.box("m2", xg - 0.145, min(ygc, yr) - 0.145, xg + 0.145, max(ygc, yr) + 0.145)
        pen.via(1, xg, yr)
        pen.stubs.append((xg, min(ygc, yr), max(ygc, yr), G))
    else:
        stub(pen, xg, ygc, tr[G], G)
    return xg


def stub(pen, x, y, row, net):
    """Metal2 from a Via1 at (x, y) to the track row, with its Via2."""
    yt = pen.b.TY[row]
    lo, hi = min(y, yt), max(y, yt)
    if hi - lo < 0.3:                 # Metal2 minimum area (0.144 um2) on a short stub
        lo, hi = (lo - 0.3, hi) if yt < y else (lo, hi + 0.3)
    pen.via(1, x, y)
    pen.box("m2", x - 0.145, lo - 0.145, x + 0.145, hi + 0.145)
    pen.via(2, x, yt)
    pen.stubs.append((x, lo, hi, net))


def track(pen, row, xa, xb):
    pen.box("m3", min(xa, xb) - 0.2, pen.b.TY[row] - 0.15, max(xa, xb) + 0.2, pen.b.TY[row] + 0.15)


def riser(pen, x, ya, yb):
    pen.box("m4", x - 0.145, min(ya, yb) - 0.145, x + 0.145, max(ya, yb) + 0.145)


def inv(pen, x, a, y, wn, wp, tr):
    """Inverter column: nMOS under pMOS, gates and drains joined through their tracks."""
    mos(pen, "n", x, wn, 0.13, "VSS", y, a, tr)
    return mos(pen, "p", x, wp, 0.13, "VDD", y, a, tr)


def nand2(pen, x, a, b, y, nint, tr):
    """NAND2 0.8u/1.2u of the schematic (series nMOS 1u each) in two columns."""
    mos(pen, "n", x, 1.0, 0.13, nint, y, a, tr)
    mos(pen, "p", x, 1.2, 0.13, "VDD", y, a, tr)
    mos(pen, "n", x + 1.7, 1.0, 0.13, "VSS", nint, b, tr)
    mos(pen, "p", x + 1.7, 1.2, 0.13, "VDD", y, b, tr)


# ---- the loaded inverter (half of a delay cell) ----
# device columns: inverter, base switches (and tie-downs), then per unit its transmission gate
# (and tie-down). A unit's plate node leaves the nMOS on a short stub to the channel's lowest
# row (yv) and runs on Metal4 from there, through the pMOS drain's via stack, to its capacitor:
# it never runs beside the long 'out' stubs on Metal2, which couple it to the cell node.
def pitch(l):
    """Column pitch of a device of length l: its PCell, the gate contact beside its drain and
    the spacing to the next column's stubs."""
    return round(0.68 + l + 0.89, 2)


XINV = 0.5
XSBA = XINV + 1.7
XSBB = XSBA + pitch(size("bp_vcdl_half", "xsba")[1])
XPDA = XSBB + pitch(size("bp_vcdl_half", "xsbb")[1])
XPDB = XPDA + 1.7
# unit columns: transmission gate and (tie-down of y) in the main band; with a switched plate
# (SW) its tie-down and VCTRL switch in the tap band's nMOS row, under the unit (the tap slots sit
# between one half's last unit and the next half's first)
# (the VCTRL switch, 1 um long, has its gate contact on its own poly: 0.32 um to the next column)
UP = max(3.4, 1.7 + 0.68 + size("bp_vcdl_unit", "xsw")[1] + 0.32) if SW else (3.4 if TIE else 2.1)
XUC = [(XPDB + 1.7 if TIE else XSBB + pitch(size("bp_vcdl_half", "xsbb")[1])) + UP * i
       for i in range(len(UNITS))]
# the tap slot's eight columns (1.7 um pitch) start one unit pitch after the last unit's
# tap-band devices and end one column before the next half's first unit: the pitch of the halves
# is set by the slot, not by the main band
NTCOL = 8
XT0 = XUC[-1] + UP                               # the slot's first column, in the half's frame
WH = max(12.8, XUC[-1] + UP + (1.0 if SW else 0.6),
         round(XT0 + 1.7 * NTCOL - XUC[0], 2) if SW else 0)   # pitch of the halves
XU = [x + 0.66 for x in XUC]                     # the unit plates' risers (y)
XX = [x + 2.3 for x in XUC]                      # SW: the switched plates' risers (x)
XCAP = XU                                        # unit MIM centres
XOUT, XBA, XBB = 4.0, 1.2, (8.0 if TIE else 7.6)  # risers: out, base plates a and b
XTAP = XT0 - 0.5                                 # riser of a cell output to its tap slot
# capacitor rows above YC: out island, base caps, units of even index, units of odd index (on
# VSS sheets, or SW on plates of their own)
YBASE, YUA = 1.8, 8.2                            # bottoms of the base plates and first unit row
YUB = YUA + WUC + 3.79                           # second unit row: TopMetal1 1.64 um clear
YTOP = YUB + WUC + 2.82                          # top of the highest islands


def caps(pen, dummy):
    """Base section (two 4.9u MIMs, top plates = out) and the coarse units' MIMs. Each top plate
    reaches Metal5 through a TopMetal1 tab and a TopVia1 on its own Metal5 island outside the
    plate; Metal4 risers take the nets down to their tracks."""
    big = pcell("cmim", w="4.9u", l="4.9u")
    small = pcell("cmim", w="%gu" % WUC, l="%gu" % WUC)
    y0 = YC
    # out island below the base plates
    pen.box("m5", XOUT - 0.31, y0 - 0.1, XOUT + 0.31, y0 + 1.22)
    pen.box("tv1", XOUT - 0.21, y0 + 0.7, XOUT + 0.21, y0 + 1.12)
    pen.box("tm1", XOUT - 0.82, y0 + 0.28, XOUT + 0.82, y0 + 3.2)
    # base caps a and b (MIM at x 0.9 and 7.3), one TopMetal1 sheet over both
    pen.put(big, 0.9, y0 + YBASE + 0.6)
    pen.put(big, 7.3, y0 + YBASE + 0.6)
    pen.box("tm1", 1.46, y0 + YBASE + 1.16, 11.64, y0 + YBASE + 4.94)
    ends = [(XOUT, y0 + 0.045, "out"), (XBA, y0 + YBASE + 0.2, "xba"), (XBB, y0 + YBASE + 0.2, "xbb")]
    if not SW:
        # units on two VSS sheets (even and odd index), each with its islands above it
        for ys in (YUA, YUB):
            pen.box("m5", 0.0, y0 + ys, WH, y0 + ys + WUC + 1.2)
    for i, (xu, xc) in enumerate(zip(XU, XCAP)):
        ys = y0 + (YUB if i % 2 else YUA)                 # bottom of the unit's Metal5
        pen.put(small, xc - WUC / 2, ys + 0.6)
        yi = ys + WUC + 1.5                                 # its island, above the plate
        pen.box("m5", xu - 0.31, yi, xu + 0.31, yi + 1.32)
        pen.box("tv1", xu - 0.21, yi + 0.8, xu + 0.21, yi + 1.22)
        pen.box("tm1", xu - 0.82, ys + WUC - 0.2, xu + 0.82, yi + 1.64)
        ends.append((xu, yi + 0.145, "yv"))
        if SW:
            ends.append((XX[i], ys + 0.3, "x"))             # the switched plate, below its MIM
    if dummy:
        # a dummy's plates all join one VSS Metal5 area, shaped like a half's plates at its
        # edges: the base row only over the base section
        pen.box("m5", 0.3, y0 - 0.1, 12.8, y0 + YUA)
        pen.box("m5", 0.3, y0 + YUA, WH, y0 + YTOP)
        return
    for x, y, net in ends:
        yt = -TY[TRB["x"]] if net == "x" else TY[R[net]]   # x: from its tap-band track
        riser(pen, x, yt, y)
        if net != "x":
            pen.via(3, x, yt)
        pen.sq("v4", x, y, 0.095)


def half(cell, dummy=False):
    """A loaded inverter. dummy: every device shorted to its rail and every plate on VSS; the
    right dummy ("right") keeps its inverter live, on n4: it is the phantom of a next cell's
    input, with the same jumper and tracks as the cells' own inputs."""
    pen, tpen = Pen(cell), Pen(cell, flip=True)
    tr = R

    def N(net, kind):
        return RAILNET[kind] if dummy and not (dummy == "right" and net in ("in_", "out")) else net

    def dev(kind, x, sub, inst, S, D, G, tr, lift=(), p=pen, top=False):
        w, l = size(sub, inst)
        mos(p, kind, x, w, l, S, D, G, tr, lift, top)
    dev("n", XINV, "bp_vcdl_half", "xn", "VSS", N("out", "n"), N("in_", "n"), tr)
    dev("p", XINV, "bp_vcdl_half", "xp", "VDD", N("out", "p"), N("in_", "p"), tr)
    N = (lambda net, kind: RAILNET[kind]) if dummy else N
    dev("n", XSBA, "bp_vcdl_half", "xsba", "VSS", N("xba", "n"), N("vctrl", "n"), tr)
    dev("n", XSBB, "bp_vcdl_half", "xsbb", "VSS", N("xbb", "n"), N("vctrl", "n"), tr)
    if TIE:
        tre = dict(R, enb=R["enb_t"]) if SW else R
        dev("n", XPDA, "bp_vcdl_half", "xpda", "VSS", N("xba", "n"), N("enb", "n"), tre)
        dev("n", XPDB, "bp_vcdl_half", "xpdb", "VSS", N("xbb", "n"), N("enb", "n"), tre)
        if SW and dummy:
            # a dummy's tie-down gates (on VSS) reach as deep into the tap band as a half's do to
            # enb: the tap slot under the right dummy (T5) sees the same stubs as T1..T4
            for xg in (XPDA + 1.2, XPDB + 1.2):
                pen.box("m2", xg - 0.145, TY[R["enb_t"]] - 0.145, xg + 0.145, 0.0)
    for i, (xc, bit) in enumerate(zip(XUC, UNITS)):
        y, x, c, cb = "y%d" % i, "x%d" % i, "c%d" % bit, "c%db" % bit
        tr = dict(R, **{y: R["yv"]})
        dev("n", xc, "bp_vcdl_unit", "xtn", N("out", "n"), N(y, "n"), N(c, "n"), tr)
        dev("p", xc, "bp_vcdl_unit", "xtp", N("out", "p"), N(y, "p"), N(cb, "p"), tr, lift=(y,))
        if TIE:
            # y's tie-down takes cb from its own transmission gate's pMOS gate, on a short track
            # in the xba row (free along the units) and Metal2 up to that gate's contact; a stub
            # of its own to the cb bus would run the channel's height beside the next unit's out
            trj = dict(tr, **{cb: R["xba"]}) if not dummy else tr
            dev("n", xc + 1.7, "bp_vcdl_unit", "xpd", "VSS", N(y, "n"), N(cb, "n"), trj)
            if not dummy:
                track(pen, R["xba"], xc + 1.2, xc + 2.9)
                pen.via(2, xc + 1.2, TY[R["xba"]])
                pen.box("m2", xc + 1.2 - 0.145, TY[R["xba"]] - 0.145, xc + 1.2 + 0.145, YGP)
                pen.stubs.append((xc + 1.2, TY[R["xba"]], YGP, cb))
        if not dummy:
            track(pen, R["yv"], xc + 0.46, xc + (2.36 if TIE else 0.86))
        if SW and not dummy:
            # tap band: x's tie-down and VCTRL switch, x on a short track and up on Metal4
            trb = dict(TRB, **{x: TRB["x"]})
            dev("n", xc, "bp_vcdl_unit", "xpx", "VSS", x, "enb", trb, p=tpen)
            dev("n", xc + 1.7, "bp_vcdl_unit", "xsw", "VSS", x, "vctrl", trb, p=tpen, top=True)
            track(tpen, TRB["x"], xc + 0.66, xc + 1.7 + 0.53 + size("bp_vcdl_unit", "xsw")[1])
            tpen.via(3, XX[i], TY[TRB["x"]])
    pen.check()
    tpen.check()
    caps(pen, dummy)
    if dummy == "right":
        track(pen, R["out"], XINV + 0.46, XINV + 0.86)   # the phantom's output
    if dummy:
        return
    # local tracks; 'in' comes from the previous half through the Metal4 jumper at x = 0
    xg_inv = XINV + 0.81 - 0.15 + 0.54
    track(pen, R["in_"], -0.3, xg_inv)
    pen.via(3, 0.0, TY[R["in_"]])
    riser(pen, 0.0, TY[R["in_"]], TY[R["out"]])
    pen.via(3, 0.0, TY[R["out"]])
    track(pen, R["out"], XINV + 0.66, WH + 0.3)
    track(pen, R["xba"], XBA, (XPDA if TIE else XSBA) + 0.66)
    track(pen, R["xbb"], XSBB + 0.53 + size("bp_vcdl_half", "xsbb")[1], max(XBB, XPDB + 0.66 if TIE else 0))


# ---- tap slot: tap buffer and the phantom inverter, in the tap band's rows ----
# The buffer (bp_vcdl_tap): input inverter in -> x; true path x -> transmission gate (gates held
# on: nMOS gate on VDD, pMOS gate on VSS) -> y -> output inverter -> t; complement x -> inverter
# -> z -> output inverter -> tb; and two inverters cross-coupled between t and tb. Columns, from
# the cell output's riser: phantom, input inverter, gate, z inverter, t and tb output inverters,
# the cross-coupled pair. t and tb each hold one output inverter's and one pair inverter's drains
# and the other pair inverter's gates, on adjacent rows, and run 5.34 um each to their pins.
TAPSUB = subckt("bp_vcdl_tap")
assert sorted(t.split()[0] for t in TAPSUB.splitlines() if t.split() and t[0] == "x") == sorted(
    "xpa xna xtn xtp xpt xnt xpz xnz xpb xnb xpc1 xnc1 xpc2 xnc2".split()), "tap buffer changed"
TR_T = dict(hi=4, z=4, in_=5, y=5, x=6, ph=7, tb=7, lo=8, t=8, ro=4, lb=6)   # ro, lb: RING_OUT's
YLB = TAP.YGP + 0.6                # lb's Metal5 run along the tap band, over its pMOS row
XTC = [1.0 + 1.7 * i for i in range(NTCOL)]      # columns
XTIN = 0.5                         # the cell output's riser: the slot sits at its foot
XPIN_T = XTC[4] + 0.66 + 5.34      # T and TB pins: both tracks 5.34 um from their first drain
XPIN_TB = XTC[5] + 0.66 + 5.34
S_, D_, G_ = 0.15, 0.66, 1.2       # a column's source, drain and gate contact x


def tapslot(cell):
    pen = Pen(cell, band=TAP)
    w = lambda inst: size("bp_vcdl_tap", inst)[0]
    c = XTC
    inv(pen, c[0], "in_", "ph", 0.5, 1.2, TR_T)
    # input inverter; its pMOS source also feeds the gate's hi (VDD) track
    mos(pen, "n", c[1], w("xna"), 0.13, "VSS", "x", "in_", TR_T)
    mos(pen, "p", c[1], w("xpa"), 0.13, "VDD:hi", "x", "in_", TR_T)
    mos(pen, "n", c[2], w("xtn"), 0.13, "x", "y", "hi", TR_T)
    mos(pen, "p", c[2], w("xtp"), 0.13, "x", "y", "lo", TR_T)
    # z inverter; its nMOS source also feeds the gate's lo (VSS) track
    mos(pen, "n", c[3], w("xnz"), 0.13, "VSS:lo", "z", "x", TR_T)
    mos(pen, "p", c[3], w("xpz"), 0.13, "VDD", "z", "x", TR_T)
    inv(pen, c[4], "y", "t", w("xnt"), w("xpt"), TR_T)
    inv(pen, c[5], "z", "tb", w("xnb"), w("xpb"), TR_T)
    inv(pen, c[6], "t", "tb", w("xnc1"), w("xpc1"), TR_T)
    inv(pen, c[7], "tb", "t", w("xnc2"), w("xpc2"), TR_T)
    pen.check()
    track(pen, TR_T["in_"], XTIN, c[1] + G_)              # from the riser of the cell output
    track(pen, TR_T["ph"], c[0] + 0.46, c[0] + 0.86)
    track(pen, TR_T["hi"], c[1] + S_, c[2] + G_)
    track(pen, TR_T["lo"], c[2] + G_, c[3] + S_)
    track(pen, TR_T["x"], c[1] + D_, c[3] + G_)
    track(pen, TR_T["y"], c[2] + D_, c[4] + G_)
    track(pen, TR_T["z"], c[3] + D_, c[5] + G_)
    track(pen, TR_T["t"], c[4] + D_, XPIN_T)
    track(pen, TR_T["tb"], c[5] + D_, XPIN_TB)
    for x, row in ((XPIN_TB, TR_T["tb"]), (XPIN_T, TR_T["t"])):
        pen.via(3, x, TAP.TY[row])
        riser(pen, x, TAP.TY[row], TAP.YPIN)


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
    hc, dc, tc = ly.create_cell("bp_vcdl_half"), ly.create_cell("bp_vcdl_dummy"), ly.create_cell("bp_vcdl_tapslot")
    dr = ly.create_cell("bp_vcdl_dummy_r")
    half(hc)
    half(dc, dummy=True)
    half(dr, dummy="right")
    tapslot(tc)
    main, tap = Pen(top), Pen(top, flip=True, band=TAP)
    TT = TAP.TY
    S, D, G = 0.15, 0.66, 1.2

    # ---- left end (main band): ring select and mux, (enb), coarse-line buffers ----
    # the logic's own nets borrow rows that the halves and buses use only further right
    XL = 1.0
    ncol = 9 + (1 if TIE else 0) + 2 * NBITS
    col = [XL + 1.7 * i for i in range(ncol)]
    X0 = col[-1] + 2.5                     # left dummy
    XC = [X0 + WH * (1 + 2 * k) for k in range(5)]   # cell origins
    XEND = X0 + WH * 12                    # right end of the right dummy
    XE = 0.0
    tr = dict(R, RING=R["c0"], EN=R["c1"], TRIG=R["in_"], ns1=R["xba"], selb=R["out"], sel=R["c0b"],
              nm1=R["xbb"], m1=R["c1b"], lb=R["c0"], nm2=R["in_"], m2=R["xba"], nm3=R["xbb"], lin=R["out"])
    csel, cm1, cm2, cm3 = 0, 3, 5, 7
    nand2(main, col[csel], "RING", "EN", "selb", "ns1", tr)
    inv(main, col[csel + 2], "selb", "sel", 0.5, 1.2, tr)
    nand2(main, col[cm1], "TRIG", "selb", "m1", "nm1", tr)
    nand2(main, col[cm2], "lb", "sel", "m2", "nm2", tr)
    nand2(main, col[cm3], "m1", "m2", "lin", "nm3", tr)
    c = 9
    pins = [("RING", col[csel] + G), ("EN", col[csel + 1] + G), ("TRIG", col[cm1] + G)]
    if TIE:
        inv(main, col[c], "EN", "enb", 0.5, 1.2, tr)
        track(main, R["enb"], col[c] + D, X0 + 1.2 if SW else XEND - 0.6)   # SW: to its feed
        track(main, tr["EN"], col[csel + 1] + G, col[c] + G)
        c += 1
    for b in range(NBITS):
        tr["CS%d" % b] = R["yv"]
        inv(main, col[c], "CS%d" % b, "c%db" % b, 0.5, 1.2, tr)
        inv(main, col[c + 1], "c%db" % b, "c%d" % b, 0.5, 1.2, tr)
        track(main, R["c%db" % b], col[c] + D, XEND - 0.6)      # buses run the whole row
        track(main, R["c%d" % b], col[c + 1] + D, XEND - 0.6)
        pins.append(("CS%d" % b, col[c] + G))
        c += 2
    main.check()
    for name, xg in pins:                  # inputs: Metal4 pins at the bottom edge
        track(main, tr[name], xg, xg + 0.5)
        main.via(3, xg + 0.5, TY[tr[name]])
        riser(main, xg + 0.5, TY[tr[name]], -TAP.YPIN)
        main.text("m4", xg + 0.5, -TAP.YPIN + 0.15, name)
    track(main, tr["selb"], col[csel] + D, col[cm1 + 1] + G)
    track(main, tr["ns1"], col[csel] + S, col[csel + 1] + D)
    track(main, tr["sel"], col[csel + 2] + D, col[cm2 + 1] + G)
    track(main, tr["m1"], col[cm1] + D, col[cm3] + G)
    track(main, tr["nm1"], col[cm1] + S, col[cm1 + 1] + D)
    xlb = col[cm2] + 1.6
    track(main, tr["lb"], col[cm2] + G, xlb)
    track(main, tr["m2"], col[cm2] + D, col[cm3 + 1] + G)
    track(main, tr["nm2"], col[cm2] + S, col[cm2 + 1] + D)
    track(main, tr["nm3"], col[cm3] + S, col[cm3 + 1] + D)
    track(main, tr["lin"], col[cm3] + D, X0 + WH + 0.3)   # into C0's first half (its jumper)

    # ---- the row: dummy, ten halves, dummy ----
    for i in range(12):
        c = dc if i == 0 else dr if i == 11 else hc
        top.insert(db.DCellInstArray(c.cell_index(), db.DTrans(db.DVector(g(X0 + WH * i), 0))))
    # the VSS sheets under the units and the dummies' Metal5: taken down to the VSS rail at both
    # ends
    ytop = YC + YUB + WUC + 1.2
    main.box("m5", X0 - 0.6, YC + YUA, X0 + 0.5, ytop)
    main.box("m5", XEND - 0.5, YC + YUA, XEND + 0.6, ytop)
    for x in (X0 - 0.3, XEND + 0.3):
        main.via(4, x, YC + YUA + 2.0)
        riser(main, x, -0.15, YC + YUA + 2.0)
        main.via(3, x, -0.15, 0.2)
        main.via(2, x, -0.15, 0.2)
        main.via(1, x, -0.15, 0.2)

    # ---- tap band ----
    XS = [x + WH + XTAP - XTIN for x in XC]   # tap slots, under each cell's output riser
    for k in range(5):
        top.insert(db.DCellInstArray(tc.cell_index(), db.DTrans(db.DTrans.M0, db.DVector(g(XS[k]), 0))))
        xr = XS[k] + XTIN                # output of the cell's second half
        riser(main, xr, TY[R["out"]], -TT[TR_T["in_"]])
        main.via(3, xr, TY[R["out"]])
        tap.via(3, xr, TT[TR_T["in_"]])
        tap.text("m4", XS[k] + XPIN_T, TAP.YPIN - 0.15, "T%d" % (k + 1))
        tap.text("m4", XS[k] + XPIN_TB, TAP.YPIN - 0.15, "T%dB" % (k + 1))
    # C4: its phantom column drives lb (the loopback); RING_OUT right of its slot
    x4 = XS[4]
    xj = x4 + XTC[0] + D                  # on the drain stub, away from the T5/T5B risers
    tap.via(3, xj, TT[TR_T["ph"]])
    riser(tap, xj, TT[TR_T["ph"]], YLB)
    tap.via(4, xj, YLB)
    # n4 drives the right dummy's live inverter through a jumper and 'in' track as n0..n3 drive
    # the next cell's
    xd = X0 + 11 * WH
    track(main, R["in_"], xd - 0.3, xd + XINV + 1.2)
    main.via(3, xd, TY[R["in_"]])
    riser(main, xd, TY[R["in_"]], TY[R["out"]])
    main.via(3, xd, TY[R["out"]])
    xro = x4 + XPIN_TB + 1.5
    inv(tap, xro, "lb", "ro", 1.0, 2.4, TR_T)
    tap.check()
    # lb runs the row from C4's loopback inverter (a 0.5u/1.2u one) back to the mux: on Metal5,
    # which the tap band has to itself, for the least wire per um; Metal3 only at RING_OUT's gate
    yl = TT[TR_T["lb"]]
    tap.box("m5", xlb - 0.2, YLB - 0.15, xro + G + 0.8, YLB + 0.15)
    tap.box("m5", xro + G + 0.4, yl - 0.2, xro + G + 0.8, YLB + 0.15)
    track(tap, TR_T["lb"], xro + G, xro + G + 0.6)
    tap.via(3, xro + G + 0.6, yl, 0.2)               # 0.4 um pads: Metal4 minimum area
    tap.via(4, xro + G + 0.6, yl, 0.2)
    track(tap, TR_T["ro"], xro + D, xro + 3.0)
    tap.via(3, xro + 3.0, TT[TR_T["ro"]])
    riser(tap, xro + 3.0, TT[TR_T["ro"]], TAP.YPIN)
    tap.text("m4", xro + 3.0, TAP.YPIN - 0.15, "RING_OUT")
    # VCTRL's one bus, in the tap band: its pin at its left end, right of the VSS sheet's via stack
    track(tap, TRB["vctrl"], X0 + 0.4, XEND - 0.6)
    tap.text("m3", X0 + 0.4, TT[TRB["vctrl"]], "VCTRL")
    if SW:
        # enb's bus in the tap band, for the tie-downs there and the base tie-downs, fed from the
        # enb inverter in the left dummy
        xj = X0 + 1.2
        track(tap, TRB["enb"], X0 + 0.4, XEND - 0.6)
        main.via(3, xj, TY[R["enb"]])
        riser(main, xj, TY[R["enb"]], -TT[TRB["enb"]])
        tap.via(3, xj, TT[TRB["enb"]])
    # lb up to the mux
    riser(main, xlb, TY[tr["lb"]], -YLB)
    main.via(3, xlb, TY[tr["lb"]])
    tap.via(4, xlb, YLB)

    # ---- rails, wells, taps; the two VDD rails joined at both ends ----
    XR = max(XEND + 1.6, xro + 4.0)
    rails(main, XE, XR, True)
    rails(tap, XE, XR, False)
    for x in (XE + 0.4, XR - 0.4):
        main.via(1, x, (VDD0 + VDD1) / 2)
        tap.via(1, x, (TAP.VDD0 + TAP.VDD1) / 2)
        main.box("m2", x - 0.145, -(TAP.VDD0 + TAP.VDD1) / 2, x + 0.145, (VDD0 + VDD1) / 2)
    main.text("m1", XE + 0.3, 0.0, "VSS")
    main.text("m1", XE + 1.5, (VDD0 + VDD1) / 2, "VDD")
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
print("bp_vcdl: %.2f x %.2f um -> %s" % (b.width(), b.height(), OUT))

# bp_vcdl layout: the delay line core of bospulse drawn with the kit's PCells (SG13_dev).
#
# Run from the project root:
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/bp_vcdl.py
# Writes build/layout/bp_vcdl.gds (top cell bp_vcdl).
#
# Floor plan (um). Two device bands share one VSS rail at y = 0:
#   main band (y > 0): VSS rail, nMOS row, channel of Metal3 tracks, pMOS row, VDD rail; above it
#     the MIM capacitors of each loaded inverter. From the left: the mux, select and coarse-line
#     buffers, a dummy half, the ten halves of C0..C4 (all one cell, one orientation), a dummy half.
#   tap band (y < 0, the same band mirrored): one tap slot under each cell (tap buffer and
#     phantom), the loopback and RING_OUT; T/TB pins on Metal4 at the bottom edge.
# Wiring rules of the whole block: Metal1 inside devices and rails, Metal2 vertical stubs from a
# device terminal to its track, Metal3 horizontal tracks (the control buses VCTRL, CS.. run the
# whole row so that every cell sees them alike), Metal4 vertical risers between tracks, bands and
# capacitor plates, Metal5/TopMetal1 the MIM plates.
import os
import klayout.db as db

ROOT = os.getcwd()
OUT = os.path.join(ROOT, "build", "layout", "bp_vcdl.gds")

# The schematic drawn (spice/bp_vcdl.spice): the coarse bit of each unit of a loaded inverter,
# and whether the plates have tie-down nMOS (base plates on enb, unit plates on the unit's onb).
UNITS = [0, 1, 1]
TIE = False
NBITS = max(UNITS) + 1


def check_schematic():
    """Stop when the schematic has other units or ports than the constants above."""
    text = open(os.path.join(ROOT, "spice", "bp_vcdl.spice")).read().lower()
    half = text.split(".subckt bp_vcdl_half")[1].split(".ends")[0]
    bits = [int(line.split()[2][1:]) for line in half.splitlines() if line.strip().endswith("bp_vcdl_unit")]
    tie = " enb " in half.splitlines()[0] + " "
    if bits != UNITS or tie != TIE:
        raise SystemExit("spice/bp_vcdl.spice has units %s, tie-downs %s: set UNITS and TIE" % (bits, tie))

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
    """Draws into a cell in a frame shifted by (x0, y0) and, for the tap band, mirrored in y."""

    def __init__(self, cell, x0=0.0, y0=0.0, flip=False):
        self.c, self.x0, self.y0, self.f = cell, x0, y0, flip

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
        lo, hi = ("m%d" % n, "m%d" % (n + 1))
        self.sq(lo, x, y, pad)
        self.sq("v%d" % n, x, y, 0.095)
        self.sq(hi, x, y, pad)

    def text(self, lay, x, y, s):
        self.c.shapes(L[lay + "t"]).insert(db.DText(s, db.DTrans(db.DVector(g(self.x0 + x), g(self.Y(y))))))
        self.sq(lay + "p", x, y, 0.1)


# ---- band geometry (band frame: VSS rail centred on y = 0, devices above) ----
RAIL = 0.45          # VSS rail half height
YN = 0.95            # nMOS Activ bottom
YGN = 2.45           # nMOS gate contacts (0.5 above the widest nMOS, 1.0 um)
# main-band track rows, bottom up: nMOS-gate buses, the half's own nets, pMOS-gate buses (a
# column's nMOS stubs end below its pMOS stubs unless they share a net)
ROWS = ["vctrl"] + (["enb"] if TIE else []) + ["c%d" % b for b in range(NBITS)] + \
    ["in_", "xba", "xbb", "out"] + ["y%d" % i for i in range(len(UNITS))] + ["c%db" % b for b in range(NBITS)]
R = {net: i for i, net in enumerate(ROWS)}
NT = len(ROWS)       # channel tracks
TY = [2.95 + 0.6 * i for i in range(NT)]   # Metal3 track centres, 0.3 wide at 0.6 pitch
YGP = TY[-1] + 0.5   # pMOS gate contacts
YPT = YGP + 0.5 + 2.4                      # pMOS Activ top (the widest pMOS is 2.4 um)
VDD0, VDD1 = YPT + 0.8, YPT + 1.8          # VDD rail, holds the 1 um ntap1
NW0, NW1 = YGP + 0.1, VDD1 + 0.4           # NWell strip
YC = NW1 + 0.45      # bottom of the capacitor region
RAILNET = {"n": "VSS", "p": "VDD"}


def mos(pen, kind, x, w, l, S, D, G, tr):
    """One transistor with its origin at x. S, D, G: 'VSS'/'VDD' (to the rail) or a net whose
    track row is tr[net]. Returns the x of its gate contact."""
    wpc = 0.68 + l
    xs, xd = x + 0.15, x + wpc - 0.15
    xg = xd + 0.54
    n = kind == "n"
    dev = pcell("nmos" if n else "pmos", w="%gu" % w, l="%gu" % l, ng="1")
    ya = YN if n else YPT - w                 # Activ bottom
    pen.put(dev, x, ya)
    yend = YN + w if n else YPT - w           # strip end that faces the channel
    inward = -1 if n else 1                   # from that end into the device
    ygc = YGN if n else YGP
    # gate: poly from the gate end to a contact beside the drain
    pen.box("poly", x + 0.34, yend if n else yend - 0.18, x + 0.34 + l, ygc + (0.18 if not n else -0.18))
    pen.box("poly", x + 0.34, ygc - 0.18, xg + 0.18, ygc + 0.18)
    pen.sq("cont", xg, ygc, 0.08)
    pen.sq("m1", xg, ygc, 0.155)
    for net, xt in ((S, xs), (D, xd)):
        if net in ("VSS", "VDD"):
            assert net == RAILNET[kind]
            if n:
                pen.box("m1", xt - 0.08, RAIL - 0.05, xt + 0.08, YN + 0.1)
            else:
                pen.box("m1", xt - 0.08, YPT - 0.1, xt + 0.08, VDD0 + 0.05)
        else:
            yv = yend + inward * 0.145
            pen.box("m1", xt - 0.155, yend, xt + 0.155, yend + inward * 0.31)
            stub(pen, xt, yv, tr[net])
    if G in ("VSS", "VDD"):
        assert G == RAILNET[kind]
        yr = 0.0 if n else (VDD0 + VDD1) / 2
        pen.sq("v1", xg, ygc, 0.095)
        pen.box("m2", xg - 0.145, min(ygc, yr) - 0.145, xg + 0.145, max(ygc, yr) + 0.145)
        pen.via(1, xg, yr)
    else:
        stub(pen, xg, ygc, tr[G])
    return xg


def stub(pen, x, y, row):
    """Metal2 from a Via1 at (x, y) to the track row, with its Via2."""
    yt = TY[row]
    pen.via(1, x, y)
    pen.box("m2", x - 0.145, min(y, yt) - 0.145, x + 0.145, max(y, yt) + 0.145)
    pen.via(2, x, yt)


def track(pen, row, xa, xb):
    pen.box("m3", min(xa, xb) - 0.2, TY[row] - 0.15, max(xa, xb) + 0.2, TY[row] + 0.15)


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
# (and tie-down); 1.7 um a column, 1.97 for the 0.4 um switch
XINV, XSBA, XSBB = 0.5, 2.2, 3.9
XPDA, XPDB = 5.9, 7.6
XU0 = 9.3 if TIE else 5.9
XUC = [XU0 + (3.4 if TIE else 1.7) * i for i in range(len(UNITS))]
WH = max(12.8, XUC[-1] + (3.4 if TIE else 1.7) + 0.6)    # pitch of the halves
XU = [0.45 + 1.65 + 4.2 * i for i in range(len(UNITS))]   # unit capacitor centres
XOUT, XBA, XBB = 4.0, 1.2, 8.0                            # risers: out, base plates a and b
XTAP = WH - 1.3                                           # riser of a cell output to its tap slot


def caps(pen, dummy):
    """Base section (two 4.9u MIMs, top plates = out) and the coarse units (3.3u MIMs, bottom
    plates on the VSS Metal5 sheet). Each top plate reaches Metal5 through a TopMetal1 tab and a
    TopVia1 on its own Metal5 island outside the plate; Metal4 risers take the nets down."""
    big, small = pcell("cmim", w="4.9u", l="4.9u"), pcell("cmim", w="3.3u", l="3.3u")
    y0 = YC
    # out island below the base plates
    pen.box("m5", XOUT - 0.31, y0 - 0.1, XOUT + 0.31, y0 + 1.22)
    pen.box("tv1", XOUT - 0.21, y0 + 0.7, XOUT + 0.21, y0 + 1.12)
    pen.box("tm1", XOUT - 0.82, y0 + 0.28, XOUT + 0.82, y0 + 3.2)
    # base caps a and b (MIM at x 0.9 and 7.3), one TopMetal1 sheet over both
    pen.put(big, 0.9, y0 + 2.4)
    pen.put(big, 7.3, y0 + 2.4)
    pen.box("tm1", 1.46, y0 + 2.96, 11.64, y0 + 6.74)
    # unit caps on a VSS Metal5 sheet, islands above it
    pen.box("m5", 0.0, y0 + 8.2, WH, y0 + 12.7)
    for xu in XU:
        pen.put(small, xu - 1.65, y0 + 8.8)
        pen.box("m5", xu - 0.31, y0 + 13.0, xu + 0.31, y0 + 14.32)
        pen.box("tv1", xu - 0.21, y0 + 13.8, xu + 0.21, y0 + 14.22)
        pen.box("tm1", xu - 0.82, y0 + 11.5, xu + 0.82, y0 + 14.64)
    ends = [(XOUT, y0 + 0.045), (XBA, y0 + 2.0), (XBB, y0 + 2.0)] + [(xu, y0 + 13.145) for xu in XU]
    if dummy:
        # a dummy's plates all join the VSS sheet in one Metal5 area
        pen.box("m5", 0.3, y0 - 0.1, WH, y0 + 14.32)
    else:
        for (x, y), net in zip(ends, ["out", "xba", "xbb"] + ["y%d" % i for i in range(len(UNITS))]):
            row = R[net]
            riser(pen, x, TY[row], y)
            pen.via(3, x, TY[row])
            pen.sq("v4", x, y, 0.095)


def half(cell, dummy=False):
    pen = Pen(cell)
    tr = R
    def N(net, kind):
        return RAILNET[kind] if dummy else net
    mos(pen, "n", XINV, 0.6, 0.13, "VSS", N("out", "n"), N("in_", "n"), tr)
    mos(pen, "p", XINV, 1.5, 0.13, "VDD", N("out", "p"), N("in_", "p"), tr)
    mos(pen, "n", XSBA, 0.66, 0.13, "VSS", N("xba", "n"), N("vctrl", "n"), tr)
    mos(pen, "n", XSBB, 0.3, 0.4, "VSS", N("xbb", "n"), N("vctrl", "n"), tr)
    if TIE:
        mos(pen, "n", XPDA, 0.3, 0.13, "VSS", N("xba", "n"), N("enb", "n"), tr)
        mos(pen, "n", XPDB, 0.3, 0.13, "VSS", N("xbb", "n"), N("enb", "n"), tr)
    for i, (xc, bit) in enumerate(zip(XUC, UNITS)):
        mos(pen, "n", xc, 1.0, 0.13, N("out", "n"), N("y%d" % i, "n"), N("c%d" % bit, "n"), tr)
        mos(pen, "p", xc, 2.0, 0.13, N("out", "p"), N("y%d" % i, "p"), N("c%db" % bit, "p"), tr)
        if TIE:
            mos(pen, "n", xc + 1.7, 0.3, 0.13, "VSS", N("y%d" % i, "n"), N("c%db" % bit, "n"), tr)
    caps(pen, dummy)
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
    track(pen, R["xbb"], XSBB + 0.93, max(XBB, XPDB + 0.66 if TIE else 0))
    for i, (xc, xu) in enumerate(zip(XUC, XU)):
        ends = [xc + 0.66, xu] + ([xc + 1.7 + 0.66] if TIE else [])
        track(pen, R["y%d" % i], min(ends), max(ends))


# ---- tap slot: tap buffer (complement then true) and the phantom inverter ----
TR_T = dict(in_=0, tb=1, t=2, ph=3, lb=5, ro=6)
XT1, XT2, XPH = 1.0, 3.0, 5.0
XPIN_TB, XPIN_T = 7.0, 9.0        # TB and T pins: both nets' tracks run 5.34 um to their pins
YPIN = VDD1 + 1.0                  # band-frame y of the pin ends (the block's bottom edge)


def tapslot(cell):
    pen = Pen(cell)
    inv(pen, XT1, "in_", "tb", 0.5, 1.2, TR_T)
    inv(pen, XT2, "tb", "t", 1.0, 2.4, TR_T)
    inv(pen, XPH, "in_", "ph", 0.5, 1.2, TR_T)
    track(pen, TR_T["in_"], XT1 + 1.2, 2 * WH - 0.2)     # to the riser from the cell output
    track(pen, TR_T["tb"], XT1 + 0.66, XPIN_TB)
    track(pen, TR_T["t"], XT2 + 0.66, XPIN_T)
    track(pen, TR_T["ph"], XPH + 0.46, XPH + 0.86)
    for x, row in ((XPIN_TB, TR_T["tb"]), (XPIN_T, TR_T["t"])):
        pen.via(3, x, TY[row])
        riser(pen, x, TY[row], YPIN)


def rails(pen, xa, xb, taps):
    pen.box("m1", xa, -RAIL, xb, RAIL)
    pen.box("m1", xa, VDD0, xb, VDD1)
    pen.box("nwell", xa, NW0, xb, NW1)
    x = xa + 0.6
    while x + 1.2 < xb:
        if taps:
            pen.put(pcell("ptap1", w="0.78u", l="0.78u"), x, -0.39)
        pen.put(pcell("ntap1", w="1u", l="1u"), x, VDD0)
        x += 6.4


def build():
    top = ly.create_cell("bp_vcdl")
    hc, dc, tc = ly.create_cell("bp_vcdl_half"), ly.create_cell("bp_vcdl_dummy"), ly.create_cell("bp_vcdl_tapslot")
    half(hc)
    half(dc, dummy=True)
    tapslot(tc)
    main, tap = Pen(top), Pen(top, flip=True)

    # ---- left end: coarse-line buffers, (enb), ring select, mux (main band) ----
    # logic nets borrow rows that the halves use only further right
    XL = 1.0
    ncol = 2 * NBITS + (1 if TIE else 0) + 9
    col = [XL + 1.7 * i for i in range(ncol)]
    X0 = col[-1] + 2.5                     # left dummy
    XC = [X0 + WH * (1 + 2 * k) for k in range(5)]   # cell origins
    XEND = X0 + WH * 12                    # right end of the right dummy
    tr = dict(R, EN=R["in_"], RING=R["xba"], TRIG=R["xbb"], selb=R["y0"], ns1=R["out"], sel=R["y1"],
              m1=R["y2"], nm1=R["in_"], lb=R["xba"], m2=R["xbb"], nm2=R["in_"], lin=R["out"], nm3=R["xba"])
    S, D, G = 0.15, 0.66, 1.2
    ports = []
    for b in range(NBITS):
        tr["CS%d" % b] = R["c%d" % b]
        inv(main, col[2 * b], "CS%d" % b, "c%db" % b, 0.5, 1.2, tr)
        inv(main, col[2 * b + 1], "c%db" % b, "c%d" % b, 0.5, 1.2, tr)
        ports.append(("CS%d" % b, col[2 * b] + G))
        track(main, R["c%db" % b], col[2 * b] + D, XEND)      # buses run the whole row
        track(main, R["c%d" % b], col[2 * b + 1] + D, XEND)
    c = 2 * NBITS
    if TIE:
        inv(main, col[c], "EN", "enb", 0.5, 1.2, tr)
        track(main, R["enb"], col[c] + D, XEND)
        c += 1
    csel, cm1, cm2, cm3 = c, c + 3, c + 5, c + 7
    nand2(main, col[csel], "RING", "EN", "selb", "ns1", tr)
    inv(main, col[csel + 2], "selb", "sel", 0.5, 1.2, tr)
    nand2(main, col[cm1], "TRIG", "selb", "m1", "nm1", tr)
    nand2(main, col[cm2], "lb", "sel", "m2", "nm2", tr)
    nand2(main, col[cm3], "m1", "m2", "lin", "nm3", tr)
    XE = 0.0
    ports += [("RING", col[csel] + G), ("EN", col[csel + 1] + G), ("TRIG", col[cm1] + G)]
    for name, xg in ports:
        track(main, tr[name], XE + 0.2, xg)
        main.text("m3", XE + 0.2, TY[tr[name]], name)
    track(main, R["vctrl"], XE + 0.2, XEND)
    main.text("m3", XE + 0.2, TY[R["vctrl"]], "VCTRL")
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
        c = dc if i in (0, 11) else hc
        top.insert(db.DCellInstArray(c.cell_index(), db.DTrans(db.DVector(g(X0 + WH * i), 0))))
    # VSS sheet under the units: both ends, down to the VSS rail
    main.box("m5", X0 - 0.6, YC + 8.2, X0, YC + 12.7)
    main.box("m5", XEND, YC + 8.2, XEND + 0.6, YC + 12.7)
    for x in (X0 - 0.3, XEND + 0.3):
        main.via(4, x, YC + 10.0)
        riser(main, x, 0.0, YC + 10.0)
        main.via(3, x, 0.0, 0.2)
        main.via(2, x, 0.0, 0.2)
        main.via(1, x, 0.0, 0.2)

    # ---- tap band ----
    for k in range(5):
        top.insert(db.DCellInstArray(tc.cell_index(), db.DTrans(db.DTrans.M0, db.DVector(g(XC[k]), 0))))
        xr = XC[k] + WH + XTAP           # output of the cell's second half
        riser(main, xr, TY[R["out"]], -TY[TR_T["in_"]])
        main.via(3, xr, TY[R["out"]])
        tap.via(3, xr, TY[TR_T["in_"]])
        tap.text("m4", XC[k] + XPIN_T, YPIN - 0.15, "T%d" % (k + 1))
        tap.text("m4", XC[k] + XPIN_TB, YPIN - 0.15, "T%dB" % (k + 1))
    # C4: its phantom column drives lb (the loopback); a cell-input phantom and RING_OUT follow
    x4 = XC[4]
    xj = x4 + XPH + 0.66                  # on the drain stub, away from the T5/T5B risers
    track(tap, TR_T["ph"], xj, x4 + XPH + 0.66)
    tap.via(3, xj, TY[TR_T["ph"]])
    riser(tap, xj, TY[TR_T["ph"]], TY[TR_T["lb"]])
    tap.via(3, xj, TY[TR_T["lb"]])
    # n4 gets the wire of a next cell's input (jumper and 'in' track) as n0..n3 have
    xd = X0 + 11 * WH
    track(main, R["in_"], xd - 0.3, xd + XINV + 1.2)
    main.via(3, xd, TY[R["in_"]])
    riser(main, xd, TY[R["in_"]], TY[R["out"]])
    main.via(3, xd, TY[R["out"]])
    xph4, xro = x4 + 2 * WH + 0.6, x4 + 2 * WH + 2.6
    inv(tap, xph4, "in_", "ph", 0.6, 1.5, TR_T)
    track(tap, TR_T["in_"], x4 + 2 * WH - 0.2, xph4 + G)
    track(tap, TR_T["ph"], xph4 + D - 0.2, xph4 + D + 0.2)
    inv(tap, xro, "lb", "ro", 1.0, 2.4, TR_T)
    track(tap, TR_T["lb"], xlb, xro + G)
    track(tap, TR_T["ro"], xro + D, xro + 3.0)
    tap.via(3, xro + 3.0, TY[TR_T["ro"]])
    riser(tap, xro + 3.0, TY[TR_T["ro"]], YPIN)
    tap.text("m4", xro + 3.0, YPIN - 0.15, "RING_OUT")
    # lb up to the mux
    riser(main, xlb, TY[tr["lb"]], -TY[TR_T["lb"]])
    main.via(3, xlb, TY[tr["lb"]])
    tap.via(3, xlb, TY[TR_T["lb"]])

    # ---- rails, wells, taps; the two VDD rails joined at both ends ----
    XR = max(XEND + 1.6, xro + 4.0)
    rails(main, XE, XR, True)
    rails(tap, XE, XR, False)
    for x in (XE + 0.4, XR - 0.4):
        main.via(1, x, (VDD0 + VDD1) / 2)
        tap.via(1, x, (VDD0 + VDD1) / 2)
        main.box("m2", x - 0.145, -(VDD0 + VDD1) / 2, x + 0.145, (VDD0 + VDD1) / 2)
    main.text("m1", XE + 0.3, 0.0, "VSS")
    main.text("m1", XE + 1.5, (VDD0 + VDD1) / 2, "VDD")
    return top


check_schematic()
top = build()
os.makedirs(os.path.dirname(OUT), exist_ok=True)
ly.write(OUT)
b = top.dbbox()
print("bp_vcdl: %.2f x %.2f um -> %s" % (b.width(), b.height(), OUT))

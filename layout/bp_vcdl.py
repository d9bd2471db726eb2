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

# Units per coarse bit of one loaded inverter: unit i is switched by bit UNITS[i].
UNITS = [0, 1, 1]
NBITS = max(UNITS) + 1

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
NT = 14              # channel tracks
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
WH = 12.8            # pitch of the halves
# main-band track rows: buses first (whole row), then the half's own nets
R = dict(vctrl=0, in_=3, xba=4, xbb=5, out=6, c0b=10)
for b in range(NBITS):
    R["c%d" % b] = 1 + b
    R["c%db" % b] = 10 + b
YROWS = [7 + i for i in range(len(UNITS))]
XU = [0.45 + 1.65 + 4.2 * i for i in range(len(UNITS))]   # unit capacitor centres
XOUT, XBA, XBB = 4.0, 1.2, 8.0                            # risers: out, base plates a and b
XTAP = 11.5                                               # riser of a cell output to its tap slot
# device columns: inverter; base switches; units (transmission gates)
XINV, XSBA, XSBB = 0.5, 2.2, 3.9
XUC = [5.9 + 1.7 * i for i in range(len(UNITS))]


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
            row = R[net] if net in R else YROWS[int(net[1:])]
            riser(pen, x, TY[row], y)
            pen.via(3, x, TY[row])
            pen.sq("v4", x, y, 0.095)


def half(cell, dummy=False):
    pen = Pen(cell)
    tr = dict(R)
    tr.update({"y%d" % i: r for i, r in enumerate(YROWS)})
    def N(net, kind):
        return RAILNET[kind] if dummy else net
    mos(pen, "n", XINV, 0.6, 0.13, "VSS", N("out", "n"), N("in_", "n"), tr)
    mos(pen, "p", XINV, 1.5, 0.13, "VDD", N("out", "p"), N("in_", "p"), tr)
    mos(pen, "n", XSBA, 0.66, 0.13, "VSS", N("xba", "n"), N("vctrl", "n"), tr)
    mos(pen, "n", XSBB, 0.3, 0.4, "VSS", N("xbb", "n"), N("vctrl", "n"), tr)
    for i, (xc, bit) in enumerate(zip(XUC, UNITS)):
        mos(pen, "n", xc, 1.0, 0.13, N("out", "n"), N("y%d" % i, "n"), N("c%d" % bit, "n"), tr)
        mos(pen, "p", xc, 2.0, 0.13, N("out", "p"), N("y%d" % i, "p"), N("c%db" % bit, "p"), tr)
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
    track(pen, R["xba"], XBA, XSBA + 0.66)
    track(pen, R["xbb"], XSBB + 0.93, XBB)
    for i, (xc, xu) in enumerate(zip(XUC, XU)):
        track(pen, YROWS[i], xc + 0.66, xu)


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

    # ---- left end: coarse-line buffers, ring select, mux (main band) ----
    XL = 1.0
    col = [XL + 1.7 * i for i in range(13)]
    tr = dict(R, CS0=1, CS1=2, RING=3, EN=4, TRIG=5, selb=7, ns1=6, sel=8, m1=9, nm1=3,
              lb=4, m2=5, nm2=3, lin=6, nm3=4)
    if NBITS > 2:
        raise SystemExit("draw the CS2 buffers before a third coarse bit")
    inv(main, col[0], "CS0", "c0b", 0.5, 1.2, tr)
    inv(main, col[1], "c0b", "c0", 0.5, 1.2, tr)
    inv(main, col[2], "CS1", "c1b", 0.5, 1.2, tr)
    inv(main, col[3], "c1b", "c1", 0.5, 1.2, tr)
    nand2(main, col[4], "RING", "EN", "selb", "ns1", tr)
    inv(main, col[6], "selb", "sel", 0.5, 1.2, tr)
    nand2(main, col[7], "TRIG", "selb", "m1", "nm1", tr)
    nand2(main, col[9], "lb", "sel", "m2", "nm2", tr)
    nand2(main, col[11], "m1", "m2", "lin", "nm3", tr)
    S, D, G = 0.15, 0.66, 1.2
    X0 = col[12] + 2.5                     # left dummy
    XC = [X0 + WH * (1 + 2 * k) for k in range(5)]   # cell origins
    XEND = X0 + WH * 12                    # right end of the right dummy
    XE = 0.0
    for name, row, xg in (("CS0", 1, col[0] + G), ("CS1", 2, col[2] + G), ("RING", 3, col[4] + G),
                          ("EN", 4, col[5] + G), ("TRIG", 5, col[7] + G)):
        track(main, row, XE + 0.2, xg)
        main.text("m3", XE + 0.2, TY[row], name)
    track(main, R["vctrl"], XE + 0.2, XEND)
    main.text("m3", XE + 0.2, TY[R["vctrl"]], "VCTRL")
    for b, (xb, xt) in enumerate(((col[0], col[1]), (col[2], col[3]))):
        track(main, R["c%db" % b], xb + D, XEND)
        track(main, R["c%d" % b], xt + D, XEND)
    track(main, tr["selb"], col[4] + D, col[8] + G)
    track(main, tr["ns1"], col[4] + S, col[5] + D)
    track(main, tr["sel"], col[6] + D, col[10] + G)
    track(main, tr["m1"], col[7] + D, col[11] + G)
    track(main, tr["nm1"], col[7] + S, col[8] + D)
    xlb = col[9] + 1.6
    track(main, tr["lb"], col[9] + G, xlb)
    track(main, tr["m2"], col[9] + D, col[12] + G)
    track(main, tr["nm2"], col[9] + S, col[10] + D)
    track(main, tr["nm3"], col[11] + S, col[12] + D)
    track(main, tr["lin"], col[11] + D, X0 + WH + 0.3)   # into C0's first half (its jumper)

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
    track(tap, TR_T["ph"], x4 + XPH + 0.66, x4 + XPH + 1.3)
    tap.via(3, x4 + XPH + 1.3, TY[TR_T["ph"]])
    riser(tap, x4 + XPH + 1.3, TY[TR_T["ph"]], TY[TR_T["lb"]])
    tap.via(3, x4 + XPH + 1.3, TY[TR_T["lb"]])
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


top = build()
os.makedirs(os.path.dirname(OUT), exist_ok=True)
ly.write(OUT)
b = top.dbbox()
print("bp_vcdl: %.2f x %.2f um -> %s" % (b.width(), b.height(), OUT))

#!/usr/bin/env python3
"""Wavelet measurement for bospulse: centre frequency, -10 dB bandwidth, Vpp and polarity.

    python3 meas/pulse.py FILE [--col K] [--from T0] [--to T1]
    python3 meas/pulse.py FILE [--col K] --burst T_FIRST PERIOD N [--good F0MIN F0MAX VPPMIN VPPMAX BWMIN]
    python3 meas/pulse.py FILE [--col K] --wake T_EN PERIOD N [--ref T_REF M]

FILE is ngspice `wrdata` text: whitespace-separated numbers, one (time, value) column pair
per saved vector, so k vectors give 2k columns; --col K picks the K-th vector (0 = first).
Every pair holds the same times (wr_singlescale and wr_vecnames headers are not read).
Times are in seconds, values in volts; --from/--to/--burst/--wake/--ref take seconds.

One wavelet in a window [T0, T1]:
  - the ngspice points are linearly resampled onto a uniform 1 ps grid;
  - the window's median is removed as baseline, the record is zero-padded so that the bins
    are at most 0.5 MHz apart, and the energy spectrum |X(f)|^2 is taken;
  - from the spectrum's peak the band walks down each side to the first bin at or below
    -10 dB; the crossing is interpolated linearly on the dB curve; the band is the
    contiguous one around the peak. A spectrum that peaks at DC, or that stays within 10 dB
    of its peak down to DC or up to the grid's Nyquist frequency, is an error;
  - f0 = midpoint of the band, bw10 = its width, Vpp = max - min of the samples in the
    window, polarity = 1 when the most negative sample comes before the most positive one
    (the order of lobes -1, +1 in the nominal +0.26, -1, +1, -0.26), else -1.
  - lobes: the baseline-free record x is cut at its zero crossings into segments of one sign;
    a segment's area is the integral of x over it. The main pair is the two adjacent segments
    whose summed |area| is largest (the -1, +1 lobes); lobe 2 and lobe 3 are that pair, lobe 1
    the segment just before it and lobe 4 the segment just after it. The wavelet is lobes 1 to
    4; the DC block's slow tail after lobe 4 is not part of it (over a long window the port's
    integral is zero by construction, whatever the wavelet). lobeK_frac = |area of lobe K| over
    the largest |area| of the four. Where the window holds no segment before (after) the main
    pair, lobe 1 (lobe 4) is missing: its area is 0 and the wavelet starts (ends) at the pair.
  - net_area_frac = integral of x over lobes 1 to 4 (signed) over the integral of its positive
    part there; 0 for a zero-mean wavelet.
  - mask_margin_db: the IEEE 802.15.4 HRP UWB channel-0 transmit mask (IEEE Std 802.15.4, HRP
    UWB PHY, "Transmit power spectral density mask", Tp = 2.00 ns), relative to the energy
    spectrum's own peak: at most -10 dBr for 0.65/Tp <= |f - 499.2 MHz| < 0.8/Tp and -18 dBr
    for |f - 499.2 MHz| >= 0.8/Tp. The margin is min(mask - spectrum) over every bin from DC
    to 4 GHz with |f - 499.2 MHz| >= 0.65/Tp (325 MHz), i.e. 0 to 174.2 MHz and 824.2 MHz to
    4 GHz; negative where the spectrum is over the mask.

Burst: window k is [T_FIRST + k*PERIOD, T_FIRST + (k+1)*PERIOD), k = 0..N-1. Each window is
measured as above; with --good, a wavelet counts when its polarity is 1 and f0, Vpp and bw10
are inside the limits; f0_worst_mhz is the f0 farthest from the middle of [F0MIN, F0MAX]
(on a tie, the higher one).

Wake: the contiguous windows are as in burst with T_FIRST = T_EN (window k is [T_EN + k*PERIOD,
T_EN + (k+1)*PERIOD), k = 0..N-1). The reference windows are M more windows of the same PERIOD
from T_REF (window j is [T_REF + j*PERIOD, T_REF + (j+1)*PERIOD), j = 0..M-1, M >= 2), at or
after the end of the contiguous ones; without --ref they are the last two contiguous windows
(M = 2, T_REF = T_EN + (N-2)*PERIOD, and N >= 3). The settled reference is the mean Vpp and the
mean f0 of the last two reference windows. A window is settled when its Vpp is within 10 % of
the settled Vpp and its f0 within 25 MHz of the settled f0; a window below 10 % of the settled
Vpp, or whose spectrum has no -10 dB band, is not settled. Every reference window must be
settled, and so must the last contiguous window. settle_ns is the time from T_EN to the start
of the first contiguous window from which every later contiguous window is settled.
early_frac = the largest Vpp of the contiguous windows before that one over the settled Vpp (0
when window 0 is settled). The table lists the contiguous windows as k = 0..N-1 and the
reference windows (with --ref) as r0..r(M-1).

Exit code 0 with the figures on stdout; on any failure (missing, empty, truncated or garbled
file, NaN, wrong column count, column out of range, short or flat window, a spectrum with no
-10 dB band; in wake, a reference window that is flat, has no -10 dB band or is not settled,
a last contiguous window that is not settled, reference windows that start before the
contiguous ones end) exit code 2, one line on stderr starting "pulse.py:", and no figure on
stdout.
"""
import argparse
import re
import sys

import numpy as np

DT = 1e-12          # resampling grid, s: 1000 points per ns, far above the wavelet's 2 GHz content
DF_MAX = 0.5e6      # largest bin spacing after zero-padding, Hz (0.1 % of 499.2 MHz)
MIN_POINTS = 50     # fewest ngspice points in a window
MIN_SPAN = 3e-9     # shortest window, s (a four-lobe wavelet lasts about 4 ns)
FLAT_V = 1e-3       # a window with Vpp below this holds no wavelet, V
T_TOL = 1e-12       # a window may reach this far past the first or last time point, s
WAKE_VPP = 0.10     # wake: relative Vpp band around the settled Vpp
WAKE_F0 = 25e6      # wake: f0 band around the settled f0, Hz
MASK_FC = 499.2e6   # channel 0 centre, Hz (IEEE Std 802.15.4 HRP UWB)
MASK_TP = 2.00e-9   # channel-0 pulse duration Tp, s
MASK = ((0.65 / MASK_TP, -10.0), (0.8 / MASK_TP, -18.0))   # (|f - fc| from, limit dBr)
MASK_FMAX = 4e9     # highest frequency the margin looks at, Hz

_CHARS = re.compile(r"[^0-9eE+\-.\s]")
_NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?$")


class MeasError(Exception):
    """A measurement that cannot be made; the command line reports it and exits 2."""


# ----------------------------------------------------------------------------------------
# Input


def _bad_token(tok):
    if tok.lower().lstrip("+-") in ("nan", "inf", "infinity"):
        return f"'{tok}' is not a finite number"
    return f"non-numeric '{tok}'"


def read_wrdata(path):
    """Return the file's numbers as an (n_lines, n_columns) array, or raise MeasError."""
    try:
        with open(path, "rb") as fh:
            raw = fh.read()
    except FileNotFoundError:
        raise MeasError(f"{path}: no such file")
    except OSError as exc:
        raise MeasError(f"{path}: cannot read ({exc.strerror})")
    try:
        text = raw.decode("ascii")
    except UnicodeDecodeError:
        raise MeasError(f"{path}: not a text file")
    if not text.strip():
        raise MeasError(f"{path}: empty file")
    if not text.endswith("\n"):
        raise MeasError(f"{path}: truncated (last line {text.count(chr(10)) + 1} has no end of line)")
    lines = text[:-1].split("\n")
    ncol = None
    for i, line in enumerate(lines, 1):
        toks = line.split()
        if not toks:
            raise MeasError(f"{path}: line {i} is blank (more than one sweep in the file?)")
        if ncol is None:
            ncol = len(toks)
            if ncol % 2:
                raise MeasError(f"{path}: line {i} has {ncol} columns, not (time, value) pairs")
        elif len(toks) != ncol:
            raise MeasError(f"{path}: line {i} has {len(toks)} columns, line 1 has {ncol}")
    bad = _CHARS.search(text)
    if bad:
        i = text.count("\n", 0, bad.start()) + 1
        tok = next(t for t in lines[i - 1].split() if _CHARS.search(t))
        hint = " (a header line, as wr_vecnames writes, is not read)" if i == 1 else ""
        raise MeasError(f"{path}: line {i}: {_bad_token(tok)}{hint}")
    try:
        data = np.array(text.split(), dtype=np.float64)
    except ValueError:
        for i, line in enumerate(lines, 1):
            for tok in line.split():
                if not _NUMBER.match(tok):
                    raise MeasError(f"{path}: line {i}: {_bad_token(tok)}")
        raise MeasError(f"{path}: unreadable numbers")
    if not np.all(np.isfinite(data)):
        k = int(np.argmin(np.isfinite(data)))
        raise MeasError(f"{path}: line {k // ncol + 1}: value out of range")
    data = data.reshape(len(lines), ncol)
    for j in range(2, ncol, 2):
        if not np.array_equal(data[:, j], data[:, 0]):
            i = int(np.argmax(data[:, j] != data[:, 0])) + 1
            raise MeasError(f"{path}: line {i}: column {j + 1} is not the time of column 1 "
                            f"(the file must hold one (time, value) pair per vector)")
    return data


def load(path, col=0):
    """Return (t, v) of vector `col` of a wrdata file, times increasing, duplicates dropped."""
    data = read_wrdata(path)
    nvec = data.shape[1] // 2
    if not 0 <= col < nvec:
        raise MeasError(f"{path}: column {col} out of range (the file holds {nvec} vector(s), 0..{nvec - 1})")
    t, v = data[:, 2 * col], data[:, 2 * col + 1]
    dt = np.diff(t)
    if np.any(dt < 0):
        i = int(np.argmax(dt < 0)) + 2
        raise MeasError(f"{path}: line {i}: time goes backwards")
    keep = np.append(dt > 0, True)   # of equal times, keep the last point
    return t[keep], v[keep]


# ----------------------------------------------------------------------------------------
# One window


def _cut(t, v, a, b, closed):
    """Samples of the window [a, b] (closed) or [a, b): uniform grid and the Vpp of the raw points."""
    if a < t[0] - T_TOL or b > t[-1] + T_TOL:
        raise MeasError(f"window {a:.4g} to {b:.4g} s reaches outside the data ({t[0]:.4g} to {t[-1]:.4g} s)")
    a, b = max(a, t[0]), min(b, t[-1])
    if b - a < MIN_SPAN * (1 - 1e-9):
        raise MeasError(f"window {a:.4g} to {b:.4g} s is shorter than {MIN_SPAN * 1e9:g} ns")
    inside = (t >= a) & ((t <= b) if closed else (t < b))
    n_raw = int(np.count_nonzero(inside))
    if n_raw < MIN_POINTS:
        raise MeasError(f"window {a:.4g} to {b:.4g} s holds {n_raw} points, fewer than {MIN_POINTS}")
    n = int(np.floor((b - a) / DT * (1 + 1e-12))) + (1 if closed else 0)
    n = max(n, 1)
    x = np.interp(a + DT * np.arange(n), t, v)
    vals = np.concatenate([x, v[inside]])
    vpp = float(vals.max() - vals.min())
    return x, vpp


def spectrum(x, dt=DT):
    """Energy spectrum |X(f)|^2 of x, baseline (median) removed, and its bin spacing in Hz."""
    x = x - np.median(x)
    nfft = 1 << int(np.ceil(np.log2(max(len(x), 1.0 / (dt * DF_MAX)))))
    return np.abs(np.fft.rfft(x, nfft)) ** 2, 1.0 / (nfft * dt)


def band(x, dt=DT):
    """-10 dB band (f_lo, f_hi) in Hz of the energy spectrum of x, baseline removed first."""
    e, df = spectrum(x, dt)
    p = int(np.argmax(e))
    if e[p] <= 0:
        raise MeasError("the window's spectrum is empty")
    if p == 0:
        raise MeasError("the energy spectrum peaks at DC: no band-pass wavelet in the window")
    db = 10 * np.log10(np.maximum(e / e[p], 1e-30))
    below = db <= -10
    lo = np.flatnonzero(below[:p])
    if lo.size == 0:
        raise MeasError(f"the energy spectrum stays within 10 dB of its peak ({p * df / 1e6:.1f} MHz) down to DC")
    hi = np.flatnonzero(below[p + 1:])
    if hi.size == 0:
        raise MeasError(f"the energy spectrum stays within 10 dB of its peak ({p * df / 1e6:.1f} MHz) up to {len(e) * df / 1e9:.0f} GHz")
    i, j = lo[-1], hi[0] + p + 1
    # i is at or below -10 dB and i+1 above; j is at or below and j-1 above
    f_lo = (i + (-10 - db[i]) / (db[i + 1] - db[i])) * df
    f_hi = (j - 1 + (-10 - db[j - 1]) / (db[j] - db[j - 1])) * df
    return float(f_lo), float(f_hi)


def mask_margin(x, dt=DT):
    """Smallest margin in dB of the energy spectrum (relative to its peak) to the channel-0
    transmit mask, over 0..MASK_FMAX outside |f - 499.2 MHz| < 0.65/Tp."""
    e, df = spectrum(x, dt)
    if e.max() <= 0:
        raise MeasError("the window's spectrum is empty")
    f = np.arange(len(e)) * df
    db = 10 * np.log10(np.maximum(e / e.max(), 1e-30))
    limit = np.full(len(e), np.nan)
    for off, lim in MASK:
        limit[np.abs(f - MASK_FC) >= off] = lim
    use = np.isfinite(limit) & (f <= MASK_FMAX)
    return float(np.min(limit[use] - db[use]))


def lobes(x, dt=DT):
    """Signed areas (V s) of lobes 1..4 (0 for a missing one) and the wavelet's first and
    past-the-end sample indices."""
    x = x - np.median(x)
    s = np.sign(x)
    nz = np.flatnonzero(s)
    if nz.size == 0:
        raise MeasError("no lobes: the window is flat")
    s = s[nz[np.maximum(np.searchsorted(nz, np.arange(len(x)), side="right") - 1, 0)]]  # zeros take the sign before
    cut = np.flatnonzero(np.diff(s)) + 1
    starts = np.concatenate([[0], cut])
    ends = np.concatenate([cut, [len(x)]])
    areas = np.array([x[a:b].sum() * dt for a, b in zip(starts, ends)])
    if len(areas) < 2:
        raise MeasError("no lobes: the window never changes sign")
    pair = int(np.argmax(np.abs(areas[:-1]) + np.abs(areas[1:])))
    four = np.zeros(4)
    lo, hi = max(pair - 1, 0), min(pair + 3, len(areas))
    four[lo - (pair - 1):hi - (pair - 1)] = areas[lo:hi]
    return four, starts[lo], ends[hi - 1]


def _shape(x):
    areas, a, b = lobes(x)
    xx = x[a:b] - np.median(x)
    pos = float(np.clip(xx, 0, None).sum())
    if pos <= 0:
        raise MeasError("the wavelet has no positive part")
    big = np.abs(areas).max()
    out = {"net_area_frac": float(xx.sum()) / pos}
    out.update({f"lobe{k + 1}_frac": float(abs(areas[k]) / big) for k in range(4)})
    out["mask_margin_db"] = mask_margin(x)
    return out


def _polarity(x):
    return 1 if int(np.argmin(x)) < int(np.argmax(x)) else -1


def _figures(x, vpp):
    f_lo, f_hi = band(x)
    return {"f0_mhz": (f_lo + f_hi) / 2e6, "bw10_mhz": (f_hi - f_lo) / 1e6, "vpp_v": vpp,
            "polarity": _polarity(x), "f_lo_mhz": f_lo / 1e6, "f_hi_mhz": f_hi / 1e6}


SHAPE_KEYS = ("net_area_frac", "lobe1_frac", "lobe2_frac", "lobe3_frac", "lobe4_frac", "mask_margin_db")


def measure(t, v, t0=None, t1=None, closed=True, shape=True):
    """Figures of the one wavelet in [t0, t1] (default: all of t): a dict, or raise MeasError.
    shape=False leaves out the lobes, net area and mask margin (bursts print none of them)."""
    a = t[0] if t0 is None else t0
    b = t[-1] if t1 is None else t1
    if b <= a:
        raise MeasError(f"window end {b:.4g} s is not after its start {a:.4g} s")
    x, vpp = _cut(t, v, a, b, closed)
    if vpp < FLAT_V:
        raise MeasError(f"flat window {a:.4g} to {b:.4g} s (Vpp {vpp:.3g} V): no wavelet")
    r = _figures(x, vpp)
    if shape:
        r.update(_shape(x))
    return r


# ----------------------------------------------------------------------------------------
# Bursts and wake


def _windows(t, t_first, period, n):
    if period <= 0 or n < 1:
        raise MeasError(f"need PERIOD > 0 and N >= 1 (got {period:g} s, {n})")
    end = t_first + n * period
    if t_first < t[0] - T_TOL or end > t[-1] + T_TOL:
        raise MeasError(f"{n} windows from {t_first:.4g} to {end:.4g} s reach outside the data "
                        f"({t[0]:.4g} to {t[-1]:.4g} s)")
    return [(t_first + k * period, t_first + (k + 1) * period) for k in range(n)]


def burst(t, v, t_first, period, n):
    """Figures of the N wavelets in [t_first + k*period, t_first + (k+1)*period)."""
    rows = []
    for k, (a, b) in enumerate(_windows(t, t_first, period, n)):
        try:
            rows.append(measure(t, v, a, b, closed=False, shape=False))
        except MeasError as exc:
            raise MeasError(f"wavelet {k}: {exc}")
    return rows


def judge(rows, f0_min, f0_max, vpp_min, vpp_max, bw_min):
    """Count of good wavelets and the worst of each figure over a burst's rows."""
    def good(r):
        return (r["polarity"] == 1 and f0_min <= r["f0_mhz"] <= f0_max
                and vpp_min <= r["vpp_v"] <= vpp_max and r["bw10_mhz"] >= bw_min)
    mid = (f0_min + f0_max) / 2
    worst = max((abs(r["f0_mhz"] - mid), r["f0_mhz"]) for r in rows)[1]
    return {"wavelets": sum(1 for r in rows if good(r)), "f0_worst_mhz": worst,
            "vpp_min_v": min(r["vpp_v"] for r in rows), "vpp_max_v": max(r["vpp_v"] for r in rows),
            "bw10_min_mhz": min(r["bw10_mhz"] for r in rows)}


def _wake_row(cut, ref_vpp):
    """A window's figures for the wake, or a row with no f0 where it holds no wavelet to measure."""
    x, vpp = cut
    if vpp >= WAKE_VPP * ref_vpp and vpp >= FLAT_V:
        try:
            return _figures(x, vpp)
        except MeasError:
            pass
    return {"f0_mhz": None, "bw10_mhz": None, "vpp_v": vpp, "polarity": 0}


def wake(t, v, t_en, period, n, t_ref=None, m=2):
    """Settling after enable: (rows, reference rows, settled Vpp, settled f0 in MHz, settle time
    in ns, early fraction). Without t_ref the reference is the last two of the n windows."""
    own = t_ref is None          # the reference is the last two contiguous windows
    if own:
        if n < 3:
            raise MeasError(f"wake needs N >= 3 windows without --ref (got {n})")
        t_ref, m = t_en + (n - 2) * period, 2
    elif m < 2:
        raise MeasError(f"wake needs M >= 2 reference windows (got {m})")
    elif n < 1:
        raise MeasError(f"wake needs N >= 1 contiguous windows (got {n})")
    elif period > 0 and t_ref < t_en + n * period - T_TOL:
        raise MeasError(f"the reference windows start at {t_ref:.4g} s, before the {n} contiguous "
                        f"windows end at {t_en + n * period:.4g} s")
    wins = _windows(t, t_en, period, n)
    refs = _windows(t, t_ref, period, m)
    cuts = []
    for k, (a, b) in enumerate(wins):
        try:
            cuts.append(_cut(t, v, a, b, closed=False))
        except MeasError as exc:
            raise MeasError(f"window {k}: {exc}")
    ref_cuts = cuts[n - 2:] if own else []
    for j, (a, b) in enumerate(refs if not own else ()):
        try:
            ref_cuts.append(_cut(t, v, a, b, closed=False))
        except MeasError as exc:
            raise MeasError(f"reference window {j}: {exc}")
    name = (lambda j: f"window {n - 2 + j}, a reference") if own else (lambda j: f"reference window {j}")
    last = {}
    for j in (m - 2, m - 1):
        x, vpp = ref_cuts[j]
        if vpp < FLAT_V:
            raise MeasError(f"{name(j)}: flat (Vpp {vpp:.3g} V), nothing settled to")
        try:
            last[j] = _figures(x, vpp)
        except MeasError as exc:
            raise MeasError(f"{name(j)}: {exc}")
    ref_vpp = (last[m - 1]["vpp_v"] + last[m - 2]["vpp_v"]) / 2
    ref_f0 = (last[m - 1]["f0_mhz"] + last[m - 2]["f0_mhz"]) / 2
    ref_rows = [last[j] if j in last else _wake_row(c, ref_vpp) for j, c in enumerate(ref_cuts)]
    rows = [_wake_row(c, ref_vpp) for c in cuts[:n - 2]] + ref_rows if own else \
        [_wake_row(c, ref_vpp) for c in cuts]
    for r in rows + ([] if own else ref_rows):
        r["settled"] = (r["f0_mhz"] is not None
                        and abs(r["vpp_v"] - ref_vpp) <= WAKE_VPP * ref_vpp
                        and abs(r["f0_mhz"] - ref_f0) <= WAKE_F0 / 1e6)
    for j, r in enumerate(ref_rows):
        if not r["settled"]:
            raise MeasError(f"{name(j)} is not within 10 % and 25 MHz of the last two reference "
                            f"windows' mean: never settles")
    if not rows[-1]["settled"]:
        raise MeasError(f"the last contiguous window ({n - 1}, {(wins[-1][0] - t_en) * 1e9:.1f} ns after "
                        f"T_EN) is not within 10 % and 25 MHz of the reference: not settled "
                        f"within the contiguous windows")
    k = n - 1
    while k > 0 and rows[k - 1]["settled"]:
        k -= 1
    early = max((rows[j]["vpp_v"] for j in range(k)), default=0.0) / ref_vpp
    return rows, ([] if own else ref_rows), ref_vpp, ref_f0, (wins[k][0] - t_en) * 1e9, early


# ----------------------------------------------------------------------------------------
# Command line


def _row(k, r):
    f0 = "-" if r["f0_mhz"] is None else f"{r['f0_mhz']:.2f}"
    bw = "-" if r["bw10_mhz"] is None else f"{r['bw10_mhz']:.1f}"
    return f"{k} {f0} {bw} {r['vpp_v']:.4f} {r['polarity']}"


def _is_float(s):
    try:
        float(s)
        return True
    except ValueError:
        return False


class _Parser(argparse.ArgumentParser):
    def error(self, message):
        raise MeasError(message)


def _args(argv):
    p = _Parser(prog="pulse.py", description="Centre frequency, -10 dB bandwidth, Vpp and polarity "
                "of bospulse wavelets in an ngspice wrdata file.")
    p.add_argument("file")
    p.add_argument("--col", type=int, default=0, help="vector index (0 = first column pair)")
    p.add_argument("--from", dest="t0", type=float, help="window start, s")
    p.add_argument("--to", dest="t1", type=float, help="window end, s")
    p.add_argument("--burst", nargs=3, metavar=("T_FIRST", "PERIOD", "N"))
    p.add_argument("--good", nargs=5, type=float, metavar=("F0MIN", "F0MAX", "VPPMIN", "VPPMAX", "BWMIN"),
                   help="limits for the burst's count: MHz, MHz, V, V, MHz")
    p.add_argument("--wake", nargs=3, metavar=("T_EN", "PERIOD", "N"))
    p.add_argument("--ref", nargs=2, metavar=("T_REF", "M"),
                   help="wake: M reference windows of PERIOD from T_REF (default: the last two of the N)")
    # argparse takes '-5e-09' for an option (its negative-number test knows no exponent):
    # a leading space keeps such a number a value, and float() ignores the space.
    argv = [" " + s if s[:1] == "-" and _is_float(s) else s for s in argv]
    a = p.parse_args(argv)
    for name in ("burst", "wake"):
        val = getattr(a, name)
        if val is not None:
            try:
                setattr(a, name, (float(val[0]), float(val[1]), int(val[2])))
            except ValueError:
                raise MeasError(f"--{name} takes two times in seconds and a count, got {' '.join(val)}")
    if a.ref is not None:
        try:
            a.ref = (float(a.ref[0]), int(a.ref[1]))
        except ValueError:
            raise MeasError(f"--ref takes a time in seconds and a count, got {' '.join(a.ref)}")
        if not a.wake:
            raise MeasError("--ref applies to --wake only")
    if a.burst and a.wake:
        raise MeasError("--burst and --wake exclude each other")
    if (a.burst or a.wake) and (a.t0 is not None or a.t1 is not None):
        raise MeasError("--from/--to do not combine with --burst or --wake (their windows are given)")
    nums = [x for x in (a.t0, a.t1) if x is not None] + list(a.good or ()) + \
        [x for w in (a.burst, a.wake, a.ref) if w for x in w]
    if not all(np.isfinite(nums)):
        raise MeasError("times and limits must be finite numbers")
    if a.good and not a.burst:
        raise MeasError("--good applies to --burst only")
    return a


def run(argv):
    """Lines to print for argv, or raise MeasError."""
    a = _args(argv)
    t, v = load(a.file, a.col)
    out = []
    if a.burst:
        rows = burst(t, v, *a.burst)
        out.append("# k f0_mhz bw10_mhz vpp_v polarity")
        out += [_row(k, r) for k, r in enumerate(rows)]
        if a.good:
            j = judge(rows, *a.good)
            out += [f"wavelets = {j['wavelets']}", f"f0_worst_mhz = {j['f0_worst_mhz']:.2f}"]
        out += [f"vpp_min_v = {min(r['vpp_v'] for r in rows):.4f}",
                f"vpp_max_v = {max(r['vpp_v'] for r in rows):.4f}",
                f"bw10_min_mhz = {min(r['bw10_mhz'] for r in rows):.1f}"]
    elif a.wake:
        rows, ref_rows, ref_vpp, ref_f0, settle, early = wake(t, v, *a.wake, *(a.ref or ()))
        out.append("# k f0_mhz bw10_mhz vpp_v polarity settled")
        out += [f"{_row(k, r)} {int(r['settled'])}" for k, r in enumerate(rows)]
        out += [f"{_row(f'r{j}', r)} {int(r['settled'])}" for j, r in enumerate(ref_rows)]
        out += [f"settled_vpp_v = {ref_vpp:.4f}", f"settled_f0_mhz = {ref_f0:.2f}",
                f"settle_ns = {settle:.1f}", f"early_frac = {early:.4f}"]
    else:
        r = measure(t, v, a.t0, a.t1)
        out += [f"f0_mhz = {r['f0_mhz']:.2f}", f"bw10_mhz = {r['bw10_mhz']:.1f}",
                f"vpp_v = {r['vpp_v']:.4f}", f"polarity = {r['polarity']}",
                f"net_area_frac = {r['net_area_frac']:.4f}"]
        out += [f"lobe{k}_frac = {r[f'lobe{k}_frac']:.4f}" for k in range(1, 5)]
        out += [f"mask_margin_db = {r['mask_margin_db']:.2f}"]
    return out


def main(argv=None):
    try:
        lines = run(sys.argv[1:] if argv is None else argv)
    except MeasError as exc:
        sys.stderr.write(f"pulse.py: {' '.join(str(exc).split())}\n")
        return 2
    sys.stdout.write("\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())

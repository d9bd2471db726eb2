"""Tests of meas/pulse.py on waveforms of known answer, written as ngspice wrdata files.

Signals are sampled on a non-uniform, seeded time grid (2 to 12 ps steps, as a transient
with a small maximum step gives) and written with wrdata's number format.
Run: python3 -m pytest -q tests/test_pulse.py
"""
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
PULSE = ROOT / "meas" / "pulse.py"
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))
from meas import pulse  # noqa: E402

LIMITS = (474.2, 524.2, 0.55, 0.90, 400.0)   # centre, Vpp and bandwidth rows of the specification


# ---------------------------------------------------------------------------- helpers

def grid(t_end, seed=1, hmin=2e-12, hmax=12e-12):
    """Non-uniform time points from 0 to t_end inclusive."""
    rng = np.random.default_rng(seed)
    h = rng.uniform(hmin, hmax, int(t_end / hmin) + 10)
    t = np.concatenate([[0.0], np.cumsum(h)])
    return np.append(t[t < t_end - hmin / 2], t_end)


def wrdata_text(t, *vectors):
    """Text as ngspice's wrdata writes it: '% .8e ' per number, a (time, value) pair per vector."""
    cols = []
    for v in vectors:
        cols += [t, v]
    return "".join("".join(f"{x: .8e} " for x in row) + "\n" for row in zip(*cols))


def write(path, t, *vectors):
    path.write_text(wrdata_text(t, *vectors))
    return path


def cli(*args):
    return subprocess.run([sys.executable, str(PULSE), *map(str, args)],
                          capture_output=True, text=True, timeout=300)


def figures(stdout):
    out = {}
    for line in stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            out[name] = float(value)
    return out


def rows(stdout):
    return [line.split() for line in stdout.splitlines() if line[:1].isdigit()]


def ok(res):
    assert res.returncode == 0, res.stderr
    assert res.stderr == ""
    return figures(res.stdout)


def rounded_rect(t, start, width, tr):
    """1 on [start + tr, start + width], raised-cosine edges of tr, 0 outside [start, start + width + tr]."""
    u = t - start
    up = 0.5 - 0.5 * np.cos(np.pi * np.clip(u / tr, 0, 1))
    down = 0.5 - 0.5 * np.cos(np.pi * np.clip((u - width) / tr, 0, 1))
    return up - down


def wavelet(t, start, width=0.88e-9, amp=0.35, tr=100e-12, weights=(0.26, -1, 1, -0.26)):
    """Four abutting rounded rectangles; extremes exactly -amp and +amp (plateaus), so Vpp = 2 amp."""
    return amp * sum(w * rounded_rect(t, start + k * width, width, tr) for k, w in enumerate(weights))


def highpass(t, x, tau):
    """First-order high-pass y' = x' - y/tau (a 40 pF DC block into 50 ohm has tau = 2 ns)."""
    y = np.zeros_like(x)
    for i in range(1, len(t)):
        h = t[i] - t[i - 1]
        y[i] = (y[i - 1] + x[i] - x[i - 1]) / (1 + h / tau)
    return y


def gauss_sine(t, f, s, t0, amp=0.35):
    return amp * np.exp(-((t - t0) / s) ** 2) * np.sin(2 * np.pi * f * t)


def damped_sine(t, f, tau, ts, amp=0.4):
    u = np.clip(t - ts, 0, None)
    return amp * np.exp(-u / tau) * np.sin(2 * np.pi * f * u)


# ---------------------------------------------------------------------------- known spectra

@pytest.mark.parametrize("f, s", [(499.2e6, 1.14e-9), (300e6, 2.0e-9), (800e6, 0.8e-9)])
def test_gaussian_sine(tmp_path, f, s):
    # |FT of exp(-(t/s)^2)|^2 = pi s^2 exp(-2 (pi s nu)^2): a Gaussian around f whose -10 dB
    # points are at f +/- sqrt(ln 10 / 2) / (pi s). The image at -f adds at most 0.01 % of
    # the energy at the band edges for these s (exp(-(pi s)^2 4 f (f - bw/2)) <= 0.006).
    t = grid(20e-9)
    res = ok(cli(write(tmp_path / "g.dat", t, gauss_sine(t, f, s, 10e-9))))
    bw = math.sqrt(2 * math.log(10)) / (math.pi * s)
    assert res["f0_mhz"] == pytest.approx(f / 1e6, rel=3e-3)
    assert res["bw10_mhz"] == pytest.approx(bw / 1e6, rel=5e-3)
    dense = np.linspace(0, 20e-9, 2000001)
    x = gauss_sine(dense, f, s, 10e-9)
    assert res["vpp_v"] == pytest.approx(x.max() - x.min(), abs=2e-4)


@pytest.mark.parametrize("f, tau", [(499.2e6, 3e-9), (800e6, 2e-9), (499.2e6, 20e-9)])
def test_damped_sine(tmp_path, f, tau):
    # x = exp(-a u) sin(w0 u) for u = t - ts >= 0, a = 1/tau: X(w) = w0 / ((a + jw)^2 + w0^2),
    # |X|^2 = w0^2 / ((a^2 + w0^2 - w^2)^2 + 4 a^2 w^2), image included. Its peak is at
    # w^2 = w0^2 - a^2 with denominator 4 a^2 w0^2; the -10 dB points solve (a^2 + w0^2 - w^2)^2
    # + 4 a^2 w^2 = 40 a^2 w0^2, i.e. w^2 = w0^2 - a^2 -/+ 6 a w0. For a << w0 this is the
    # Lorentzian 1 / (a^2 + (w - w0)^2), whose -10 dB width is 6 a, 3 / (pi tau) in Hz.
    ts = 2e-9
    t = grid(ts + 30 * tau)
    res = ok(cli(write(tmp_path / "d.dat", t, damped_sine(t, f, tau, ts))))
    a, w0 = 1 / tau, 2 * math.pi * f
    w_lo = math.sqrt(w0 ** 2 - a ** 2 - 6 * a * w0)
    w_hi = math.sqrt(w0 ** 2 - a ** 2 + 6 * a * w0)
    f0, bw = (w_lo + w_hi) / (4 * math.pi), (w_hi - w_lo) / (2 * math.pi)
    assert res["f0_mhz"] == pytest.approx(f0 / 1e6, rel=1e-3)
    assert res["bw10_mhz"] == pytest.approx(bw / 1e6, rel=1e-3)
    if tau >= 20e-9:
        assert res["bw10_mhz"] == pytest.approx(3 / (math.pi * tau) / 1e6, rel=3e-3)


def test_band_edges_in_order(tmp_path):
    # Lower edge below f, upper above: a band taken from the wrong sides would not centre on f.
    t = grid(20e-9)
    r = pulse.measure(t, gauss_sine(t, 499.2e6, 1.14e-9, 10e-9))
    half = math.sqrt(math.log(10) / 2) / (math.pi * 1.14e-9) / 1e6
    assert r["f_lo_mhz"] == pytest.approx(499.2 - half, rel=5e-3)
    assert r["f_hi_mhz"] == pytest.approx(499.2 + half, rel=5e-3)


# ---------------------------------------------------------------------------- Vpp and polarity

def test_vpp_and_polarity_nominal(tmp_path):
    t = grid(10e-9)
    x = 0.6 + wavelet(t, 2e-9, amp=0.35)          # on a mid-supply level: Vpp ignores it
    res = ok(cli(write(tmp_path / "w.dat", t, x)))
    assert res["vpp_v"] == pytest.approx(0.7000, abs=2e-4)
    assert res["polarity"] == 1
    assert 480 < res["f0_mhz"] < 520             # 0.88 ns lobes centre near 500 MHz


def test_polarity_flipped_and_reversed(tmp_path):
    t = grid(10e-9)
    nominal = wavelet(t, 2e-9)
    flipped = -nominal
    reversed_ = np.interp(t, (t[-1] - t)[::-1], nominal[::-1])               # x(T - t)
    f = write(tmp_path / "three.dat", t, nominal, flipped, reversed_)
    got = [ok(cli(f, "--col", k)) for k in range(3)]
    assert [g["polarity"] for g in got] == [1, -1, -1]
    for g in got[1:]:   # same spectrum and Vpp
        assert g["f0_mhz"] == pytest.approx(got[0]["f0_mhz"], abs=0.05)
        assert g["vpp_v"] == pytest.approx(got[0]["vpp_v"], abs=1e-4)


def test_polarity_through_dc_block(tmp_path):
    # The port sees the combiner through 40 pF into 50 ohm (2 ns): droop and tail, same order.
    t = grid(12e-9)
    x = highpass(t, wavelet(t, 2e-9), 2e-9)
    assert ok(cli(write(tmp_path / "hp.dat", t, x)))["polarity"] == 1
    assert ok(cli(write(tmp_path / "hpn.dat", t, -x)))["polarity"] == -1


def test_column_pairs(tmp_path):
    # Vector 1 is the pair of columns 2 and 3; a wrong pairing would read a time as a value.
    t = grid(10e-9)
    f = write(tmp_path / "two.dat", t, -wavelet(t, 2e-9, amp=0.25), wavelet(t, 2e-9, amp=0.40))
    v0, v1 = ok(cli(f)), ok(cli(f, "--col", 1))
    assert (v0["polarity"], v0["vpp_v"]) == (-1, pytest.approx(0.50, abs=2e-4))
    assert (v1["polarity"], v1["vpp_v"]) == (1, pytest.approx(0.80, abs=2e-4))


def test_window(tmp_path):
    # Two wavelets; --from/--to picks each.
    t = grid(20e-9)
    x = wavelet(t, 2e-9, width=0.88e-9, amp=0.35) + wavelet(t, 12e-9, width=1.0e-9, amp=0.30)
    f = write(tmp_path / "two.dat", t, x)
    a = ok(cli(f, "--from", 0, "--to", 10e-9))
    b = ok(cli(f, "--from", 10e-9, "--to", 20e-9))
    assert (a["vpp_v"], b["vpp_v"]) == (pytest.approx(0.70, abs=2e-4), pytest.approx(0.60, abs=2e-4))
    assert a["f0_mhz"] > b["f0_mhz"] + 40       # 0.88 ns lobes: about 500 MHz; 1 ns: about 440


def test_output_format(tmp_path):
    t = grid(10e-9)
    res = cli(write(tmp_path / "w.dat", t, wavelet(t, 2e-9)))
    lines = res.stdout.splitlines()
    assert [ln.split(" = ")[0] for ln in lines] == ["f0_mhz", "bw10_mhz", "vpp_v", "polarity",
                                                    "net_area_frac", "lobe1_frac", "lobe2_frac",
                                                    "lobe3_frac", "lobe4_frac", "mask_margin_db"]
    assert [len(ln.split(" = ")[1].partition(".")[2]) for ln in lines] == [2, 1, 4, 0, 4, 4, 4, 4, 4, 2]


def test_real_ngspice_file(tmp_path):
    # A wrdata file from ngspice itself: four trapezoid lobes (100 ps edges) from a 50 ohm
    # source through 40 pF into 50 ohm.
    lobes = [(0.26, 2.0), (-1, 2.88), (1, 3.76), (-0.26, 4.64)]
    pts, level = ["0 0"], 0.0
    for w, start in lobes:
        pts += [f"{start}n {level * 0.7}", f"{start + 0.1}n {w * 0.7}"]
        level = w
    pts += ["5.52n -0.182", "5.62n 0"]
    (tmp_path / "deck.sp").write_text(
        "four-lobe source into a DC block\n"
        f"V1 a 0 PWL({' '.join(pts)})\nR1 a b 50\nC1 b p 40p\nR2 p 0 50\n"
        ".control\nset num_threads=1\ntran 5p 12n 0 5p\nwrdata out.dat v(a) v(p)\n.endc\n.end\n")
    run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True,
                         text=True, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr
    src = ok(cli(tmp_path / "out.dat"))
    port = ok(cli(tmp_path / "out.dat", "--col", 1))
    assert src["vpp_v"] == pytest.approx(1.40, abs=1e-3)
    assert (src["polarity"], port["polarity"]) == (1, 1)
    assert 0.65 < port["vpp_v"] < 0.80           # half of the source, plus the droop of a 4 ns high-pass
    assert port["f0_mhz"] == pytest.approx(src["f0_mhz"], abs=15)


# ---------------------------------------------------------------------------- lobes, net area, mask

def half_sines(t, start, weights, width=1.0e-9, amp=0.35):
    """Abutting half-sine lobes: lobe k is w_k amp sin(pi u / width) on [start + k width, +width].
    Zero crossings fall exactly on the lobe boundaries, so lobe k's area is w_k amp 2 width / pi."""
    x = np.zeros_like(t)
    for k, w in enumerate(weights):
        u = t - start - k * width
        inside = (u >= 0) & (u <= width)
        x[inside] += w * amp * np.sin(np.pi * u[inside] / width)
    return x


@pytest.mark.parametrize("weights", [(0.26, -1, 1, -0.26), (0.30, -1, 0.8, -0.20), (0.20, -0.8, 1, -0.30),
                                     (0.52, -1, 1, -0.26), (-0.26, 1, -1, 0.26)])
def test_lobes_known(tmp_path, weights):
    # Lobe fractions are |area| over the largest, in time order; unequal main lobes in both
    # orders (the largest is picked either way); a doubled first lobe; the sign-flipped wavelet.
    t = grid(12e-9)
    x = 0.6 + half_sines(t, 3e-9, weights)          # on a mid-supply level: removed as baseline
    got = ok(cli(write(tmp_path / "l.dat", t, x)))
    big = max(abs(w) for w in weights)
    for k, w in enumerate(weights):
        assert got[f"lobe{k + 1}_frac"] == pytest.approx(abs(w) / big, abs=2e-3)
    pos = sum(w for w in weights if w > 0)
    assert got["net_area_frac"] == pytest.approx(sum(weights) / pos, abs=2e-3)


@pytest.mark.parametrize("weights, net", [((0.26, -1, 1, -0.13), 0.13 / 1.26),
                                          ((-0.26, 1, -1, 0.13), -0.13 / 1.13),
                                          ((0.26, -0.5, 1, -0.26), 0.5 / 1.26)])
def test_net_area_sign(tmp_path, weights, net):
    # A light last lobe leaves a positive net area; the same wavelet flipped a negative one.
    t = grid(12e-9)
    got = ok(cli(write(tmp_path / "n.dat", t, half_sines(t, 3e-9, weights))))
    assert got["net_area_frac"] == pytest.approx(net, abs=2e-3)


def test_net_area_ignores_tail(tmp_path):
    # Behind the DC block the window's whole integral is zero; the net area is taken over the
    # four lobes only. A lopsided wavelet followed by a slow tail that cancels its area over
    # the window keeps its own net area, and the tail is no lobe.
    t = grid(40e-9)
    weights = (0.26, -1, 0.6, -0.26)                 # net -0.4 of 0.86 positive
    x = half_sines(t, 15e-9, weights)
    u = np.clip(t - 19e-9, 0, None)                  # the tail ends at 27 ns: the median stays 0
    tail = (t > 19e-9) * (u < 8e-9) * np.exp(-u / 1e-9) * (1 - np.exp(-u / 0.2e-9))
    tail *= -np.trapezoid(x, t) / np.trapezoid(tail, t)      # cancels x's integral over the window
    got = ok(cli(write(tmp_path / "tail.dat", t, x + tail)))
    assert got["net_area_frac"] == pytest.approx(-0.4 / 0.86, abs=3e-3)
    assert got["lobe4_frac"] == pytest.approx(0.26, abs=3e-3)


def mask_expected(f, s, t0=10e-9):
    """Margin of exp(-((t - t0)/s)^2) sin(2 pi f t) to the channel-0 mask. Its transform is
    (G(nu - f) - G(nu + f)) / 2j with G(nu) = s sqrt(pi) exp(-(pi s nu)^2) exp(-2j pi nu t0)
    (the image term matters near DC); the spectrum falls away from f on both sides, so the
    margin is the smallest at the mask's four corners, 499.2 -/+ 325 MHz (-10 dBr) and
    -/+ 400 MHz (-18 dBr)."""
    def e(nu):
        g = lambda v: np.exp(-(np.pi * s * v) ** 2 - 2j * np.pi * v * t0)
        return np.abs(g(nu - f) - g(nu + f)) ** 2
    peak = e(np.linspace(f - 100e6, f + 100e6, 200001)).max()
    marg = []
    for off, lim in ((325e6, -10), (400e6, -18)):
        for side in (-1, 1):
            nu = 499.2e6 + side * off
            marg.append(lim - 10 * math.log10(e(nu) / peak))
    return min(marg)


@pytest.mark.parametrize("f, s", [(499.2e6, 1.14e-9), (499.2e6, 1.0e-9), (499.2e6, 1.3e-9),
                                  (520e6, 1.3e-9), (478e6, 1.3e-9)])
def test_mask_margin_gaussian(tmp_path, f, s):
    # Known answer; a margin taken on |X| instead of |X|^2 would halve every dB figure, and an
    # off-centre wavelet loses margin on the side it moved to (both directions tried).
    t = grid(20e-9)
    got = ok(cli(write(tmp_path / "m.dat", t, gauss_sine(t, f, s, 10e-9))))
    assert got["mask_margin_db"] == pytest.approx(mask_expected(f, s), abs=0.1)


def test_mask_margin_rectangular_lobes_over(tmp_path):
    # Four flat lobes with sharp edges: the third harmonic near 1.5 GHz is about -9.5 dB
    # (sinc(1.5)/sinc(0.5) with the lobes' array factor equal at both): over the -18 dBr mask.
    t = grid(12e-9)
    got = ok(cli(write(tmp_path / "r.dat", t, wavelet(t, 3e-9, width=1.0e-9, tr=20e-12))))
    assert -10 < got["mask_margin_db"] < -7


def test_missing_outer_lobes(tmp_path):
    # A window that starts on the main pair has no lobe 1: 0, not a noise segment; the same
    # for a wavelet that ends on it (no lobe 4). The net area then spans the lobes present.
    t = grid(12e-9)
    got = ok(cli(write(tmp_path / "cut.dat", t, half_sines(t, 0.0, (-1, 1, -0.26)))))
    assert [got[f"lobe{k}_frac"] for k in range(1, 5)] == [0, 1, 1, pytest.approx(0.26, abs=2e-3)]
    assert got["net_area_frac"] == pytest.approx(-0.26, abs=2e-3)
    got = ok(cli(write(tmp_path / "cut2.dat", t, half_sines(t, 3e-9, (0.26, -1, 1)))))
    assert [got[f"lobe{k}_frac"] for k in range(1, 5)] == [pytest.approx(0.26, abs=2e-3), 1, 1, 0]


def test_shape_figures_absent_on_garbled(tmp_path):
    # A garbled line fails the whole measurement: no lobe, net area or mask figure is printed.
    t = grid(12e-9)
    text = wrdata_text(t, half_sines(t, 3e-9, (0.26, -1, 1, -0.26)))
    f = tmp_path / "g.dat"
    f.write_text(edit_line(text, 500, lambda s: s.replace("e", "#", 1)))
    assert_fails(cli(f), "line 501")


# ---------------------------------------------------------------------------- burst

SHAPES = {  # width (s), amplitude (V), sign
    "a": (0.88e-9, 0.35, 1),    # about 501 MHz, 0.70 V: good
    "b": (0.85e-9, 0.30, 1),    # about 518 MHz, 0.60 V: good
    "c": (1.00e-9, 0.44, 1),    # about 441 MHz: centre out
    "d": (0.90e-9, 0.40, -1),   # sign-flipped
    "e": (0.75e-9, 0.47, 1),    # about 587 MHz, 0.94 V: centre and Vpp out, farthest centre
}
PERIOD, LEAD = 10e-9, 1.5e-9    # windows of 10 ns; each wavelet starts 1.5 ns into its window


def train(t, names, t_first=0.5e-9):
    x = np.zeros_like(t)
    for k, n in enumerate(names):
        width, amp, sign = SHAPES[n]
        x += sign * wavelet(t, t_first + k * PERIOD + LEAD, width=width, amp=amp)
    return x


def single(tmp_path, name):
    t = grid(PERIOD, seed=7)
    return ok(cli(write(tmp_path / f"one_{name}.dat", t, train(t, [name], t_first=0.0))))


def burst_cli(tmp_path, names, good=True):
    t_first = 0.5e-9
    t = grid(t_first + len(names) * PERIOD + 1e-9, seed=3)
    f = write(tmp_path / ("b_" + "".join(names) + ".dat"), t, train(t, names, t_first))
    args = [f, "--burst", t_first, PERIOD, len(names)] + (["--good", *LIMITS] if good else [])
    res = cli(*args)
    return ok(res), rows(res.stdout)


def test_burst_rows_match_singles(tmp_path):
    names = list("abcde")
    got, table = burst_cli(tmp_path, names)
    assert [int(r[0]) for r in table] == list(range(5))
    for r, n in zip(table, names):
        one = single(tmp_path, n)
        assert float(r[1]) == pytest.approx(one["f0_mhz"], abs=0.2)    # other sampling: 0.04 %
        assert float(r[2]) == pytest.approx(one["bw10_mhz"], abs=0.3)
        assert float(r[3]) == pytest.approx(one["vpp_v"], abs=2e-4)
        assert int(r[4]) == one["polarity"]


@pytest.mark.parametrize("names", [list("abcde"), list("edcba"), list("cadeb")])
def test_burst_worst_and_count(tmp_path, names):
    got, _ = burst_cli(tmp_path, names)
    one = {n: single(tmp_path, n) for n in SHAPES}
    f0_min, f0_max, vpp_min, vpp_max, bw_min = LIMITS
    good = [n for n in names if one[n]["polarity"] == 1 and f0_min <= one[n]["f0_mhz"] <= f0_max
            and vpp_min <= one[n]["vpp_v"] <= vpp_max and one[n]["bw10_mhz"] >= bw_min]
    assert sorted(good) == ["a", "b"] and got["wavelets"] == 2
    assert got["f0_worst_mhz"] == pytest.approx(one["e"]["f0_mhz"], abs=0.2)    # 587, not 441
    assert got["vpp_min_v"] == pytest.approx(0.60, abs=2e-4)
    assert got["vpp_max_v"] == pytest.approx(0.94, abs=2e-4)
    assert got["bw10_min_mhz"] == pytest.approx(min(one[n]["bw10_mhz"] for n in names), abs=0.3)


@pytest.mark.parametrize("names", [["a", "b"], ["b", "a"]])
def test_burst_two_unequal(tmp_path, names):
    got, table = burst_cli(tmp_path, names)
    assert got["wavelets"] == 2 and len(table) == 2
    assert (got["vpp_min_v"], got["vpp_max_v"]) == (pytest.approx(0.60, abs=2e-4), pytest.approx(0.70, abs=2e-4))
    assert got["f0_worst_mhz"] == pytest.approx(single(tmp_path, "b")["f0_mhz"], abs=0.2)


def test_burst_all_good(tmp_path):
    got, _ = burst_cli(tmp_path, list("abab" * 2))
    assert got["wavelets"] == 8


def test_burst_without_limits(tmp_path):
    got, table = burst_cli(tmp_path, ["a", "b"], good=False)
    assert "wavelets" not in got and len(table) == 2
    assert got["vpp_min_v"] == pytest.approx(0.60, abs=2e-4)


# ---------------------------------------------------------------------------- wake

T_EN = 5e-9


def wake_file(tmp_path, seq, name="wake.dat"):
    """seq: per window, None (nothing) or (amplitude factor, lobe width in s), or 'bump'."""
    t = grid(T_EN + len(seq) * PERIOD + 0.5e-9, seed=5)
    x = np.zeros_like(t)
    for k, item in enumerate(seq):
        start = T_EN + k * PERIOD + LEAD
        if item == "bump":        # unipolar: its spectrum peaks at DC
            x += 0.7 * np.exp(-((t - start - 2e-9) / 1e-9) ** 2)
        elif item is not None:
            x += wavelet(t, start, width=item[1], amp=0.35 * item[0])
    return write(tmp_path / name, t, x)


FULL, FAST, NEAR = (1.0, 0.88e-9), (1.0, 0.80e-9), (0.93, 0.86e-9)   # FAST: about +50 MHz; NEAR: +11 MHz, -7 %
LOW, TINY = (0.85, 0.88e-9), (0.05, 0.88e-9)


@pytest.mark.parametrize("seq, settle", [
    ([None, TINY, FULL, FAST, LOW, NEAR] + [FULL] * 4, 50.0),   # last miss is Vpp (-15 %)
    ([None, TINY, FULL, LOW, FAST, NEAR] + [FULL] * 4, 50.0),   # last miss is f0 (about +50 MHz)
    ([FULL] * 3 + [None] + [FULL] * 6, 40.0),                  # a missing wavelet is not settled
    ([FULL] * 4 + ["bump"] + [FULL] * 5, 50.0),                # no -10 dB band: not settled
    ([FULL] * 8, 0.0),
    ([None, None, NEAR] + [FULL] * 5, 20.0),                    # within 10 % and 25 MHz counts
])
def test_wake(tmp_path, seq, settle):
    res = cli(wake_file(tmp_path, seq), "--wake", T_EN, PERIOD, len(seq))
    got = ok(res)
    assert got["settle_ns"] == settle
    assert got["settled_vpp_v"] == pytest.approx(0.70, abs=2e-4)
    assert len(rows(res.stdout)) == len(seq)


@pytest.mark.parametrize("seq, early", [
    ([None, TINY, NEAR] + [FULL] * 5, 0.05),                       # only the 5 % runt before
    ([None, (0.3, 0.88e-9), (0.1, 0.88e-9)] + [FULL] * 5, 0.3),    # the larger of two, first
    ([None, (0.1, 0.88e-9), (0.3, 0.88e-9)] + [FULL] * 5, 0.3),    # ... and second
    ([None, TINY, FULL, FAST, LOW, NEAR] + [FULL] * 4, 1.0),       # a full wavelet before settling
    ([FULL] * 8, 0.0),                                             # settled from window 0
])
def test_wake_early(tmp_path, seq, early):
    got = ok(cli(wake_file(tmp_path, seq), "--wake", T_EN, PERIOD, len(seq)))
    assert got["early_frac"] == pytest.approx(early, abs=2e-3)


def test_wake_never_settles(tmp_path):
    res = cli(wake_file(tmp_path, [FULL] * 7 + [(0.7, 0.88e-9)]), "--wake", T_EN, PERIOD, 8)
    assert_fails(res, "never settles")


# Wake with reference windows of their own (--ref): N contiguous windows from T_EN, a stretch
# that is not measured, then M windows from T_REF; the reference is the last two of those.

def wake_ref_file(tmp_path, seq, gap, refs, name="wake_ref.dat"):
    """seq, then gap (windows not measured), then refs, in consecutive windows from T_EN;
    returns the file and T_REF."""
    return wake_file(tmp_path, seq + gap + refs, name), T_EN + (len(seq) + len(gap)) * PERIOD


def ref_cli(tmp_path, seq, gap, refs, m=None):
    path, t_ref = wake_ref_file(tmp_path, seq, gap, refs)
    return cli(path, "--wake", T_EN, PERIOD, len(seq), "--ref", t_ref, len(refs) if m is None else m)


@pytest.mark.parametrize("seq, settle", [
    ([None, TINY, FULL, FAST, LOW, NEAR] + [FULL] * 4, 50.0),   # as test_wake: last miss is Vpp
    ([None, TINY, FULL, LOW, FAST, NEAR] + [FULL] * 4, 50.0),   # ... and f0
    ([FULL] * 3 + [None] + [FULL] * 6, 40.0),
    ([FULL] * 4 + ["bump"] + [FULL] * 5, 50.0),
    ([FULL] * 8, 0.0),
    ([None, None, NEAR, FULL], 20.0),
    ([FULL], 0.0),                                               # one contiguous window
])
def test_wake_ref(tmp_path, seq, settle):
    res = ref_cli(tmp_path, seq, [None] * 5, [FULL] * 3)
    got = ok(res)
    assert got["settle_ns"] == settle
    assert got["settled_vpp_v"] == pytest.approx(0.70, abs=2e-4)
    assert [r[0] for r in rows(res.stdout)] == [str(k) for k in range(len(seq))]
    refs = [line.split() for line in res.stdout.splitlines() if line[:1] == "r"]
    assert [r[0] for r in refs] == ["r0", "r1", "r2"] and all(r[-1] == "1" for r in refs)


def test_wake_ref_same_as_contiguous(tmp_path):
    """The same waveform gives the same figures whether its last windows are named as the
    reference or measured as contiguous windows."""
    seq = [None, TINY, FULL, FAST, LOW, NEAR] + [FULL] * 4
    whole = ok(cli(wake_file(tmp_path, seq + [FULL] * 3, "a.dat"), "--wake", T_EN, PERIOD, len(seq) + 3))
    apart = ok(ref_cli(tmp_path, seq, [], [FULL] * 3))
    assert apart == whole


def test_wake_ref_gap_not_measured(tmp_path):
    """Whatever the stretch between the contiguous and the reference windows holds, it is not measured."""
    seq = [None, TINY, NEAR] + [FULL] * 5
    quiet = ok(ref_cli(tmp_path, seq, [None] * 4, [FULL] * 3))
    busy = ok(ref_cli(tmp_path, seq, [FAST, "bump", LOW, (0.3, 0.88e-9)], [FULL] * 3))
    assert quiet == busy
    assert busy["settle_ns"] == 20.0 and busy["early_frac"] == pytest.approx(0.05, abs=2e-3)


@pytest.mark.parametrize("seq, early", [
    ([None, (0.3, 0.88e-9), (0.1, 0.88e-9)] + [FULL] * 5, 0.3),
    ([None, TINY, FULL, FAST, LOW, NEAR] + [FULL] * 4, 1.0),
    ([FULL] * 4, 0.0),
])
def test_wake_ref_early(tmp_path, seq, early):
    got = ok(ref_cli(tmp_path, seq, [None] * 3, [FULL] * 2))
    assert got["early_frac"] == pytest.approx(early, abs=2e-3)


def test_wake_ref_is_the_last_two(tmp_path):
    """The reference is the mean of the last two reference windows, not of all M: a first
    reference window 7 % low (within 10 %) does not move it."""
    got = ok(ref_cli(tmp_path, [FULL] * 4, [None] * 2, [NEAR, FULL, FULL]))
    assert got["settled_vpp_v"] == pytest.approx(0.70, abs=2e-4)


@pytest.mark.parametrize("seq, gap, refs, m, words", [
    ([FULL] * 5 + [LOW], [None] * 2, [FULL] * 3, None, "not settled within the contiguous windows"),
    ([FULL] * 6, [None] * 2, [FAST] * 3, None, "not settled within the contiguous windows"),
    ([FULL] * 6, [None] * 2, [LOW, FULL, FULL], None, "reference window 0 is not within"),
    ([FULL] * 6, [None] * 2, [FULL, (0.7, 0.88e-9)], None, "never settles"),
    ([FULL] * 6, [None] * 2, [FULL, None, FULL], None, "reference window 1: flat"),
    ([FULL] * 6, [None] * 2, [FULL, "bump"], None, "reference window 1: the energy spectrum peaks at DC"),
    ([FULL] * 6, [None] * 2, [FULL] * 3, 1, "M >= 2"),
    ([FULL] * 6, [None] * 2, [FULL] * 3, 5, "reach outside the data"),
])
def test_wake_ref_fails(tmp_path, seq, gap, refs, m, words):
    assert_fails(ref_cli(tmp_path, seq, gap, refs, m), words)


@pytest.mark.parametrize("extra, words", [
    (lambda path: [path, "--wake", T_EN, PERIOD, 6, "--ref", T_EN + 5 * PERIOD, 3], "before the 6 contiguous windows end"),
    (lambda path: [path, "--wake", T_EN, PERIOD, 0, "--ref", T_EN + 8 * PERIOD, 3], "N >= 1"),
    (lambda path: [path, "--burst", T_EN, PERIOD, 6, "--ref", T_EN + 8 * PERIOD, 3], "--ref applies to --wake only"),
    (lambda path: [path, "--ref", T_EN + 8 * PERIOD, 3], "--ref applies to --wake only"),
    (lambda path: [path, "--wake", T_EN, PERIOD, 6, "--ref", T_EN + 8 * PERIOD, "x"], "--ref takes a time"),
    (lambda path: [path, "--wake", T_EN, PERIOD, 6, "--ref", "nan", 3], "finite"),
    (lambda path: [path, "--wake", T_EN, PERIOD, 6, "--ref", T_EN + 8 * PERIOD], "expected 2 arguments"),
])
def test_wake_ref_bad_arguments(tmp_path, extra, words):
    path, _ = wake_ref_file(tmp_path, [FULL] * 6, [None] * 2, [FULL] * 3)
    assert_fails(cli(*extra(path)), words)


# ---------------------------------------------------------------------------- bad inputs

def assert_fails(res, words=""):
    assert res.returncode == 2, (res.returncode, res.stdout, res.stderr)
    assert res.stdout == ""
    lines = res.stderr.splitlines()
    assert len(lines) == 1 and lines[0].startswith("pulse.py: "), res.stderr
    assert words in lines[0], lines[0]


def good_text():
    t = grid(20e-9)
    return wrdata_text(t, wavelet(t, 2e-9), -wavelet(t, 2e-9))


def edit_line(text, n, new):
    lines = text.split("\n")
    lines[n] = new(lines[n])
    return "\n".join(lines)


BAD_TEXT = {  # name: (file text, extra arguments, words in the message)
    "empty": ("", [], "empty"),
    "blank": (" \n\n", [], "empty"),
    "cut mid-line": (good_text()[:-20], [], "truncated"),
    "non-numeric": (edit_line(good_text(), 100, lambda s: s.replace("e-", "x-", 1)), [], "line 101"),
    "two points": (edit_line(good_text(), 100, lambda s: s.replace(".", ".1.", 1)), [], "line 101"),
    "text line": (edit_line(good_text(), 10, lambda s: "Warning: singular matrix"), [], "line 11"),
    "short line": (edit_line(good_text(), 50, lambda s: " ".join(s.split()[:3])), [], "line 51"),
    "odd columns": ("".join(" ".join(ln.split()[:3]) + "\n" for ln in good_text().splitlines()), [], "columns"),
    "nan": (edit_line(good_text(), 70, lambda s: " ".join(s.split()[:3] + ["nan"])), [], "line 71"),
    "-nan": (edit_line(good_text(), 70, lambda s: " ".join(s.split()[:3] + ["-nan"])), [], "finite"),
    "overflow": (edit_line(good_text(), 70, lambda s: " ".join(s.split()[:3] + ["1e999"])), [], "line 71"),
    "header line": (" time v(p) time v(n)\n" + good_text(), [], "header"),
    "other time axis": (edit_line(good_text(), 70, lambda s: " ".join(s.split()[:2] + ["0.5", "0"])), [], "line 71"),
    "blank line inside": (edit_line(good_text(), 70, lambda s: ""), [], "line 71"),
    "time backwards": (edit_line(good_text(), 70, lambda s: " 1.0e-10 0 1.0e-10 0"), [], "backwards"),
    "column 2": (good_text(), ["--col", 2], "out of range"),
    "column -1": (good_text(), ["--col", -1], "out of range"),
    "window 2 ns": (good_text(), ["--from", 2e-9, "--to", 4e-9], "shorter than 3 ns"),
    "window past end": (good_text(), ["--from", 0, "--to", 30e-9], "outside"),
    "window before start": (good_text(), ["--from", -5e-9, "--to", 5e-9], "outside"),
    "window reversed": (good_text(), ["--from", 8e-9, "--to", 2e-9], "not after"),
    "bad number": (good_text(), ["--from", "2n"], "--from"),
    "good without burst": (good_text(), ["--good", *LIMITS], "--good"),
    "burst and window": (good_text(), ["--burst", 0, 5e-9, 2, "--from", 0], "do not combine"),
    "burst past end": (good_text(), ["--burst", 0, 8e-9, 3], "reach outside"),
    "burst flat window": (good_text(), ["--burst", 0, 6e-9, 3], "wavelet 1: flat"),
}


@pytest.mark.parametrize("name", BAD_TEXT)
def test_bad_input(tmp_path, name):
    text, args, words = BAD_TEXT[name]
    f = tmp_path / "bad.dat"
    f.write_text(text)
    assert_fails(cli(f, *args), words)


def test_missing_file(tmp_path):
    assert_fails(cli(tmp_path / "none.dat"), "no such file")


def test_too_few_points(tmp_path):
    t = np.linspace(0, 10e-9, 40)
    assert_fails(cli(write(tmp_path / "few.dat", t, wavelet(t, 2e-9))), "40 points")


def test_flat_window(tmp_path):
    t = grid(10e-9)
    x = 0.6 + 1e-4 * np.sin(2 * np.pi * 499.2e6 * t)
    assert_fails(cli(write(tmp_path / "flat.dat", t, x)), "flat")


def test_spectrum_peak_at_dc(tmp_path):
    t = grid(10e-9)
    x = 0.7 * np.exp(-((t - 5e-9) / 1e-9) ** 2)
    assert_fails(cli(write(tmp_path / "dc.dat", t, x)), "DC")


def test_band_reaches_dc(tmp_path):
    # A wavelet on a unipolar bump whose energy at DC is about -7 dB from the peak.
    t = grid(20e-9)
    x = gauss_sine(t, 499.2e6, 1.14e-9, 10e-9) + 0.5 * 0.35 * np.exp(-((t - 10e-9) / 0.5e-9) ** 2)
    assert_fails(cli(write(tmp_path / "lowband.dat", t, x)), "down to DC")


def test_case_truncated():
    # A wavelet file cut in its last line: fails; without the cut line it measures.
    f = CASES / "pulse_truncated.dat"
    assert not f.read_text().endswith("\n")
    assert_fails(cli(f), "truncated")


def test_case_truncated_rest_is_good(tmp_path):
    text = (CASES / "pulse_truncated.dat").read_text()
    fixed = tmp_path / "fixed.dat"
    fixed.write_text(text[:text.rindex("\n") + 1])
    got = ok(cli(fixed))
    assert got["polarity"] == 1 and got["vpp_v"] == pytest.approx(0.70, abs=2e-4)


def test_case_garbled(tmp_path):
    f = CASES / "pulse_garbled.dat"
    res = cli(f, "--col", 1)
    assert_fails(res, "non-numeric")
    n = int(res.stderr.split("line ")[1].split(":")[0])
    lines = f.read_text().split("\n")
    del lines[n - 1]
    fixed = tmp_path / "fixed.dat"
    fixed.write_text("\n".join(lines))
    got = ok(cli(fixed, "--col", 1))
    assert got["polarity"] == 1 and got["vpp_v"] == pytest.approx(0.70, abs=2e-4)


# ---------------------------------------------------------------------------- as a module

def test_importable():
    t = grid(10e-9)
    r = pulse.measure(t, wavelet(t, 2e-9))
    assert r["polarity"] == 1 and r["vpp_v"] == pytest.approx(0.70, abs=2e-4)
    with pytest.raises(pulse.MeasError):
        pulse.measure(t, np.zeros_like(t))

#!/usr/bin/env python3
"""bospulse command benches: trim at this corner, then the whole circuit on transistors.

    python3 scripts/bp_bench.py trim     # the trim alone: prints code, count, f_ring_mhz
    python3 scripts/bp_bench.py pulse    # trim, long idle, one rising and one falling TRIG edge
    python3 scripts/bp_bench.py burst    # trim, 8 TRIG edges at 100 MHz (4 rising, 4 falling)
    python3 scripts/bp_bench.py wake     # trim, power-down, EN rises, TRIG every 10 ns
    python3 scripts/bp_bench.py ring     # test-mode ring at codes 0, 64, 65, 66, 127; start-up at 127
    python3 scripts/bp_bench.py fring    # f_ring*: sweep codes at tt, ring and wavelet, interpolate

Under signoff (a [[bench]] command) the corner comes from $SIGNOFF_HEADER (models, .temp, vdd,
vref), the blocks from $SIGNOFF_NETLIST, and every run goes into $SIGNOFF_DIR. By hand
(`make pulse`), --corner NAME writes the same header from tools/hsim and takes spice/bp_*.spice.

The trim (one procedure for every bench that needs a code, no result shared between benches):
transistor ring runs of bp_dac + bp_vcdl (taps loaded by bp_edge, RING_OUT by its wire) give
the ring frequency at a code; rtl/bp_trim.sv searches the code-to-ring curve in Icarus against
TARGET (scripts/trim_search.py). The curve is measured where the search needs it: the search
runs on a curve interpolated from the codes measured so far; each code it visited and that was
not yet measured is run on transistors, and the search runs again, until every code it visits
is a transistor figure. Its answer is then the answer of bp_trim on the transistor curve.

Exit status is non-zero when any simulation, measurement or search fails.
"""
import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import hsim  # noqa: E402  (tools/hsim.py: corners, header, ngspice start-up and its error lines)

F_REF_MHZ = 32.0          # REFCLK of bp_trim
WIN = 256                 # REFCLK cycles in a ring window
# f_ring*: the ring frequency whose typical transistor wavelet centres on 499.2 MHz.
# Written by `make fring` (python3 scripts/bp_bench.py fring --corner tt); the run is in docs/fring.md.
F_RING_STAR_MHZ = float((ROOT / "signoff/fring_mhz.txt").read_text().split()[0]) if (ROOT / "signoff/fring_mhz.txt").exists() else None

F0_MIN, F0_MAX = 474.2, 524.2      # centre frequency, MHz (the specification's limits)
VPP_MIN, VPP_MAX = 0.55, 0.90      # V
BW_MIN = 400.0                     # MHz
MAX_RUNS = 40                      # ring runs in one trim, at most


class BenchError(Exception):
    pass


# ---------------------------------------------------------------- context

class Ctx:
    """Where a run's files go, and the header and netlist of this corner."""

    def __init__(self, corner=None):
        if os.environ.get("SIGNOFF_HEADER"):
            self.header = Path(os.environ["SIGNOFF_HEADER"])
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
            self.dir = Path(os.environ["SIGNOFF_DIR"])
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.vref = float(os.environ["SIGNOFF_VREF"])
            self.corner = os.environ.get("SIGNOFF_CORNER", "?")
            self.env = dict(os.environ)
        else:
            corner = corner or "tt"
            self.corner = corner
            self.dir = Path(os.environ.get("BP_BENCH_DIR", ROOT / "build" / "bench" / corner))
            self.dir.mkdir(parents=True, exist_ok=True)
            _, self.vdd, _, _, self.vref = hsim.CORNERS[corner]
            self.header = self.dir / "header.spice"
            self.header.write_text(hsim.header(corner, blocks=False))
            self.netlist = self.dir / "cells.spice"
            self.netlist.write_text("".join((ROOT / "spice" / f"{leaf}.spice").read_text() + "\n" for leaf in hsim.LEAVES))
            self.env = hsim.environment(self.dir)

    def spice(self, name, body):
        """Run one ngspice deck in its own folder; return the log text. Raises on any error."""
        folder = self.dir / name
        folder.mkdir(parents=True, exist_ok=True)
        deck = folder / "deck.sp"
        deck.write_text(f"* {name} at {self.corner}\n.include {self.header}\n.include {self.netlist}\n{body}\n.end\n")
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=self.env, capture_output=True, text=True, timeout=1800)
        log = done.stdout + done.stderr
        (folder / "run.log").write_text(log)
        bad = hsim.ERRORS.search(log)
        if done.returncode != 0 or bad:
            raise BenchError(f"ngspice failed in {folder}: {bad.group(0) if bad else 'exit ' + str(done.returncode)}")
        return log


def meas_value(log, name):
    m = re.search(rf"(?mi)^{name}\s*=\s*([-+0-9.eE]+)", log)
    if not m:
        raise BenchError(f"no figure {name} in the log")
    return float(m.group(1))


# ---------------------------------------------------------------- stimulus

def code_bits(code):
    if not 0 <= code <= 127:
        raise BenchError(f"code {code} outside 0..127")
    return {f"d{i}": (code >> i) & 1 for i in range(5)} | {"cs0": (code >> 5) & 1, "cs1": (code >> 6) & 1}


def static_inputs(ctx, code):
    """The code's pins, driven through 1 kOhm, as the trim logic's outputs would hold them."""
    lines = []
    for pin, bit in code_bits(code).items():
        lines.append(f"v{pin} {pin}_s 0 {ctx.vdd if bit else 0}")
        lines.append(f"r{pin} {pin}_s {pin} 1k")
    return "\n".join(lines)


def supplies(ctx):
    return (f"vdd vdd 0 {ctx.vdd}\n"
            f"vref vref_s 0 {ctx.vref}\nrref vref_s vref 10\n")


def pwl_edges(name, node, r, times, start, vdd, tr=100e-12):
    """A source toggling at the given times (first toggle from `start`), through r ohm."""
    pts, level = [(0.0, start)], start
    for t in times:
        pts.append((t, level))
        level = vdd - level
        pts.append((t + tr, level))
    body = " ".join(f"{t:.4g} {v:.4g}" for t, v in pts)
    return f"v{name} {node}_s 0 pwl({body})\nr{name} {node}_s {node} {r}"


# ---------------------------------------------------------------- ring runs and the trim

RING_PERIOD_MEAS = ".meas tran tper trig v(ro) val={h} rise=3 targ v(ro) val={h} rise=5\n.meas tran f_ring_mhz param='2/tper/1e6'"


def ring_deck(ctx, code, t_ring, t_stop, meas=None):
    """Ring run of bp_dac + bp_vcdl (taps on bp_edge) at a code; RING rises at t_ring. meas:
    the deck's .meas lines (default: the period from the 3rd to the 5th rise and f_ring_mhz)."""
    meas = meas or RING_PERIOD_MEAS.format(h=ctx.vdd / 2)
    return f"""{supplies(ctx)}
{static_inputs(ctx, code)}
ven en_s 0 pwl(0 0 1n 0 1.1n {ctx.vdd})
ren en_s en 1k
vtrig trig_s 0 0
rtrig trig_s trig 1k
vring ring_s 0 pwl(0 0 {t_ring:.4g} 0 {t_ring + 1e-10:.4g} {ctx.vdd})
rring ring_s ring 100
xdac vref en d0 d1 d2 d3 d4 vctrl vdd 0 bp_dac
xvcdl trig en ring vctrl cs0 cs1 t1 t2 t3 t4 t5 t1b t2b t3b t4b t5b ro vdd 0 bp_vcdl
xedge t1 t2 t3 t4 t5 t1b t2b t3b t4b t5b p1b p2 p3b p4 vdd 0 bp_edge
cw_vctrl vctrl 0 20f
cw_ro ro 0 15f
.save v(ro)
.tran 0.05n {t_stop:.4g}
{meas}
"""


def measured_ring(ctx, name, code, windows, meas, names):
    """Run the ring at a code with each transient length in turn until every measure in names
    is found (a slow ring needs a longer window); return their values. Other failures raise."""
    for t_stop in windows:
        try:
            log = ctx.spice(name, ring_deck(ctx, code, 40e-9, t_stop, meas))
            return [meas_value(log, n) for n in names]
        except BenchError as e:
            if "measure" not in str(e).lower() and "no figure" not in str(e):
                raise
    raise BenchError(f"the ring at code {code} gave too few edges in {windows[-1] * 1e9:.0f} ns")


def ring_mhz(ctx, code, guess_mhz=100.0):
    """Transistor ring frequency at a code, from the 3rd to the 5th rising edge of RING_OUT.
    RING rises at 40 ns, once the DAC has settled (<= 30 ns at ss_cold)."""
    windows = [40e-9 + stretch * 6.5 / (guess_mhz * 1e6) for stretch in (1.0, 2.5)]
    return measured_ring(ctx, f"ring/code{code:03d}", code, windows, None, ["f_ring_mhz"])[0]


def target_count():
    if F_RING_STAR_MHZ is None:
        raise BenchError("signoff/fring_mhz.txt is missing: run `make fring` first")
    return round(F_RING_STAR_MHZ * WIN / F_REF_MHZ)


# Prior shape of the code-to-ring curve (MHz at tt, VCTRL 0.70 0.75 0.80 0.85 0.90 1.00 V in each
# coarse band), from the ring sweeps of bp_vcdl made while sizing it (docs/design-notes.md). It
# only steers which codes the first searches visit; every code the final search visits is run
# on transistors.
PRIOR_V = [0.70, 0.75, 0.80, 0.85, 0.90, 1.00]
PRIOR_MHZ = [[235.3, 193.4, 172.8, 160.1, 152.3, 143.5],
             [142.6, 131.8, 123.8, 118.6, 115.3, 111.4],
             [108.5, 102.5, 98.2, 95.5, 93.8, 91.7],
             [88.4, 84.5, 82.0, 80.4, 79.4, 78.3]]


def prior_mhz(code):
    v = 0.699 + 0.00971 * (code & 31)        # bp_dac's tap voltage at VREF = 1 V
    row = PRIOR_MHZ[code >> 5]
    for (v1, f1), (v2, f2) in zip(zip(PRIOR_V, row), zip(PRIOR_V[1:], row[1:])):
        if v <= v2:
            return f1 + (f2 - f1) * (v - v1) / (v2 - v1)
    return row[-1]


def interpolated_curve(measured):
    """128 frequencies: measured codes as they are; the rest the prior shape, scaled by the ratio
    measured/prior of the measured codes (linear in code between them, held beyond)."""
    known = sorted(measured)
    ratio = {c: math.log(measured[c] / prior_mhz(c)) for c in known}
    curve = []
    for c in range(128):
        if c in measured:
            curve.append(measured[c])
            continue
        lo = max((k for k in known if k < c), default=None)
        hi = min((k for k in known if k > c), default=None)
        if lo is not None and hi is not None:
            r = ratio[lo] + (ratio[hi] - ratio[lo]) * (c - lo) / (hi - lo)
        else:
            r = ratio[lo if lo is not None else hi] if known else 0.0
        curve.append(prior_mhz(c) * math.exp(r))
    return curve


def search(ctx, curve, target, tag):
    folder = ctx.dir / "trim" / tag
    folder.mkdir(parents=True, exist_ok=True)
    cfile = folder / "curve.txt"
    cfile.write_text("".join(f"{c} {f:.9g}\n" for c, f in enumerate(curve)))
    done = subprocess.run([sys.executable, str(ROOT / "scripts/trim_search.py"), "--curve", str(cfile),
                           "--target", str(target), "--build", str(folder)], capture_output=True, text=True, timeout=300)
    if done.returncode != 0:
        raise BenchError(f"trim search failed: {done.stderr.strip()[:300]}")
    out = {k: int(v) for k, v in re.findall(r"(?m)^(\w+) = (\d+)$", done.stdout)}
    log = (folder / "bp_trim_run.log").read_text()
    visited = sorted({int(c) for c in re.findall(r"(?m)^window \d+ code (\d+)", log)})
    if not visited or "code" not in out:
        raise BenchError(f"the search printed no windows or no code: {done.stdout[:200]}")
    return out, visited


def trim(ctx):
    """Returns (code, f_ring at code in MHz, count, range_err, runs)."""
    target = target_count()
    f_guess = F_RING_STAR_MHZ
    measured = {}
    for step in range(MAX_RUNS):
        out, visited = search(ctx, interpolated_curve(measured), target, f"pass{step}")
        todo = [c for c in visited if c not in measured]
        if not todo:
            code = out["code"]
            return code, measured[code], out["count"], out["range_err"], len(measured)
        for c in todo:
            measured[c] = ring_mhz(ctx, c, f_guess)
        if len(measured) > MAX_RUNS:
            break
    raise BenchError(f"the trim needed more than {MAX_RUNS} ring runs")


def print_trim(code, f, count, err, runs, target):
    print(f"code = {code}")
    print(f"f_ring_mhz = {f:.3f}")
    print(f"count = {count}")
    print(f"target = {target}")
    print(f"range_err = {err}")
    print(f"ring_runs = {runs}")


# ---------------------------------------------------------------- the whole circuit

def top_deck(ctx, code, trig_times, t_en, t_stop, save_supply=False):
    lines = [f".include {ROOT / 'spice/bospulse.spice'}", supplies(ctx), static_inputs(ctx, code),
             pwl_edges("en", "en", "1k", [t_en], 0.0, ctx.vdd),
             "vmute mute_s 0 0\nrmute mute_s mute 1k\nvring ring_s 0 0\nrring ring_s ring 1k",
             pwl_edges("trig", "trig", "100", trig_times, 0.0, ctx.vdd),
             "xdut vdd 0 vref en mute ring trig d0 d1 d2 d3 d4 cs0 cs1 ro port bospulse",
             "cw_ro ro 0 15f",
             "* PORT: 50 ohm antenna and 0.3 pF of pad",
             "rload port 0 50\ncpad port 0 0.3p",
             f".save v(port) i(vdd) i(vref)",
             f".tran 0.1n {t_stop:.4g}",
             ".control\nrun\nwrdata port.txt v(port)"]
    if save_supply:
        lines.append("wrdata supply.txt i(vdd) i(vref)")
    lines.append(".endc")
    return "\n".join(lines)


def pulse_py(args):
    done = subprocess.run([sys.executable, str(ROOT / "meas/pulse.py"), *map(str, args)], capture_output=True, text=True)
    if done.returncode != 0:
        raise BenchError(f"pulse.py: {done.stderr.strip()}")
    return done.stdout


def figures(text):
    return {k: float(v) for k, v in re.findall(r"(?m)^(\w+) = ([-+0-9.eE]+)$", text)}


def bench_pulse(ctx):
    code, f, count, err, runs = trim(ctx)
    print_trim(code, f, count, err, runs, target_count())
    t_en, t_rise, t_fall = 5e-9, 500e-9, 600e-9        # 0.5 us idle before the first edge (R5: the
    # idle bench shows the delay after 10 ns and after 10 us equal within 0.12 %)
    ctx.spice("pulse", top_deck(ctx, code, [t_rise, t_fall], t_en, t_fall + 20e-9))
    wave = ctx.dir / "pulse" / "port.txt"
    for edge, t in (("rise", t_rise), ("fall", t_fall)):
        print(f"# {edge} edge")
        try:
            got = figures(pulse_py([wave, "--from", t - 1e-9, "--to", t + 15e-9]))
        except BenchError as e:
            # a wavelet that can't be measured is a failed figure, printed as nan, not a skip
            print(f"# {edge} edge not measured: {str(e).replace('pulse.py: ', '')}")
            got = dict.fromkeys(("f0_mhz", "bw10_mhz", "vpp_v", "polarity"), math.nan)
        for key in ("f0_mhz", "bw10_mhz", "vpp_v", "polarity"):
            print(f"{key} = {got[key]:g}")


def bench_burst(ctx):
    code, f, count, err, runs = trim(ctx)
    print_trim(code, f, count, err, runs, target_count())
    t_en, t0, period, n = 5e-9, 300e-9, 10e-9, 8
    edges = [t0 + k * period for k in range(n)]
    ctx.spice("burst", top_deck(ctx, code, edges, t_en, t0 + n * period + 10e-9, save_supply=True))
    wave = ctx.dir / "burst" / "port.txt"
    got = pulse_py([wave, "--burst", t0 - 0.5e-9, period, n, "--good", F0_MIN, F0_MAX, VPP_MIN, VPP_MAX, BW_MIN])
    print(got.strip())
    # energy per pulse: all supplies and the reference over the n periods of the burst
    rows = [list(map(float, l.split())) for l in (ctx.dir / "burst" / "supply.txt").read_text().splitlines() if l.strip()]
    if len(rows) < 100 or any(len(r) != 4 for r in rows):
        raise BenchError("supply.txt is short or garbled")
    a, b = t0, t0 + n * period
    e = 0.0
    for (t1, i1, _, r1), (t2, i2, _, r2) in zip(rows, rows[1:]):
        lo, hi = max(t1, a), min(t2, b)
        if hi > lo:
            p1 = -(i1 * ctx.vdd + r1 * ctx.vref)
            p2 = -(i2 * ctx.vdd + r2 * ctx.vref)
            e += 0.5 * (p1 + p2) * (hi - lo)
    print(f"energy_pj = {e / n * 1e12:.3f}")


def bench_wake(ctx):
    code, f, count, err, runs = trim(ctx)
    print_trim(code, f, count, err, runs, target_count())
    t_en, period, n = 100e-9, 10e-9, 40
    edges = [t_en + 1e-9 + k * period for k in range(n)]
    ctx.spice("wake", top_deck(ctx, code, edges, t_en, t_en + n * period + 1e-9))
    got = pulse_py([ctx.dir / "wake" / "port.txt", "--wake", t_en, period, n])
    print(got.strip())


def bench_ring(ctx):
    """Ring frequency at the lowest, middle and highest codes, range, fine steps near the middle
    (64 to 65 to 66), and the start-up at code 127: periods from RING rising until the period
    at tap 5 (RING_OUT) is within 1 % of its settled value (the mean of periods 9 and 10)."""
    f = {c: ring_mhz(ctx, c, g) for c, g in ((0, 230.0), (64, 110.0), (65, 110.0), (66, 110.0))}
    meas = "\n".join(f".meas tran q{k} trig v(ro) val={ctx.vdd / 2} rise={k} targ v(ro) val={ctx.vdd / 2} rise={k + 1}"
                     for k in range(1, 11))
    windows = [40e-9 + 11.5 / f_guess for f_guess in (70e6, 35e6, 18e6)]   # until 11 edges fit
    q = measured_ring(ctx, "ring/start127", 127, windows, meas, [f"q{k}" for k in range(1, 11)])
    settled = 0.5 * (q[8] + q[9])
    start = max((k + 1 for k in range(10) if abs(q[k] / settled - 1) > 0.01), default=0)
    steps = [abs(f[65] / f[64] - 1), abs(f[66] / f[65] - 1)]
    print(f"f_lowest_mhz = {f[0]:.3f}")
    print(f"f_middle_mhz = {f[64]:.3f}")
    print(f"f_highest_mhz = {1e-6 / settled:.3f}")
    print(f"range_ratio = {f[0] * settled * 1e6:.4f}")
    print(f"max_step_pct = {100 * max(steps):.3f}")
    print(f"start_periods = {start}")


def bench_fring(ctx):
    """f_ring*: at this corner, the ring and the wavelets of a rising and a falling TRIG edge at
    codes around the target; the mean f0 of the two edges is interpolated to 499.2 MHz in
    log(ring frequency). Returns f_ring* in MHz."""
    rows = []
    for code in (24, 31, 36, 40, 48):
        fr = ring_mhz(ctx, code, 130.0)
        name = f"fring/code{code:03d}"
        ctx.spice(name, top_deck(ctx, code, [300e-9, 400e-9], 5e-9, 420e-9))
        wave = ctx.dir / name / "port.txt"
        got = [figures(pulse_py([wave, "--from", t - 1e-9, "--to", t + 15e-9])) for t in (300e-9, 400e-9)]
        f0 = 0.5 * (got[0]["f0_mhz"] + got[1]["f0_mhz"])
        rows.append((code, fr, f0))
        print(f"code {code} ring {fr:.3f} MHz f0 rise {got[0]['f0_mhz']:.2f} fall {got[1]['f0_mhz']:.2f} "
              f"mean {f0:.2f} MHz vpp {got[0]['vpp_v']:.3f} {got[1]['vpp_v']:.3f} V")
    rows.sort(key=lambda r: r[1])
    for (c1, r1, f1), (c2, r2, f2) in zip(rows, rows[1:]):
        if (f1 - 499.2) * (f2 - 499.2) <= 0 and f1 != f2:
            a = (499.2 - f1) / (f2 - f1)
            star = math.exp(math.log(r1) + a * (math.log(r2) - math.log(r1)))
            print(f"f_ring_star_mhz = {star:.3f}")
            return star
    raise BenchError("499.2 MHz is not inside the swept codes")


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("bench", choices=["trim", "pulse", "burst", "wake", "ring", "fring"])
    ap.add_argument("--corner", help="hand runs only (signoff gives the corner itself)")
    a = ap.parse_args(argv)
    try:
        ctx = Ctx(a.corner)
        if a.bench == "trim":
            print_trim(*trim(ctx), target_count())
        elif a.bench == "fring":
            star = bench_fring(ctx)
            if not os.environ.get("SIGNOFF_HEADER"):
                (ROOT / "signoff/fring_mhz.txt").write_text(
                    f"{star:.3f}\n# f_ring* in MHz: written by `make fring` (python3 scripts/bp_bench.py fring --corner tt),\n"
                    f"# the schematic at tt with estimated wire loads.\n")
        else:
            {"pulse": bench_pulse, "burst": bench_burst, "wake": bench_wake, "ring": bench_ring}[a.bench](ctx)
    except (BenchError, OSError, subprocess.TimeoutExpired, KeyError, ValueError) as e:
        print(f"bp_bench: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

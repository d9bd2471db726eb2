#!/usr/bin/env python3
"""bospulse command benches: trim at this corner, then the whole circuit on transistors.

    python3 scripts/bp_bench.py trim     # the trim alone: prints code, count, f_ring_mhz
    python3 scripts/bp_bench.py pulse    # trim, long idle, one rising and one falling TRIG edge
    python3 scripts/bp_bench.py burst    # trim, 8 TRIG edges at 100 MHz (4 rising, 4 falling)
    python3 scripts/bp_bench.py wake     # trim, power-down, EN rises, TRIG every 10 ns
    python3 scripts/bp_bench.py ring     # ring at codes 0, 128, 255 and both sides of every band
                                         # boundary; start-up at 255
    python3 scripts/bp_bench.py range    # the core alone: ring at the window's ends, target margin
    python3 scripts/bp_bench.py fring    # f_ring*: sweep codes at tt, ring and wavelet, interpolate
    python3 scripts/bp_bench.py accuracy # F12: ring and wavelets with 4x smaller time steps

Under signoff (a [[bench]] command) the corner comes from $SIGNOFF_HEADER (models, .temp, vdd,
vref), the blocks from $SIGNOFF_NETLIST, and every run goes into $SIGNOFF_DIR. By hand
(`make pulse`), --corner NAME writes the same header from tools/hsim and takes spice/bp_*.spice.

The trim (one procedure for every bench that needs a code):
transistor ring runs of bp_dac + bp_vcdl (taps loaded by bp_edge, RING_OUT by its wire) give
the ring frequency at a code; rtl/bp_trim.sv searches the code-to-ring curve in Icarus against
TARGET (scripts/trim_search.py). The curve is measured where the search needs it: the search
runs on a curve interpolated from the codes measured so far; the first code on its path (in
the order it visited them) that is not yet measured is run on transistors, and the search runs
again, until every code it visits is a transistor figure. Its answer is then the answer of
bp_trim on the transistor curve. Each ring run's code, frequency and seconds are printed to
stderr as it ends (progress), and the bench prints ring_runs and ring_seconds.

One trim for each circuit and corner: pulse, burst and wake at one corner trim the same netlist
to the same code, so the first bench to trim writes its answer (code, count, the ring figures it
measured) to build/trim_shared/KEY.json, KEY the SHA-256 of everything the trim reads (header,
netlist, scripts, rtl/, tb/, the f_ring* it read); a bench that finds the file takes the code
from it, and prints trim_shared = 1 with ring_runs = 0 (the runs were counted by the bench that
made it). Benches that start together wait on the file's lock rather than trim twice. A
mismatch sample has its own header, so its own key.

A ring run: EN high from DC, so the operating point has VCTRL settled and the line static;
RING rises at 1 ns; the period is taken from the 2nd to the 4th rising edge of RING_OUT. A run
whose operating point fell back to a transient one is a failed run (design review F1).

Exit status is non-zero when any simulation, measurement or search fails.
"""
import argparse
import fcntl
import hashlib
import json
import math
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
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
MAX_RUNS = 24                      # ring runs in one trim, at most
NBITS = 8                          # code {CS2 CS1 CS0 D4..D0}
NCODES = 1 << NBITS
BAND = 32                          # codes in one coarse band (the DAC's 5 bits)
RING_DIV = 2                       # bp_trim counts ring_clk divided by two in its first flop
COUNT_OFFSET = 1                   # the stop retiming adds one divided count to a window (rtl/bp_trim.sv)
TAP_TEST_A = 1e-6                  # current pushed into VCTRL to read the DAC's tap resistance


class BenchError(Exception):
    pass


# ---------------------------------------------------------------- context

class Ctx:
    """Where a run's files go, and the header and netlist of this corner."""

    def __init__(self, corner=None, seed=None, tstep_div=1):
        self.tstep_div = tstep_div       # hand runs only: time steps divided by this (F12)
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
            self.header.write_text(hsim.header(corner, seed, blocks=False))
            self.netlist = self.dir / "cells.spice"
            # spice/, as signoff/bospulse.toml simulates it; the core's extraction with
            # BP_CORE=extracted (tools/hsim.py leaf_path)
            self.netlist.write_text("".join(hsim.leaf_path(leaf).read_text() + "\n" for leaf in hsim.LEAVES))
            self.env = hsim.environment(self.dir)

    def loads(self):
        """The taps' next stage, bp_edge, from spice/ where the netlist does not hold it (the
        core's own configuration lists bp_vcdl alone)."""
        if re.search(r"(?mi)^\.subckt\s+bp_edge\s", self.netlist.read_text()):
            return ""
        return f".include {ROOT / 'spice/bp_edge.spice'}\n"

    def line_nodeset(self, line="xvcdl"):
        """The static line (TRIG low, RING low) as .nodeset values of the instance `line`:
        every cell output and the mux output low, the loopback high, and where the netlist is
        the schematic (whose hierarchy names them LINE.xcK.a) the cells' inner outputs high.
        Without it the operating point needed source stepping (tt) or failed (ss_cold)."""
        v = [f"v({line}.n{i})=0" for i in range(5)] + [f"v({line}.lin)=0", f"v({line}.lb)={self.vdd}"]
        if re.search(r"(?mi)^\.subckt\s+bp_vcdl_cell\s", self.netlist.read_text()):
            v += [f"v({line}.xc{i}.a)={self.vdd}" for i in range(5)]
        return " ".join(v)

    def spice(self, name, body):
        """Run one ngspice deck in its own folder; return the log text. Raises on any error."""
        folder = self.dir / name
        folder.mkdir(parents=True, exist_ok=True)
        deck = folder / "deck.sp"
        deck.write_text(f"* {name} at {self.corner}\n.include {self.header}\n.include {self.netlist}\n"
                        f"{self.loads()}{body}\n.end\n")
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=self.env, capture_output=True, text=True, timeout=1800)
        log = done.stdout + done.stderr
        (folder / "run.log").write_text(log)
        bad = hsim.ERRORS.search(log)
        if done.returncode != 0 or bad:
            raise BenchError(f"ngspice failed in {folder}: {bad.group(0) if bad else 'exit ' + str(done.returncode)}")
        if hsim.TRANSIENT_OP.search(log):
            raise BenchError(f"the operating point fell back to a transient one in {folder} (F1)")
        return log


def meas_value(log, name):
    m = re.search(rf"(?mi)^{name}\s*=\s*([-+0-9.eE]+)", log)
    if not m:
        raise BenchError(f"no figure {name} in the log")
    return float(m.group(1))


# ---------------------------------------------------------------- stimulus

def code_bits(code):
    if not 0 <= code < NCODES:
        raise BenchError(f"code {code} outside 0..{NCODES - 1}")
    return {f"d{i}": (code >> i) & 1 for i in range(5)} | {f"cs{i}": (code >> (5 + i)) & 1 for i in range(NBITS - 5)}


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

T_RING = 1e-9             # RING rises here; EN is high from DC, so VCTRL has settled in the op
RING_PERIOD_MEAS = ".meas tran tper trig v(ro) val={h} rise=2 targ v(ro) val={h} rise=4\n.meas tran f_ring_mhz param='2/tper/1e6'"


def dac_source(ctx, code):
    """VCTRL from bp_dac at the code's D bits (the macro's own path)."""
    return "xdac vref en d0 d1 d2 d3 d4 vctrl vdd 0 bp_dac"


def dac_window(ctx):
    """bp_dac's window at this corner, from its operating point (schematic, spice/bp_dac.spice
    where the netlist does not hold it): VCTRL and the tap resistance at D = 0 and D = 31, the
    resistance from VCTRL's rise with TAP_TEST_A pushed into it (the tap switch and the EN
    switch included, which fixed fractions of VREF left out)."""
    if getattr(ctx, "window", None):
        return ctx.window
    inc = "" if re.search(r"(?mi)^\.subckt\s+bp_dac\s", ctx.netlist.read_text()) else f".include {ROOT / 'spice/bp_dac.spice'}\n"
    dac = []
    for name, pin, inj in (("a", "lo", 0), ("b", "hi", 0), ("c", "lo", TAP_TEST_A), ("d", "hi", TAP_TEST_A)):
        dac.append(f"x{name} vref en {' '.join([pin] * 5)} v{name} vdd 0 bp_dac")
        if inj:
            dac.append(f"i{name} 0 v{name} {inj}")
    log = ctx.spice("ring/dac_window", f"""{inc}{supplies(ctx)}ven en 0 {ctx.vdd}
vhi hi 0 {ctx.vdd}
vlo lo 0 0
{chr(10).join(dac)}
.control
op
echo "window va $&v(va) vb $&v(vb) vc $&v(vc) vd $&v(vd)"
.endc""")
    m = re.search(r"window va (\S+) vb (\S+) vc (\S+) vd (\S+)", log)
    if not m:
        raise BenchError("the DAC's window was not printed")
    va, vb, vc, vd = map(float, m.groups())
    ctx.window = ((va, (vc - va) / TAP_TEST_A), (vb, (vd - vb) / TAP_TEST_A))
    print(f"window_bottom_v = {va:.4f}\nwindow_top_v = {vb:.4f}")
    print(f"tap_ohm_bottom = {ctx.window[0][1]:.0f}\ntap_ohm_top = {ctx.window[1][1]:.0f}")
    return ctx.window


def window_source(ctx, code):
    """VCTRL from an ideal source through the DAC's tap resistance, at the window's bottom for
    D = 0 and its top for D = 31, both from bp_dac's operating point at this corner (the core
    alone, bench `range` of bp_vcdl.toml)."""
    d = code % BAND
    if d not in (0, BAND - 1):
        raise BenchError(f"the window source serves D = 0 or 31, not {d}")
    v, r = dac_window(ctx)[0 if d == 0 else 1]
    return f"vwin vwin_s 0 {v:.6g}\nrwin vwin_s vctrl {r:.6g}"


def ring_deck(ctx, code, t_stop, meas=None, vctrl=dac_source):
    """Ring run of bp_vcdl (taps on bp_edge) at a code, VCTRL from `vctrl` (bp_dac by default):
    EN high from DC, RING rising at T_RING. meas: the deck's .meas lines (default: the period
    from the 2nd to the 4th rise of RING_OUT, and f_ring_mhz)."""
    meas = meas or RING_PERIOD_MEAS.format(h=ctx.vdd / 2)
    return f"""{supplies(ctx)}
{static_inputs(ctx, code)}
ven en_s 0 {ctx.vdd}
ren en_s en 1k
vtrig trig_s 0 0
rtrig trig_s trig 1k
vring ring_s 0 pwl(0 0 {T_RING:.4g} 0 {T_RING + 1e-10:.4g} {ctx.vdd})
rring ring_s ring 100
{vctrl(ctx, code)}
xvcdl trig en ring vctrl {" ".join(f"cs{i}" for i in range(NBITS - 5))} t1 t2 t3 t4 t5 t1b t2b t3b t4b t5b ro vdd 0 bp_vcdl
xedge t1 t2 t3 t4 t5 t1b t2b t3b t4b t5b p1b p2 p3b p4 vdd 0 bp_edge
cw_vctrl vctrl 0 20f
cw_ro ro 0 15f
* the line is static in the operating point (TRIG low, RING low): every cell output low, the
* loopback high; without this the operating point needed source stepping
.nodeset {ctx.line_nodeset()} v(ro)=0
.save v(ro)
.tran {0.05e-9 / ctx.tstep_div:.4g} {t_stop:.4g}
{meas}
"""


class Progress:
    """Each ring run's code, frequency and seconds, printed to stderr as it ends."""

    def __init__(self):
        self.runs = []

    def add(self, code, mhz, seconds):
        self.runs.append((code, mhz, seconds))
        print(f"ring run {len(self.runs)}: code {code} {mhz:.3f} MHz {seconds:.1f} s", file=sys.stderr, flush=True)

    def print_figures(self):
        print(f"ring_runs = {len(self.runs)}")
        print(f"ring_seconds = {sum(r[2] for r in self.runs):.1f}")


PROGRESS = Progress()


def measured_ring(ctx, name, code, periods, guess_mhz, meas, names, vctrl=dac_source):
    """Run the ring at a code for T_RING + `periods` periods of the guess, then 2.5 and 6 times
    longer while a measure finds too few edges (a slower ring than guessed); return the values
    of the measures in names and the seconds of the run that gave them. Other failures raise."""
    for stretch in (1.0, 2.5, 6.0):
        t_stop = T_RING + stretch * periods / (guess_mhz * 1e6)
        t0 = time.monotonic()
        try:
            log = ctx.spice(name, ring_deck(ctx, code, t_stop, meas, vctrl))
            return [meas_value(log, n) for n in names], time.monotonic() - t0
        except BenchError as e:
            if "measure" not in str(e).lower() and "no figure" not in str(e):
                raise
    raise BenchError(f"the ring at code {code} gave too few edges in {t_stop * 1e9:.0f} ns")


def ring_mhz(ctx, code, guess_mhz=130.0, vctrl=dac_source):
    """Transistor ring frequency at a code, from the 2nd to the 4th rising edge of RING_OUT."""
    (f,), seconds = measured_ring(ctx, f"ring/code{code:03d}", code, 5.5, guess_mhz, None, ["f_ring_mhz"], vctrl)
    PROGRESS.add(code, f, seconds)
    return f


def target_count():
    """TARGET = f_ring* x WIN / f_REFCLK / RING_DIV, plus the stop retiming's count offset."""
    if F_RING_STAR_MHZ is None:
        raise BenchError("signoff/fring_mhz.txt is missing: run `make fring` first")
    return round(F_RING_STAR_MHZ * WIN / F_REF_MHZ / RING_DIV) + COUNT_OFFSET


# Prior shape of the code-to-ring curve: the ring period grows with the line's load, a fixed part
# plus a coarse unit per band and a fine part over the DAC's 32 codes a little wider than one
# unit (the bands overlap). It only steers which codes the first searches visit; every code the
# final search visits is run on transistors, and measured codes rescale it (interpolated_curve).
PRIOR_UNIT = 0.43          # one coarse unit, in units of the fixed part (about 4.5:1 over 0..255)
PRIOR_FINE = 0.49          # the fine span over D = 0..31, in the same units


def prior_mhz(code):
    return 130.0 * (1 + 3.5 * PRIOR_UNIT) / (1 + PRIOR_UNIT * (code // BAND) + PRIOR_FINE * (code % BAND) / (BAND - 1))


def interpolated_curve(measured):
    """NCODES frequencies: measured codes as they are; the rest the prior shape, scaled by the
    ratio measured/prior of the measured codes (linear in code between them, held beyond)."""
    known = sorted(measured)
    ratio = {c: math.log(measured[c] / prior_mhz(c)) for c in known}
    curve = []
    for c in range(NCODES):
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
    """One run of bp_trim's search in Icarus; returns its figures and the codes its windows
    visited, in the order visited."""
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
    visited = list(dict.fromkeys(int(c) for c in re.findall(r"(?m)^window \d+ code (\d+)", log)))
    if not visited or "code" not in out:
        raise BenchError(f"the search printed no windows or no code: {done.stdout[:200]}")
    return out, visited


def trim(ctx, measured=None):
    """Returns (code, f_ring at code in MHz, count, range_err). measured: ring figures already
    taken in this bench (code: MHz), added to."""
    target = target_count()
    measured = {} if measured is None else measured
    for step in range(MAX_RUNS + 1):
        out, visited = search(ctx, interpolated_curve(measured), target, f"pass{step}")
        todo = [c for c in visited if c not in measured]
        if not todo:
            code = out["code"]
            return code, measured[code], out["count"], out["range_err"]
        guess = interpolated_curve(measured)[todo[0]]
        measured[todo[0]] = ring_mhz(ctx, todo[0], guess)
    raise BenchError(f"the trim needed more than {MAX_RUNS} ring runs")


def print_trim(code, f, count, err, target):
    print(f"code = {code}")
    print(f"f_ring_mhz = {f:.3f}")
    print(f"count = {count}")
    print(f"target = {target}")
    print(f"range_err = {err}")
    PROGRESS.print_figures()


# ---------------------------------------------------------------- the whole circuit

def top_deck(ctx, code, trig_times, t_en, t_stop, save_supply=False):
    lines = [f".include {ROOT / 'spice/bospulse.spice'}", supplies(ctx), static_inputs(ctx, code),
             pwl_edges("en", "en", "1k", [t_en], 0.0, ctx.vdd),
             "vmute mute_s 0 0\nrmute mute_s mute 1k\nvring ring_s 0 0\nrring ring_s ring 1k",
             pwl_edges("trig", "trig", "100", trig_times, 0.0, ctx.vdd),
             f"xdut vdd 0 vref en mute ring trig {' '.join(code_bits(code))} ro port bospulse",
             "cw_ro ro 0 15f",
             "* the operating point is the power-down state (EN low until t_en): VCTRL at VSS, the",
             "* DAC's enable inverters, the static line; without it ss_cold's failed (design review F1)",
             f".nodeset v(xdut.vctrl)=0 v(xdut.xdac.enb)={ctx.vdd} v(xdut.xdac.en)=0 {ctx.line_nodeset('xdut.xvcdl')}",
             "* PORT: 50 ohm antenna and 0.3 pF of pad",
             "rload port 0 50\ncpad port 0 0.3p",
             f".save v(port) i(vdd) i(vref)",
             "* truncation error held 7x tighter than ngspice's default: inside the wavelet the",
             "* default steps moved f0 by about 1 MHz (design review F12; `make accuracy`)",
             ".option trtol=1",
             f".tran {0.1e-9 / ctx.tstep_div:.4g} {t_stop:.4g}",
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


def trim_key(ctx):
    """SHA-256 of what the trim reads; comment lines of the header and netlist are left out (they
    name the bench)."""
    h = hashlib.sha256()
    for f in (ctx.header, ctx.netlist):
        h.update("".join(l for l in f.read_text().splitlines(True) if not l.lstrip().startswith("*")).encode())
    h.update(ctx.loads().encode() + repr(F_RING_STAR_MHZ).encode())
    files = [ROOT / "spice/bp_edge.spice", ROOT / "scripts/bp_bench.py",
             ROOT / "scripts/trim_search.py", *sorted((ROOT / "rtl").glob("*")), *sorted((ROOT / "tb").glob("*"))]
    for f in files:
        if f.is_file():
            h.update(f.name.encode() + f.read_bytes())
    return h.hexdigest()[:24]


def trimmed(ctx, measured=None):
    """Trim at this corner (or take the trim another bench made of the same circuit and corner),
    print the trim's figures, return the code. measured, when given, receives the ring figures."""
    measured = {} if measured is None else measured
    store = ROOT / "build" / "trim_shared"
    store.mkdir(parents=True, exist_ok=True)
    key = trim_key(ctx)
    with open(store / f"{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        answer = store / f"{key}.json"
        if answer.exists():
            got = json.loads(answer.read_text())
            measured.update({int(c): f for c, f in got["measured"].items()})
            code, f, count, err = got["code"], got["f_ring_mhz"], got["count"], got["range_err"]
            print(f"# trim taken from {answer.name}: {got['ring_runs']} ring runs, {got['ring_seconds']:.1f} s in the bench that made it")
            print("trim_shared = 1")
        else:
            code, f, count, err = trim(ctx, measured)
            answer.write_text(json.dumps({"code": code, "f_ring_mhz": f, "count": count, "range_err": err,
                                          "measured": measured, "ring_runs": len(PROGRESS.runs),
                                          "ring_seconds": sum(r[2] for r in PROGRESS.runs)}))
            print("trim_shared = 0")
    print_trim(code, f, count, err, target_count())
    return code


WAVELET_KEYS = ("f0_mhz", "bw10_mhz", "vpp_v", "polarity")


def wavelet(wave, t, edge):
    """pulse.py's figures of the wavelet of the edge at t; a wavelet that can't be measured is a
    failed figure, printed as nan, not a skip."""
    try:
        return figures(pulse_py([wave, "--from", t - 1e-9, "--to", t + 15e-9]))
    except BenchError as e:
        print(f"# {edge} edge not measured: {str(e).replace('pulse.py: ', '')}")
        return dict.fromkeys(WAVELET_KEYS, math.nan)


def bench_pulse(ctx):
    """Trim, the steps to both neighbours of the found code, then one rising and one falling
    TRIG edge after a long idle (R5)."""
    measured = {}
    code = trimmed(ctx, measured)
    f = measured[code]
    steps = [abs(ring_mhz(ctx, c, f) / f - 1) if c not in measured else abs(measured[c] / f - 1)
             for c in (code - 1, code + 1) if 0 <= c < NCODES]
    print(f"step_pct = {100 * max(steps):.3f}")
    t_en, t_rise, t_fall = 5e-9, 500e-9, 600e-9
    ctx.spice("pulse", top_deck(ctx, code, [t_rise, t_fall], t_en, t_fall + 20e-9))
    wave = ctx.dir / "pulse" / "port.txt"
    got = {}
    for edge, t in (("rise", t_rise), ("fall", t_fall)):
        print(f"# {edge} edge")
        got[edge] = wavelet(wave, t, edge)
        for key, value in got[edge].items():
            print(f"{key} = {value:g}")
        if "net_area_frac" in got[edge]:
            print(f"net_area_pct = {100 * abs(got[edge]['net_area_frac']):.3f}")
    print(f"split_mhz = {abs(got['rise']['f0_mhz'] - got['fall']['f0_mhz']):g}")


def bench_burst(ctx):
    code = trimmed(ctx)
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
    code = trimmed(ctx)
    t_en, period, n = 100e-9, 10e-9, 40
    edges = [t_en + 1e-9 + k * period for k in range(n)]
    ctx.spice("wake", top_deck(ctx, code, edges, t_en, t_en + n * period + 1e-9))
    got = pulse_py([ctx.dir / "wake" / "port.txt", "--wake", t_en, period, n])
    print(got.strip())


def bench_ring(ctx):
    """Ring frequency at the lowest, middle and highest codes; the range; the step across every
    coarse band boundary (code 32k-1 to 32k) and the bands' overlap there; the start-up at the
    slowest code: periods from RING rising until the period at tap 5 (RING_OUT) is within 1 %
    of its settled value (the mean of periods 9 and 10)."""
    bounds = [BAND * k for k in range(1, NCODES // BAND)]
    codes = sorted({0, NCODES // 2, *bounds, *(c - 1 for c in bounds)})
    f = {c: ring_mhz(ctx, c, prior_mhz(c)) for c in codes}
    meas = "\n".join(f".meas tran q{k} trig v(ro) val={ctx.vdd / 2} rise={k} targ v(ro) val={ctx.vdd / 2} rise={k + 1}"
                     for k in range(1, 11))
    q, seconds = measured_ring(ctx, "ring/start_slowest", NCODES - 1, 11.5, f[NCODES - BAND] / 1.6, meas,
                               [f"q{k}" for k in range(1, 11)])
    settled = 0.5 * (q[8] + q[9])
    PROGRESS.add(NCODES - 1, 1e-6 / settled, seconds)
    start = max((k + 1 for k in range(10) if abs(q[k] / settled - 1) > 0.01), default=0)
    # across a boundary the ring speeds up by the overlap (the next band's fastest code is
    # faster than this band's slowest): step = |f(32k) / f(32k-1) - 1|, overlap = its signed value
    steps = [f[c] / f[c - 1] - 1 for c in bounds]
    print(f"f_lowest_mhz = {f[0]:.3f}")
    print(f"f_middle_mhz = {f[NCODES // 2]:.3f}")
    print(f"f_highest_mhz = {1e-6 / settled:.3f}")
    print(f"range_ratio = {f[0] * settled * 1e6:.4f}")
    print(f"max_step_pct = {100 * max(abs(x) for x in steps):.3f}")
    print(f"overlap_min_pct = {100 * min(steps):.3f}")
    print(f"start_periods = {start}")
    PROGRESS.print_figures()


def bench_range(ctx):
    """The core alone (bp_vcdl.toml): the ring at the fastest code (VCTRL at the window's bottom)
    and at the slowest (its top), VCTRL through the DAC's tap resistance; target_margin_pct is
    the smaller of f(0)/f_ring* and f_ring*/f(255), less 1, in percent."""
    if F_RING_STAR_MHZ is None:
        raise BenchError("signoff/fring_mhz.txt is missing: run `make fring` first")
    fast = ring_mhz(ctx, 0, prior_mhz(0), window_source)
    slow = ring_mhz(ctx, NCODES - 1, prior_mhz(NCODES - 1), window_source)
    print(f"f_fastest_mhz = {fast:.3f}")
    print(f"f_slowest_mhz = {slow:.3f}")
    print(f"target_margin_pct = {100 * (min(fast / F_RING_STAR_MHZ, F_RING_STAR_MHZ / slow) - 1):.3f}")
    PROGRESS.print_figures()


def bench_fring(ctx):
    """f_ring*: trim at this corner with the committed f_ring*, then the ring and the wavelets of
    a rising and a falling TRIG edge at five codes around the found one, side by side (five
    ngspice runs at once, one thread each);
    the mean f0 of the two edges is interpolated to 499.2 MHz in log(ring frequency). Returns
    f_ring* in MHz."""
    measured = {}
    found = trim(ctx, measured)[0]
    lo = max(0, min(found - 8, NCODES - 17))

    def one(code):        # each code in its own folders, so the five run side by side
        fr = measured[code] if code in measured else ring_mhz(ctx, code, measured[found])
        name = f"fring/code{code:03d}"
        ctx.spice(name, top_deck(ctx, code, [300e-9, 400e-9], 5e-9, 420e-9))
        wave = ctx.dir / name / "port.txt"
        return code, fr, [figures(pulse_py([wave, "--from", t - 1e-9, "--to", t + 15e-9])) for t in (300e-9, 400e-9)]

    rows = []
    with ThreadPoolExecutor(5) as pool:
        for code, fr, got in pool.map(one, range(lo, lo + 17, 4)):
            f0 = 0.5 * (got[0]["f0_mhz"] + got[1]["f0_mhz"])
            rows.append((code, fr, f0))
            print(f"code {code} ring {fr:.3f} MHz f0 rise {got[0]['f0_mhz']:.2f} fall {got[1]['f0_mhz']:.2f} "
                  f"mean {f0:.2f} MHz vpp {got[0]['vpp_v']:.3f} {got[1]['vpp_v']:.3f} V", flush=True)
    rows.sort(key=lambda r: r[1])
    for (c1, r1, f1), (c2, r2, f2) in zip(rows, rows[1:]):
        if (f1 - 499.2) * (f2 - 499.2) <= 0 and f1 != f2:
            a = (499.2 - f1) / (f2 - f1)
            star = math.exp(math.log(r1) + a * (math.log(r2) - math.log(r1)))
            print(f"f_ring_star_mhz = {star:.3f}")
            return star
    raise BenchError("499.2 MHz is not inside the swept codes")


def bench_accuracy(ctx, code):
    """F12, a hand run: the ring at a code and the wavelets of both edges, with the benches' time
    steps and with steps four times smaller; prints both and the differences."""
    got = []
    for div in (1, 4):
        ctx.tstep_div = div
        fr = ring_mhz(ctx, code, prior_mhz(code)) if div == 1 else ring_mhz(ctx, code, got[0][0])
        name = f"accuracy/div{div}"
        ctx.spice(name, top_deck(ctx, code, [300e-9, 400e-9], 5e-9, 420e-9))
        w = [wavelet(ctx.dir / name / "port.txt", t, e) for t, e in ((300e-9, "rise"), (400e-9, "fall"))]
        got.append((fr, w))
        print(f"# step / {div}: ring {fr:.4f} MHz; f0 {w[0]['f0_mhz']:.2f} / {w[1]['f0_mhz']:.2f} MHz; "
              f"vpp {w[0]['vpp_v']:.4f} / {w[1]['vpp_v']:.4f} V", flush=True)
    (f1, w1), (f4, w4) = got
    print(f"ring_change_pct = {100 * abs(f4 / f1 - 1):.4f}")
    print(f"f0_change_mhz = {max(abs(a['f0_mhz'] - b['f0_mhz']) for a, b in zip(w1, w4)):.3f}")
    print(f"vpp_change_mv = {1000 * max(abs(a['vpp_v'] - b['vpp_v']) for a, b in zip(w1, w4)):.3f}")


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("bench", choices=["trim", "pulse", "burst", "wake", "ring", "range", "fring", "accuracy"])
    ap.add_argument("--corner", help="hand runs only (signoff gives the corner itself)")
    ap.add_argument("--seed", type=int, help="hand runs only: mismatch sample with this seed")
    ap.add_argument("--code", type=int, help="accuracy: the code (default: trim first)")
    a = ap.parse_args(argv)
    try:
        ctx = Ctx(a.corner, a.seed)
        if a.bench == "trim":
            trimmed(ctx)
        elif a.bench == "fring":
            star = bench_fring(ctx)
            if not os.environ.get("SIGNOFF_HEADER"):
                (ROOT / "signoff/fring_mhz.txt").write_text(
                    f"{star:.3f}\n# f_ring* in MHz: written by `make fring` (python3 scripts/bp_bench.py fring --corner tt),\n"
                    f"# {hsim.core_name()} at tt, estimated wire loads between blocks.\n")
        elif a.bench == "accuracy":
            bench_accuracy(ctx, a.code if a.code is not None else trim(ctx)[0])
        else:
            {"pulse": bench_pulse, "burst": bench_burst, "wake": bench_wake, "ring": bench_ring,
             "range": bench_range}[a.bench](ctx)
    except (BenchError, OSError, subprocess.TimeoutExpired, KeyError, ValueError) as e:
        print(f"bp_bench: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""bospulse command benches: trim at this corner, then the whole circuit on transistors.

    python3 benches/bp_bench.py trim     # the trim alone: prints code, count, f_ring_mhz
    python3 benches/bp_bench.py pulse    # trim, long idle, one rising and one falling TRIG edge
    python3 benches/bp_bench.py burst    # trim, 8 TRIG edges at 100 MHz (4 rising, 4 falling)
    python3 benches/bp_bench.py wake     # trim, power-down, EN rises, TRIG every 10 ns to 160 ns,
                                         # two reference edges at 380 ns
    python3 benches/bp_bench.py ring     # ring at codes 0, 512, 1023 and at the window's ends on
                                         # both sides of two carries; start-up at 1023
    python3 benches/bp_bench.py idle     # cell delay after a short gap, 10 ns and 10 us of idle,
                                         # fastest and slowest band, D = 0
    python3 benches/bp_bench.py range    # the core alone: ring at the window's ends, target margin
    python3 benches/bp_bench.py fring    # f_ring*: sweep codes at tt, ring and wavelet, interpolate
    python3 benches/bp_bench.py accuracy # F12: ring and wavelets with 4x smaller time steps
    python3 benches/bp_bench.py model    # the real-number model's parameters from the extracted
                                         # core's blocks, the search on the model, its wavelet;
                                         # at tt the extracted transistors at the model's code
    python3 benches/bp_bench.py modes    # benches/modes.sp at code 0 and at code 1023: ring entry
                                         # and exit, EN's edges, MUTE low

Under signoff (a [[bench]] command) the corner comes from $SIGNOFF_HEADER (models, .temp, vdd,
vref), the blocks from $SIGNOFF_NETLIST, and every run goes into $SIGNOFF_DIR. By hand
(`make pulse`), --corner NAME writes the same header from tools/hsim and takes spice/bp_*.spice.

The trim (one procedure for every bench that needs a code):
transistor ring runs of bp_dac + bp_vcdl (taps open, bp_edge left out; RING_OUT on its wire) give
the ring frequency at a code; rtl/bp_trim.sv searches the code-to-ring curve in Icarus against
TARGET (benches/trim_search.py). The curve is measured where the search needs it: the search
runs on a curve interpolated from the codes measured so far; the first code on its path (in
the order it visited them) that is not yet measured is run on transistors, and the search runs
again, until every code it visits is a transistor figure. Its answer is then the answer of
bp_trim on the transistor curve. Codes far from the target run coarse first, and a coarse
figure steps the search only where its error cannot change the step (COARSE_DECIDES); the code
found is a fine figure. Each ring run's code, frequency and seconds are printed to
stderr as it ends (progress), and the bench prints ring_runs and ring_seconds.

A ring run: EN high from DC, so the operating point has VCTRL settled and the line static;
RING rises at 1 ns; the period is taken from the 1st to the 2nd rising edge of RING_OUT, with
ngspice's truncation error held 7x tighter (trtol=1); VCTRL comes from an ideal source at the
DAC's output through its output resistance, both from an operating point of bp_dac at the
code (with bp_vcdl and bp_edge at a mismatch sample; dac_source). The run ends once its
measures have their values (.option autostop). A run
whose operating point fell back to a transient one is a failed run (design review F1).

The model (bench model, model/bp_model.sv): every parameter from block simulations of this
corner, with the core's extraction (build/extracted/bp_vcdl.spice) in place of its schematic:
ring runs at codes {0, 512, 992} + {0, 16, 31} (half period, and the cell delay in ring mode
from tap 1 to tap 5), one TRIG-mode run at the two grid codes around f_ring* (the cell delay after a long idle,
TRIG to tap 1, the taps' edge), one combiner run (each lobe alone: amplitude, the level it
leaves, delays, edge). The parameter file goes to the model; rtl/bp_trim.sv searches on the
model in Icarus (benches/trim_search.py --params); meas/pulse.py measures the model's PORT.
At tt the extracted transistors run at the model's code (f0_error_mhz) and the ring at that
code and at code 52, off the grid (ring_error_pct). Nothing is taken from another bench.

Exit status is non-zero when any simulation, measurement or search fails.
"""
import argparse
import math
import os
import re
import resource
import select
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import hsim  # noqa: E402  (tools/hsim.py: corners, header, ngspice start-up and its error lines)

F_REF_MHZ = 32.0          # REFCLK of bp_trim
WIN = 256                 # REFCLK cycles in a ring window
# f_ring*: the ring frequency whose typical transistor wavelet centres on 499.2 MHz.
# Written by `make fring` (python3 benches/bp_bench.py fring --corner tt); the run is in docs/fring.md.
F_RING_STAR_MHZ = float((ROOT / "signoff/fring_mhz.txt").read_text().split()[0]) if (ROOT / "signoff/fring_mhz.txt").exists() else None

F0_MIN, F0_MAX = 474.2, 524.2      # centre frequency, MHz (the specification's limits)
VPP_MIN, VPP_MAX = 0.55, 0.90      # V
BW_MIN = 400.0                     # MHz
MAX_RUNS = 24                      # ring runs in one trim, at most
NBITS = 10                         # code {CS4..CS0 D4..D0}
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
            # as signoff/bospulse.toml simulates them: spice/ and the core's extraction
            # (build/extracted/bp_vcdl.spice; its schematic with BP_CORE=schematic, tools/hsim.py)
            self.netlist.write_text("".join(hsim.leaf_path(leaf).read_text() + "\n" for leaf in hsim.LEAVES))
            self.env = hsim.environment(self.dir)
        self.mismatch = "_mismatch" in self.header.read_text()
        if self.schematic_core():
            return
        self.netlist = compact_extraction(self.netlist, self.dir / "cells_run.spice")

    def schematic_core(self):
        """True where the netlist's bp_vcdl is the schematic (whose hierarchy has bp_vcdl_cell),
        False where it is the core's flat extraction."""
        return bool(re.search(r"(?mi)^\.subckt\s+bp_vcdl_cell\s", self.netlist.read_text()))

    def top(self):
        """The top level to .include: spice/bospulse.spice (it estimates no wire on the core's
        own nodes: the core's extraction carries that)."""
        return ROOT / "spice/bospulse.spice"

    def loads(self):
        """The taps' next stage, bp_edge, from spice/ where the netlist does not hold it (the
        core's own configuration lists bp_vcdl alone)."""
        if re.search(r"(?mi)^\.subckt\s+bp_edge\s", self.netlist.read_text()):
            return ""
        return f".include {ROOT / 'spice/bp_edge.spice'}\n"

    def line_nodeset(self, line="xvcdl"):
        """The static line (TRIG low, RING low) as .nodeset values of the instance `line`:
        every cell output and the mux output low, the loopback high, and the cells' inner
        outputs high (LINE.xcK.a in the schematic's hierarchy, LINE.xcK_a in the flat
        extraction). Without it the operating point needed source stepping (tt) or failed
        (ss_cold)."""
        v = [f"v({line}.n{i})=0" for i in range(5)] + [f"v({line}.lin)=0", f"v({line}.lb)={self.vdd}"]
        inner = "xc{}.a" if self.schematic_core() else "xc{}_a"
        v += [f"v({line}.{inner.format(i)})={self.vdd}" for i in range(5)]
        return " ".join(v)

    def spice(self, name, body, session=False):
        """Run one ngspice deck in its own folder; return the log text. Raises on any error.
        session: the deck may run in an ngspice that holds the same circuit already (Session),
        with only its sources' and resistors' values altered; its folder still gets the whole
        deck, which run alone gives the same figures."""
        folder = self.dir / name
        folder.mkdir(parents=True, exist_ok=True)
        deck = folder / "deck.sp"
        text = (f"* {name} at {self.corner}\n.include {self.header}\n.include {self.netlist}\n"
                f"{self.loads()}{body}\n.end\n")
        deck.write_text(text)
        if session:
            log = Session.run(self, folder, text)
        else:
            done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=self.env, capture_output=True, text=True,
                                  timeout=SPICE_TIMEOUT_S)
            log = done.stdout + done.stderr
            (folder / "run.log").write_text(log)
            if done.returncode != 0:
                raise BenchError(f"ngspice failed in {folder}: exit {done.returncode}")
        bad = hsim.ERRORS.search(log)
        if bad:
            raise BenchError(f"ngspice failed in {folder}: {bad.group(0)}")
        if hsim.TRANSIENT_OP.search(log):
            raise BenchError(f"the operating point fell back to a transient one in {folder} (F1)")
        return log


SPICE_TIMEOUT_S = 1800     # one simulation, at most
# a line whose value a session may alter: a source or resistor of a plain value
ALTERABLE = re.compile(r"(?i)^([vir]\S*)\s+(\S+)\s+(\S+)\s+([-+]?[0-9.]+(?:e[-+]?\d+)?[a-z]*)\s*$")


class Session:
    """One ngspice in pipe mode (`ngspice -p`) that holds a circuit for the runs of a bench that
    differ only in the values of sources and resistors: the ring runs at different codes, the
    DAC's operating points at different D. A run alters what changed, then gives the deck's own
    commands (its .control block, or `tran` with its .tran line). Parsing and expanding the
    kit's device wrappers cost about 1.2 s of a 7 s ring run at tt; they happen once. Altered
    runs read what fresh runs of the same decks read: ring at tt, CS2 0 / 1 / 0 in one session,
    8.256128 / 10.02868 / 8.256128 ns, as three batch runs (docs/design-notes.md 125). The
    circuit is parsed once, so a mismatch sample's draws are those of a fresh run of its deck.
    close_sessions ends every session, before the bench prints cpu_s."""

    lock = threading.Lock()
    every = []                  # the process's sessions, of every ctx (close_sessions ends them)

    def __init__(self, ctx, folder, circuit, key):
        self.key, self.busy, self.count = key, True, 0
        self.dir = folder.parent / (folder.name + "_session")
        self.dir.mkdir(parents=True, exist_ok=True)
        (self.dir / "deck.sp").write_text("\n".join(circuit) + "\n")
        self.log = open(self.dir / "session.log", "w")
        self.proc = subprocess.Popen(["ngspice", "-p", "deck.sp"], cwd=self.dir, env=ctx.env, stdin=subprocess.PIPE,
                                     stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        self.values = {}            # element -> value it holds now (None: unknown, alter it)
        for line in circuit:
            m = ALTERABLE.match(line)
            if m:
                self.values[m.group(1).lower()] = m.group(4)
        loaded = self.command("")
        bad = hsim.ERRORS.search(loaded)
        if bad:
            self.close()
            raise BenchError(f"ngspice could not load {self.dir / 'deck.sp'}: {bad.group(0)}")

    @staticmethod
    def split(text):
        """(the deck without its title, .tran and .control lines, its alterable values as they
        are; the key: those lines with the values left out; the deck's commands)"""
        lines = text.splitlines()[1:]
        circuit, key, commands, control = [], [], [], False
        for line in lines:
            low = line.strip().lower()
            if low.startswith(".control"):
                control = True
                continue
            if control:
                if low.startswith(".endc"):
                    control = False
                else:
                    commands.append(line.strip())
                continue
            if low.startswith(".tran"):
                commands.append(line.strip()[1:])
                continue
            circuit.append(line)
            m = ALTERABLE.match(line)
            key.append(f"{m.group(1)} {m.group(2)} {m.group(3)} *" if m else line)
        return circuit, tuple(key), commands

    def command(self, text, timeout=SPICE_TIMEOUT_S):
        """Send commands and an echo of a mark; return what ngspice printed up to the mark."""
        self.count += 1
        mark = f"@@bp_bench {self.count}@@"
        end = re.compile(rb"(?m)^" + re.escape(mark.encode()) + rb"\r?$")
        try:
            self.proc.stdin.write((text + f"\necho {mark}\n").encode())
            self.proc.stdin.flush()
        except OSError as e:
            raise BenchError(f"the ngspice session in {self.dir} ended: {e}") from None
        buf, t0 = b"", time.monotonic()
        while not end.search(buf):
            if time.monotonic() - t0 > timeout:
                self.close()
                raise BenchError(f"the ngspice session in {self.dir} timed out after {timeout} s")
            ready, _, _ = select.select([self.proc.stdout], [], [], 5.0)
            if ready:
                chunk = os.read(self.proc.stdout.fileno(), 1 << 16)
                if not chunk:
                    raise BenchError(f"the ngspice session in {self.dir} ended: {buf.decode(errors='replace')[-300:]}")
                buf += chunk
        out = buf.decode(errors="replace")
        self.log.write(out)
        self.log.flush()
        # the commands as ngspice echoes them after its prompt are not its output
        return "".join(ln for ln in out.splitlines(keepends=True)
                       if not re.match(r"ngspice \d+ -> ", ln) and mark not in ln)

    @classmethod
    def run(cls, ctx, folder, text):
        circuit, key, commands = cls.split(text)
        sessions = cls.every
        with cls.lock:
            free = [x for x in sessions if x.key == key and not x.busy]
            session = free[0] if free else None
            if session:
                session.busy = True
        if session is None:
            session = cls(ctx, folder, circuit, key)
            with cls.lock:
                sessions.append(session)
        try:
            alters = []
            for line in circuit:
                m = ALTERABLE.match(line)
                if m and session.values.get(m.group(1).lower()) != m.group(4):
                    name, value = m.group(1).lower(), m.group(4)
                    alters.append(f"alter {name} = {value}" if name.startswith("r") else f"alter {name} dc={value}")
                    session.values[name] = value
            for c in commands:          # what the deck's own commands alter is unknown after them
                m = re.match(r"(?i)alter\s+(\S+)", c)
                if m:
                    session.values[m.group(1).lower()] = None
            try:
                log = session.command("\n".join(alters + commands + ["destroy all"]))
            except BenchError:          # the session ended or timed out: never used again
                session.drop()
                raise
            if hsim.ERRORS.search(log):     # the session's state is not trusted after an error
                session.drop()
            (folder / "run.log").write_text(f"* run in the ngspice session of {session.dir}: "
                                            f"{'; '.join(alters) or 'no value altered'}\n" + log)
            return log
        finally:
            session.busy = False

    def drop(self):
        """End this session and take it off the list of sessions to reuse."""
        self.close()
        with Session.lock:
            if self in Session.every:
                Session.every.remove(self)

    def close(self):
        if self.proc.poll() is None:
            try:
                self.proc.stdin.write(b"quit\n")
                self.proc.stdin.flush()
                self.proc.wait(timeout=60)
            except (OSError, subprocess.TimeoutExpired):
                self.proc.kill()
                self.proc.wait()
        self.log.close()


def close_sessions():
    """End every session: before cpu_s, since a simulator's time counts once it has ended and
    been waited for (an ngspice left running when the bench exits would be nobody's child)."""
    with Session.lock:
        ended, Session.every[:] = list(Session.every), []
    for session in ended:
        session.close()


EXTRACTED_MOS = re.compile(r"(?i)^\s*(x\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_lv_[np]mos)\s+(.*)$")
SI = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
GEOMETRY = ("as", "ad", "ps", "pd")


def si_value(text):
    m = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not m:
        raise BenchError(f"an extracted device's value {text!r} is not a number")
    return float(m.group(1)) * SI[m.group(2)]


def compact_extraction(src, dst):
    """A copy of the netlist src at dst with the extraction's MOS in fewer instances, the same
    circuit (docs/design-notes.md 124):
    - the MOS whose four terminals are one net are left out (the drawn core's dummies, all on
      VSS or all on VDD): such a device carries no current and puts no capacitance between two
      nodes (code 512 at tt: 99.400 MHz with and without them; note 123);
    - parallel fingers, the same W and L on the same four nets, become one instance with m = the
      finger count and each finger's mean AS, AD, PS and PD (a finger drawn the other way round,
      drain for source, counted with its AS and AD swapped). The kit's wrapper passes m to the
      PSP model's MULT, which scales every current and charge, and the junction charges are
      linear in area and perimeter, so every node keeps its current and its junction. A
      mismatch draw falls once on the group, with the kit's sigma over sqrt(m), not finger by
      finger. Code 0 at tt on the extraction with a 5 ps step: 2.480988 ns either way, to the
      last digit printed, in a third of the time.
    Only MOS lines that give AS, AD, PS and PD (the extraction's) are touched; the schematic
    blocks around them pass as they are. Returns dst, or src where nothing changed."""
    lines = src.read_text().splitlines()
    out, groups, dummies = [], {}, 0
    for ln in lines:
        m = EXTRACTED_MOS.match(ln)
        if not m:
            out.append(ln)
            continue
        name, d, g, s, b, model, rest = m.groups()
        if len({t.lower() for t in (d, g, s, b)}) == 1:
            dummies += 1
            continue
        params = dict(kv.split("=", 1) for kv in rest.split())
        if not all(k in params for k in GEOMETRY) or params.get("m", "1") != "1" or params.get("ng", "1") != "1":
            out.append(ln)
            continue
        geo = [si_value(params.pop(k)) for k in GEOMETRY]
        params.pop("m", None)
        if d.lower() > s.lower():          # one orientation per group: drain on the lesser net
            d, s, geo = s, d, [geo[1], geo[0], geo[3], geo[2]]
        key = (model.lower(), d.lower(), g.lower(), s.lower(), b.lower(), tuple(sorted(params.items())))
        if key not in groups:
            groups[key] = (len(out), name, (d, g, s, b), model, params, [])
            out.append(None)
        groups[key][5].append(geo)
    for i, name, nets, model, params, geos in groups.values():
        n = len(geos)
        mean = [sum(g[k] for g in geos) / n for k in range(4)]
        out[i] = (f"{name} {' '.join(nets)} {model} " + " ".join(f"{k}={v}" for k, v in params.items()) + " " +
                  " ".join(f"{k}={v:.6g}" for k, v in zip(GEOMETRY, mean)) + f" m={n}")
    fingers = sum(len(g[5]) for g in groups.values())
    if not dummies and fingers == len(groups):
        return src
    dst.write_text(f"* {src.name} compacted (benches/bp_bench.py compact_extraction): {dummies} MOS with their "
                   f"four terminals on one net left out, {fingers} fingers in {len(groups)} instances\n" +
                   "\n".join(out) + "\n")
    return dst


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
    body = " ".join(f"{t:.9g} {v:.4g}" for t, v in pts)
    return f"v{name} {node}_s 0 pwl({body})\nr{name} {node}_s {node} {r}"


# ---------------------------------------------------------------- ring runs and the trim

T_RING = 1e-9             # RING rises here; EN is high from DC, so VCTRL has settled in the op
# one period, from the 1st to the 2nd rising edge of RING_OUT: the ring is settled from its first
# period (docs/design-notes.md 83 and 120); with trtol=1 the period is within 0.1 % of a run four
# times longer with a four times smaller step (design review F12, `make accuracy`)
# (the frequency is 1/tper, taken here: a .meas param line fails when a session runs it again)
RING_PERIOD_MEAS = ".meas tran tper trig v(ro) val={h} rise=1 targ v(ro) val={h} rise=2"
RING_PERIODS = 2.5        # a ring run stops this many guessed periods after RING rises


def dac_source(ctx, code):
    """VCTRL as the macro's own DAC holds it at the code's D bits: an ideal source at the DAC's
    output voltage through its output resistance, both from an operating point of bp_dac (EN
    high; at a mismatch sample the whole ring circuit with bp_dac driving VCTRL), run once per D
    in this bench.
    In a ring run the DAC is static (EN high from DC, the code held), so only its output and
    output resistance reach the line; its 386 MOS left the transient, which halved a ring run
    (docs/design-notes.md 120). Mismatch draws follow the order of instances, and the ring
    circuit holds bp_vcdl, bp_edge and bp_dac in the order of spice/bospulse.spice, so a sample's
    ring runs see the line and DAC of its whole-circuit decks."""
    d = code % BAND
    got = ctx.__dict__.setdefault("dac_op", {})
    if d not in got:
        dac = """xdac vref en d0 d1 d2 d3 d4 vctrl vdd 0 bp_dac
* a test current into VCTRL: the output resistance from VCTRL's rise
iinj 0 vctrl 0"""
        # At a corner bp_dac alone: the line and bp_edge draw no DC current from VCTRL, and the
        # operating point is the same to the last digit printed, in 1.3 s against 3.5 s (tt, D = 5).
        # A mismatch sample keeps the whole ring circuit, so that its draws fall as they do there.
        circuit = ring_circuit(ctx, code, dac) if ctx.mismatch else \
            f"{supplies(ctx)}\n{static_inputs(ctx, code)}\nven en 0 {ctx.vdd}\n{dac}\n"
        log = ctx.spice(f"ring/dac_d{d:02d}", session=True, body=circuit + f"""* straight to gmin stepping: plain Newton from zero failed here every time (singular at the
* DAC string's nodes), and its attempt cost half the run; the operating point is the same
.option noopiter
.control
op
echo "vctrl_0 $&v(vctrl)"
alter iinj dc={TAP_TEST_A}
op
echo "vctrl_1 $&v(vctrl)"
.endc""")
        m0, m1 = re.search(r"vctrl_0 (\S+)", log), re.search(r"vctrl_1 (\S+)", log)
        if not (m0 and m1):
            raise BenchError(f"the DAC's operating point at D = {d} printed no VCTRL")
        v0, v1 = float(m0.group(1)), float(m1.group(1))
        if not 0 < v0 < ctx.vdd or not v1 > v0:
            raise BenchError(f"the DAC's operating point at D = {d}: VCTRL {v0} V, {v1} V with {TAP_TEST_A} A in")
        got[d] = (v0, (v1 - v0) / TAP_TEST_A)
    v, r = got[d]
    return f"vdac vdac_s 0 {v:.7g}\nrdac vdac_s vctrl {r:.6g}"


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
* the enables set (EN high) and straight to gmin stepping, as the DAC's own operating point: at
* ss_cold with VREF 1.02 V the plain start failed every stepping and fell back to a transient
* operating point (crossings, docs/design-notes.md 44)
.nodeset {' '.join(f"v(x{n}.enb)=0" for n in "abcd")}
.option noopiter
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


def ring_circuit(ctx, code, vctrl_lines, edge=True):
    """bp_vcdl (taps on bp_edge, the top's wire on VCTRL and RING_OUT) at a code, EN high from
    DC, RING rising at T_RING, TRIG low; vctrl_lines drive VCTRL and stand after bp_edge, where
    spice/bospulse.spice has bp_dac. edge=False leaves bp_edge out, the taps' outputs open (see
    ring_mhz)."""
    xedge = ("xedge t1 t2 t3 t4 t5 t1b t2b t3b t4b t5b p1b p2 p3b p4 vdd 0 bp_edge" if edge else
             "* bp_edge left out: the ring's period does not see the taps' load (ring_mhz)")
    return f"""{supplies(ctx)}
{static_inputs(ctx, code)}
ven en_s 0 {ctx.vdd}
ren en_s en 1k
vtrig trig_s 0 0
rtrig trig_s trig 1k
vring ring_s 0 pwl(0 0 {T_RING:.4g} 0 {T_RING + 1e-10:.4g} {ctx.vdd})
rring ring_s ring 100
xvcdl trig en ring vctrl {" ".join(f"cs{i}" for i in range(NBITS - 5))} t1 t2 t3 t4 t5 t1b t2b t3b t4b t5b ro vdd 0 bp_vcdl
{xedge}
{vctrl_lines}
cw_vctrl vctrl 0 20f
cw_ro ro 0 15f
* the line is static in the operating point (TRIG low, RING low): every cell output low, the
* loopback high; without this the operating point needed source stepping
.nodeset {ctx.line_nodeset()} v(ro)=0
"""


def ring_deck(ctx, code, t_stop, meas=None, vctrl=dac_source, edge=True, coarse=False):
    """Ring run of ring_circuit at a code, VCTRL from `vctrl` (the DAC's output by default).
    meas: the deck's .meas lines (default: the period from the 1st to the 2nd rise of
    RING_OUT); edge: bp_edge on the taps; coarse: ngspice's default truncation error and a
    0.2 ns step (a coarse run, COARSE_DECIDES)."""
    meas = meas or RING_PERIOD_MEAS.format(h=ctx.vdd / 2)
    # the truncation error and the step as commands, so that fine and coarse runs of a bench
    # share one ngspice session (Session: only values and commands differ between its runs)
    step = (f"""* a coarse run (benches/bp_bench.py COARSE_DECIDES): ngspice's default truncation error
* (trtol=7), the step up to 0.2 ns
.control
option trtol=7
tran {0.2e-9 / ctx.tstep_div:.4g} {t_stop:.4g}
.endc""" if coarse else f"""* truncation error held 7x tighter than ngspice's default: with the default the period was
* 0.17 % short of a run with a 4x smaller step (design review F12, docs/design-notes.md 120)
.control
option trtol=1
tran {0.05e-9 / ctx.tstep_div:.4g} {t_stop:.4g}
.endc""")
    return ring_circuit(ctx, code, vctrl(ctx, code), edge) + f""".save v(ro)
* the operating point straight by gmin stepping, as the DAC's (the same point, 0.6 s sooner)
.option noopiter
* the run ends once every measure has its value (the same period, 40 % sooner at code 992 at tt)
.option autostop
{step}
{meas}
"""


class Progress:
    """Each ring run's code, frequency and seconds, printed to stderr as it ends."""

    def __init__(self):
        self.runs = []

    def add(self, code, mhz, seconds, coarse=False):
        self.runs.append((code, mhz, seconds))
        print(f"ring run {len(self.runs)}: code {code} {mhz:.3f} MHz {seconds:.1f} s{' (coarse)' if coarse else ''}",
              file=sys.stderr, flush=True)

    def print_figures(self):
        print(f"ring_runs = {len(self.runs)}")
        print(f"ring_seconds = {sum(r[2] for r in self.runs):.1f}")


PROGRESS = Progress()


def measured_ring(ctx, name, code, periods, guess_mhz, meas, names, vctrl=dac_source, edge=True, coarse=False):
    """Run the ring at a code for T_RING + `periods` periods of the guess, then 2.5 and 6 times
    longer while a measure finds too few edges (a slower ring than guessed); return the values
    of the measures in names and the seconds of the run that gave them. Other failures raise."""
    for stretch in (1.0, 2.5, 6.0):
        t_stop = T_RING + stretch * periods / (guess_mhz * 1e6)
        t0 = time.monotonic()
        try:
            log = ctx.spice(name, ring_deck(ctx, code, t_stop, meas, vctrl, edge, coarse), session=True)
            return [meas_value(log, n) for n in names], time.monotonic() - t0
        except BenchError as e:
            if "measure" not in str(e).lower() and "no figure" not in str(e):
                raise
    raise BenchError(f"the ring at code {code} gave too few edges in {t_stop * 1e9:.0f} ns")


def ring_mhz(ctx, code, guess_mhz=130.0, vctrl=dac_source, coarse=False):
    """Transistor ring frequency at a code, from the 1st to the 2nd rising edge of RING_OUT
    (coarse: a coarse run, for the trim's codes far from the target, COARSE_DECIDES).
    The run leaves bp_edge out: the taps' buffers isolate the line from it, and its XNORs cost
    40 % of a run (5.74 against 3.34 s at tt, code 365). Nine codes (0, 365, 1023) at tt,
    ss_cold and ff_cold read within 0.03 % of the run with bp_edge near f_ring*, and within
    0.1 % at the fastest codes (400 to 670 MHz), where the run without bp_edge takes fewer time
    points and reads a little slower; docs/design-notes.md 127."""
    (tper,), seconds = measured_ring(ctx, f"ring/code{code:03d}{'_coarse' if coarse else ''}", code, RING_PERIODS,
                                     guess_mhz, None, ["tper"], vctrl, edge=False, coarse=coarse)
    if not tper > 0:
        raise BenchError(f"the ring at code {code} gave a period of {tper} s")
    f = 1e-6 / tper
    PROGRESS.add(code, f, seconds, coarse)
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
PRIOR_UNIT = 0.17          # one coarse unit, in units of the fixed part (about 6.5:1 over 0..1023)
PRIOR_FINE = 0.45          # the fine span over D = 0..31, in the same units


def prior_mhz(code):
    return 430.0 / (1 + PRIOR_UNIT * (code // BAND) + PRIOR_FINE * (code % BAND) / (BAND - 1))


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
    done = subprocess.run([sys.executable, str(ROOT / "benches/trim_search.py"), "--curve", str(cfile),
                           "--target", str(target), "--build", str(folder)], capture_output=True, text=True, timeout=300)
    if done.returncode != 0:
        raise BenchError(f"trim search failed: {done.stderr.strip()[:300]}")
    out = {k: int(v) for k, v in re.findall(r"(?m)^(\w+) = (\d+)$", done.stdout)}
    log = (folder / "bp_trim_run.log").read_text()
    visited = list(dict.fromkeys(int(c) for c in re.findall(r"(?m)^window \d+ code (\d+)", log)))
    if not visited or "code" not in out:
        raise BenchError(f"the search printed no windows or no code: {done.stdout[:200]}")
    return out, visited


# A coarse ring run (ngspice's default truncation error, the step up to 0.2 ns) costs about a
# third of a fine one and reads slow by at most 2.6 % (20 codes from 0 to 1023 at the five
# corners against the fine runs, 2026-12-25, docs/design-notes.md 146). The search's step at a
# code depends only on whether the code's count is above or below TARGET, so a coarse figure
# that stands farther than COARSE_DECIDES from the target frequency steps the search as the fine
# one would. The trim runs a code coarse first where nothing is measured yet (the search's
# first code, 512: 56 to 170 MHz at the five corners) or where the curve's guess there is
# farther than COARSE_FIRST from the target; a coarse figure within COARSE_DECIDES of the
# target is run again fine.
COARSE_DECIDES = 0.05
COARSE_FIRST = 0.08


def trim(ctx, measured=None):
    """Returns (code, f_ring at code in MHz, count, range_err). measured: fine ring figures
    already taken in this bench (code: MHz), added to; the trim's coarse figures (the codes far
    from the target) are kept apart, in ctx.coarse_mhz, and never returned in measured. The
    search runs until every code it visits has a transistor figure, fine or deciding coarse,
    and its code a fine one."""
    target = target_count()
    f_target = (target - COUNT_OFFSET) * RING_DIV * F_REF_MHZ / WIN
    measured = {} if measured is None else measured
    coarse = ctx.__dict__.setdefault("coarse_mhz", {})
    for step in range(MAX_RUNS + 1):
        curve = interpolated_curve({**coarse, **measured})
        out, visited = search(ctx, curve, target, f"pass{step}")
        todo = [c for c in visited if c not in measured and c not in coarse]
        if not todo and out["code"] in measured:
            code = out["code"]
            return code, measured[code], out["count"], out["range_err"]
        c = todo[0] if todo else out["code"]
        if c not in coarse and (not (measured or coarse) or abs(curve[c] / f_target - 1) > COARSE_FIRST):
            f = ring_mhz(ctx, c, curve[c], coarse=True)
            if abs(f / f_target - 1) > COARSE_DECIDES:
                coarse[c] = f
                continue
        measured[c] = ring_mhz(ctx, c, curve[c])
    raise BenchError(f"the trim needed more than {MAX_RUNS} ring runs")


def print_trim(code, f, count, err, target):
    print(f"code = {code}")
    print(f"f_ring_mhz = {f:.3f}")
    print(f"count = {count}")
    print(f"target = {target}")
    print(f"range_err = {err}")
    PROGRESS.print_figures()


# ---------------------------------------------------------------- the whole circuit

# Step cap of the whole-circuit decks: quiet stretches (the long idle before a pulse, the wake's
# gap) step at up to 1 ns; inside a wavelet trtol=1 sets the step (design review F12,
# docs/design-notes.md 110 and 121)
TOP_TMAX = 1e-9


def top_deck(ctx, code, trig_times, t_en, t_stop, save_supply=False, fine=True):
    """The whole circuit (spice/bospulse.spice) at a code: EN rising at t_en, TRIG toggling at
    trig_times, PORT on 50 ohm and the pad. fine: ngspice's truncation error held 7x tighter
    (trtol=1), as a deck that measures a wavelet's f0, Vpp and shape needs (F12); without it,
    ngspice's default, for a deck whose figures are coarser than the wavelets' step error (the
    wake deck, WAKE_FINE)."""
    tran = f".tran {0.1e-9 / ctx.tstep_div:.4g} {t_stop:.4g} 0 {TOP_TMAX / ctx.tstep_div:.4g}"
    lines = [f".include {ctx.top()}", supplies(ctx), static_inputs(ctx, code),
             pwl_edges("en", "en", "1k", [t_en], 0.0, ctx.vdd),
             "vmute mute_s 0 0\nrmute mute_s mute 1k\nvring ring_s 0 0\nrring ring_s ring 1k",
             pwl_edges("trig", "trig", "100", trig_times, 0.0, ctx.vdd),
             f"xdut vdd 0 vref en mute ring trig {' '.join(code_bits(code))} ro port bospulse",
             "cw_ro ro 0 15f",
             "* the operating point is the power-down state (EN low until t_en): VCTRL at VSS, the",
             "* DAC's enable inverters, the static line; without it ss_cold's failed (design review F1)",
             f".nodeset v(xdut.vctrl)=0 v(xdut.xdac.enb)={ctx.vdd} {ctx.line_nodeset('xdut.xvcdl')}",
             "* PORT: 50 ohm antenna and 0.3 pF of pad",
             "rload port 0 50\ncpad port 0 0.3p",
             f".save v(port) i(vdd) i(vref)",
             *(["* truncation error held 7x tighter than ngspice's default: inside the wavelet the",
                "* default steps moved f0 by about 1 MHz (design review F12; `make accuracy`)",
                ".option trtol=1"] if fine else
               ["* ngspice's default truncation error: this deck's figures are coarser than its step",
                "* error (benches/bp_bench.py WAKE_FINE)"]),
             tran,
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


def trimmed(ctx, measured=None):
    """Trim at this corner, print the trim's figures, return the code. Every bench that needs a
    code trims on its own: no bench reads a file that another wrote. measured, when given,
    receives the ring figures."""
    measured = {} if measured is None else measured
    code, f, count, err = trim(ctx, measured)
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


WAKE_T_EN = 5e-9          # EN rises (the power-down state from the operating point until then)
WAKE_PERIOD = 10e-9       # TRIG toggles every 10 ns, 1 ns into each window
WAKE_N = 16               # contiguous windows from EN, to 160 ns: settle_ns up to 150 ns is seen
                          #   (70 to 100 ns at the five corners in CI); a later one fails the bench,
                          #   also below the 200 ns limit (22 windows took the run past 8 min at tt,
                          #   docs/design-notes.md 122)
WAKE_REF = 380e-9         # the reference edges, after EN: the 40-edge deck's edges 38 and 39 (same
WAKE_M = 2                #   times and polarities, a rise and a fall)
# The wake deck runs at ngspice's default truncation error, not the 7x tighter one of the decks
# that measure a wavelet: its figures are the first window (10 ns apart) whose wavelet is within
# 10 % of the settled Vpp and 25 MHz of the settled f0, and a ratio of peak-to-peak voltages,
# against which the default step's error (1 to 6.7 MHz and up to 2 mV on the settled wavelet) is
# small. At the five corners settle_ns read the same and early_frac within 0.0015 as with trtol=1 and as
# with trtol=1 and a 4x smaller step (`python3 benches/bp_bench.py accuracy --wake`), in half
# the time (docs/design-notes.md 145).
WAKE_FINE = False


def wake_deck(ctx, code, fine=WAKE_FINE):
    """The wake deck: EN at 5 ns, WAKE_N TRIG edges every 10 ns from 1 ns after it (no edge
    left out after EN: early_frac sees any wavelet in the hold-off, F10), a quiet stretch, then
    WAKE_M edges for the settled reference; returns (deck, pulse.py's --wake arguments)."""
    t_en, period = WAKE_T_EN, WAKE_PERIOD
    t_ref = t_en + WAKE_REF
    edges = [t_en + 1e-9 + k * period for k in range(WAKE_N)] + \
            [t_ref + 1e-9 + j * period for j in range(WAKE_M)]
    deck = top_deck(ctx, code, edges, t_en, t_ref + WAKE_M * period + 1e-9, fine=fine)
    return deck, ["--wake", t_en, period, WAKE_N, "--ref", t_ref, WAKE_M]


def bench_wake(ctx):
    """Trim, then the wake deck at the code held; prints pulse.py's table and figures and the
    deck's own seconds (deck_seconds)."""
    code = trimmed(ctx)
    deck, args = wake_deck(ctx, code)
    t0 = time.monotonic()
    ctx.spice("wake", deck)
    print(f"deck_seconds = {time.monotonic() - t0:.1f}")
    print(pulse_py([ctx.dir / "wake" / "port.txt", *args]).strip())


MODES_DECK = ROOT / "benches/modes.sp"


def bench_modes(ctx):
    """Ring entry and exit and EN's edges with MUTE low (design review R1): benches/modes.sp, one
    copy of the whole macro, run at code 0 and at code 1023, each in its own run; spurious_frac
    is the larger of the two."""
    text = MODES_DECK.read_text()
    inc = re.compile(r"(?m)^\.include spice/bospulse\.spice$")
    par = re.compile(r"(?m)^\.param code_high=0$")
    if not (inc.search(text) and par.search(text)):
        raise BenchError(f"{MODES_DECK} lacks its .include of spice/bospulse.spice or its .param code_high=0")
    worst = 0.0
    for code, high in ((0, 0), (NCODES - 1, 1)):
        body = par.sub(f".param code_high={high}", inc.sub(f".include {ctx.top()}", text))
        log = ctx.spice(f"modes/code{code:04d}", body)
        frac = meas_value(log, "spurious_frac")
        print(f"# code {code}: reference {meas_value(log, 'ref'):.4f} V, before {meas_value(log, 'sa'):.4f} V, "
              f"after {meas_value(log, 'sb'):.4f} V")
        print(f"spurious_frac_code{code} = {frac:.4g}")
        worst = max(worst, frac)
    print(f"spurious_frac = {worst:.4g}")


IDLE_LONG = 10e-6           # the long idle of bench idle, s


def bench_idle(ctx):
    """The cell delay must not depend on how long the line idled (design reviews R5, G7): at the
    fastest and the slowest band with D = 0 (codes 0 and 992), VCTRL from bp_dac itself, TRIG
    edges after a short gap, 10 ns and 10 us of idle, both edges; the delay of four cells (T1 to
    T5) of each edge against the edge of the same sense after the short gap. The short gap is
    the ring's own half period where the trim measures: half a period of f_ring* (4.08 ns), or
    the ring's half period at the code where that is longer (the slow bands, where an edge takes
    longer than 4 ns to cross the line and a 4 ns gap would put two edges in it at once); the
    ring run at the code gives it. The 10 ns gap becomes 2.5 short gaps where that is longer.
    history_pct is the largest change, in percent, over both codes."""
    if F_RING_STAR_MHZ is None:
        raise BenchError("signoff/fring_mhz.txt is missing: run `make fring` first")
    worst = 0.0
    h = ctx.vdd / 2
    for code in (0, NCODES - BAND):
        f = ring_mhz(ctx, code, prior_mhz(code))
        short = max(0.5e-6 / F_RING_STAR_MHZ, 0.5e-6 / f)
        mid = max(10e-9, 2.5 * short)
        # rise after a long idle (from DC), fall and rise after the short gap, fall and rise after
        # the middle one, fall and rise after the long one
        t = [20e-9]
        for gap in (short, short, mid, mid, IDLE_LONG, IDLE_LONG):
            t.append(t[-1] + gap)
        line_delay = 6 / f * 1e-6
        meas = [f".meas tran dr{k} trig v(t1) val={h} rise={k} targ v(t5) val={h} rise={k}" for k in (2, 3, 4)]
        meas += [f".meas tran df{k} trig v(t1) val={h} fall={k} targ v(t5) val={h} fall={k}" for k in (1, 2, 3)]
        log = ctx.spice(f"idle/code{code:04d}", f"""{supplies(ctx)}
{static_inputs(ctx, code)}
ven en_s 0 {ctx.vdd}
ren en_s en 1k
vring ring_s 0 0
rring ring_s ring 1k
{pwl_edges("trig", "trig", 100, t, 0.0, ctx.vdd)}
xvcdl trig en ring vctrl {" ".join(f"cs{i}" for i in range(NBITS - 5))} t1 t2 t3 t4 t5 t1b t2b t3b t4b t5b ro vdd 0 bp_vcdl
xedge t1 t2 t3 t4 t5 t1b t2b t3b t4b t5b p1b p2 p3b p4 vdd 0 bp_edge
xdac vref en d0 d1 d2 d3 d4 vctrl vdd 0 bp_dac
cw_vctrl vctrl 0 20f
cw_ro ro 0 15f
.nodeset {ctx.line_nodeset()} v(ro)=0
* the edges stepped as the ring runs are (trtol=1); the idles at up to 100 ns a step: a 1 ns cap
* made 20 000 steps of nothing and ran past the bench's 15 minutes at the slow band, and 10 ns
* read the same delays within 0.002 % in 1.6 times the time (docs/design-notes.md 126)
.option noopiter trtol=1
.save v(t1) v(t5)
.tran {0.05e-9 / ctx.tstep_div:.4g} {t[-1] + line_delay + 5e-9:.4g} 0 {100e-9 / ctx.tstep_div:.4g}
{chr(10).join(meas)}
""")
        dr = [meas_value(log, f"dr{k}") for k in (2, 3, 4)]
        df = [meas_value(log, f"df{k}") for k in (1, 2, 3)]
        hist = 100 * max(abs(dr[1] / dr[0] - 1), abs(dr[2] / dr[0] - 1), abs(df[1] / df[0] - 1), abs(df[2] / df[0] - 1))
        print(f"# code {code}: ring {f:.3f} MHz, gaps {short * 1e9:.2f} / {mid * 1e9:.2f} ns / {IDLE_LONG * 1e6:.0f} us; "
              f"four cells rising {' / '.join(f'{x * 1e9:.4f}' for x in dr)} ns, falling {' / '.join(f'{x * 1e9:.4f}' for x in df)} ns; "
              f"history {hist:.3f} %")
        worst = max(worst, hist)
    print(f"history_pct = {worst:.3f}")
    PROGRESS.print_figures()


# The carries that bench ring checks (band k-1 at D = 31 against band k at D = 0): the MSB carry
# (band 16), and band 25's, the carry into the slowest band that any corner's trim lands in
# (ff_cold's trim found code 807, band 25, in CI's run of 8ca476f; every other corner and the
# mismatch samples at tt land in faster bands; docs/design-notes.md 135). The fine span shrinks
# as the bands slow, so a slower carry that no trim reaches may gap at the slow corners (ss_hot,
# carry 28: -0.1 %, note 135).
CHECKED_CARRIES = (16, 25)


def bench_ring(ctx):
    """Ring frequency at the lowest, middle and highest codes; the range; at each checked carry
    (CHECKED_CARRIES) the overlap, f(32k) / f(32k-1) - 1 (the ring speeds up across it), and the
    fine steps at the window's ends on both sides, f(32k-2) to f(32k-1) and f(32k) to f(32k+1),
    which are the steps a search can land on there (design review G3); the start-up at the
    slowest code: periods from RING rising until the period at tap 5 (RING_OUT) is within 1 % of
    its settled value (the mean of periods 9 and 10). About 11 ring runs."""
    carries = [BAND * k for k in CHECKED_CARRIES]
    codes = sorted({0, NCODES // 2, *(c + i for c in carries for i in (-2, -1, 0, 1))})
    f = {c: ring_mhz(ctx, c, prior_mhz(c)) for c in codes}
    meas = "\n".join(f".meas tran q{k} trig v(ro) val={ctx.vdd / 2} rise={k} targ v(ro) val={ctx.vdd / 2} rise={k + 1}"
                     for k in range(1, 11))
    q, seconds = measured_ring(ctx, "ring/start_slowest", NCODES - 1, 11.5, prior_mhz(NCODES - 1), meas,
                               [f"q{k}" for k in range(1, 11)], edge=False)
    settled = 0.5 * (q[8] + q[9])
    PROGRESS.add(NCODES - 1, 1e-6 / settled, seconds)
    start = max((k + 1 for k in range(10) if abs(q[k] / settled - 1) > 0.01), default=0)
    overlaps = [f[c] / f[c - 1] - 1 for c in carries]
    steps = [abs(f[c + i] / f[c + i - 1] - 1) for c in carries for i in (-1, 1)]
    for c, o in zip(carries, overlaps):
        print(f"# carry {c - 1} -> {c}: {f[c - 1]:.3f} -> {f[c]:.3f} MHz, overlap {100 * o:+.3f} %; "
              f"fine steps {100 * abs(f[c - 1] / f[c - 2] - 1):.3f} % (D 30 -> 31), {100 * abs(f[c + 1] / f[c] - 1):.3f} % (D 0 -> 1)")
    print(f"f_lowest_mhz = {f[0]:.3f}")
    print(f"f_middle_mhz = {f[NCODES // 2]:.3f}")
    print(f"f_highest_mhz = {1e-6 / settled:.3f}")
    print(f"range_ratio = {f[0] * settled * 1e6:.4f}")
    print(f"max_step_pct = {100 * max(steps):.3f}")
    print(f"overlap_min_pct = {100 * min(overlaps):.3f}")
    print(f"start_periods = {start}")
    PROGRESS.print_figures()


def bench_range(ctx):
    """The core alone (bp_vcdl.toml): the ring at the fastest code (VCTRL at the window's bottom)
    and at the slowest (its top), VCTRL through the DAC's tap resistance; target_margin_pct is
    the smaller of f(0)/f_ring* and f_ring*/f(1023), less 1, in percent."""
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
    a rising and a falling TRIG edge at five codes of the found code's band (D = 0, 8, 16, 24, 31:
    the bands overlap, so codes across a carry are not in ring order), side by side (five
    ngspice runs at once, one thread each);
    the mean f0 of the two edges is interpolated to 499.2 MHz in log(ring frequency). Returns
    f_ring* in MHz."""
    measured = {}
    found = trim(ctx, measured)[0]
    band = found // BAND

    def one(code):        # each code in its own folders, so the five run side by side
        fr = measured[code] if code in measured else ring_mhz(ctx, code, measured[found])
        name = f"fring/code{code:03d}"
        ctx.spice(name, top_deck(ctx, code, [300e-9, 400e-9], 5e-9, 420e-9))
        wave = ctx.dir / name / "port.txt"
        return code, fr, [figures(pulse_py([wave, "--from", t - 1e-9, "--to", t + 15e-9])) for t in (300e-9, 400e-9)]

    rows = []
    with ThreadPoolExecutor(5) as pool:
        for code, fr, got in pool.map(one, [band * BAND + d for d in (0, 8, 16, 24, 31)]):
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


def bench_accuracy(ctx, code, wavelets=True):
    """F12, a hand run. The ring at a code as the benches run it, against a run four times longer
    with a four times smaller step whose period is taken late (8th to 9th rise of RING_OUT), so
    that it shows the step and the settling together; then (wavelets) the wavelets of both
    edges with the benches' time steps and with steps four times smaller. Prints both and the
    differences."""
    f1 = ring_mhz(ctx, code, prior_mhz(code))
    h = ctx.vdd / 2
    late = (f".meas tran tfirst trig v(ro) val={h} rise=1 targ v(ro) val={h} rise=2\n"
            f".meas tran tlate trig v(ro) val={h} rise=8 targ v(ro) val={h} rise=9")
    ctx.tstep_div = 4
    (tfirst, tlate), seconds = measured_ring(ctx, f"accuracy/ring{code:03d}", code, 4 * RING_PERIODS, 0.99 * f1, late,
                                            ["tfirst", "tlate"], edge=False)
    ctx.tstep_div = 1
    f4 = 1e-6 / tlate
    print(f"# ring at code {code}: {f1:.4f} MHz as the benches run it ({PROGRESS.runs[-1][2]:.1f} s); "
          f"{f4:.4f} MHz late in a run 4x longer with a 4x smaller step, {1e-6 / tfirst:.4f} MHz from its "
          f"first period ({seconds:.1f} s)", flush=True)
    print(f"ring_change_pct = {100 * abs(f4 / f1 - 1):.4f}")
    if not wavelets:
        return
    got = []
    for div in (1, 4):
        ctx.tstep_div = div
        name = f"accuracy/div{div}"
        ctx.spice(name, top_deck(ctx, code, [300e-9, 400e-9], 5e-9, 420e-9))
        w = [wavelet(ctx.dir / name / "port.txt", t, e) for t, e in ((300e-9, "rise"), (400e-9, "fall"))]
        got.append(w)
        print(f"# step / {div}: f0 {w[0]['f0_mhz']:.2f} / {w[1]['f0_mhz']:.2f} MHz; "
              f"vpp {w[0]['vpp_v']:.4f} / {w[1]['vpp_v']:.4f} V", flush=True)
    w1, w4 = got
    print(f"f0_change_mhz = {max(abs(a['f0_mhz'] - b['f0_mhz']) for a, b in zip(w1, w4)):.3f}")
    print(f"vpp_change_mv = {1000 * max(abs(a['vpp_v'] - b['vpp_v']) for a, b in zip(w1, w4)):.3f}")


def accuracy_wake(ctx, code):
    """F12 for the wake deck, a hand run: the deck at a code as bench wake runs it (WAKE_FINE),
    with trtol=1, and with trtol=1 and a four times smaller step, three runs side by side; prints
    each run's settle_ns and early_frac, and the largest differences from the finest run."""
    def one(case):
        fine, div = case
        run = Ctx.__new__(Ctx)
        run.__dict__.update(ctx.__dict__, tstep_div=div)
        deck, args = wake_deck(run, code, fine)
        name = f"accuracy/wake_{'fine' if fine else 'bench'}_div{div}"
        t0 = time.monotonic()
        ctx.spice(name, deck)
        got = figures(pulse_py([ctx.dir / name / "port.txt", *args]))
        return case, got, time.monotonic() - t0

    cases = [(WAKE_FINE, 1), (True, 1), (True, 4)]
    with ThreadPoolExecutor(len(cases)) as pool:
        done = list(pool.map(one, cases))
    for (fine, div), got, seconds in done:
        print(f"# wake at code {code}, trtol {'1' if fine else 'default'}, step / {div}: settle {got['settle_ns']:g} ns, "
              f"early_frac {got['early_frac']:.4f}, settled f0 {got['settled_f0_mhz']:.2f} MHz, "
              f"Vpp {got['settled_vpp_v']:.4f} V ({seconds:.0f} s)", flush=True)
    ref = done[-1][1]
    print(f"settle_change_ns = {max(abs(g['settle_ns'] - ref['settle_ns']) for _, g, _ in done):g}")
    print(f"early_frac_change = {max(abs(g['early_frac'] - ref['early_frac']) for _, g, _ in done):.4f}")


# ---------------------------------------------------------------- the model's parameters

MODEL_CS = (0, 16, 31)     # coarse codes of the model's ring grid (model/bp_model.sv)
MODEL_D = (0, 16, 31)      # fine codes of the grid
RCOS_1090 = 0.5903         # 10-90 % time of a raised-cosine step over its duration
LOBE_SIGN = (1, -1, 1, -1)  # lobes 1..4: +0.26, -1, +1, -0.26
HELD_OUT_CODE = 52         # a code off the grid (band 1, D = 20): the curve's error between grid points


def extracted_ctx(ctx):
    """ctx with the core as its extraction, runs in ctx.dir/model. Under signoff the netlist holds
    signoff's extraction of the drawn core already; where it holds the core's schematic (a hand
    run with BP_CORE=schematic) build/extracted/bp_vcdl.spice (`make extract`) takes the place
    of bp_vcdl's schematic and its inner subcircuits; the other blocks as ctx's netlist holds
    them."""
    m = Ctx.__new__(Ctx)
    m.__dict__.update(ctx.__dict__)
    m.dir = ctx.dir / "model"
    m.dir.mkdir(parents=True, exist_ok=True)
    m.window = None
    if not ctx.schematic_core():
        return m
    ext = ROOT / "build/extracted/bp_vcdl.spice"
    if not ext.is_file():
        raise BenchError("build/extracted/bp_vcdl.spice is missing: run `make extract`")
    keep, drop = [], False
    for line in ctx.netlist.read_text().splitlines():
        mt = re.match(r"(?i)^\s*\.subckt\s+(\S+)", line)
        if mt:
            drop = re.fullmatch(r"(?i)bp_vcdl(_\w+)?", mt.group(1)) is not None
        if not drop:
            keep.append(line)
        if re.match(r"(?i)^\s*\.ends\b", line):
            drop = False
    m.netlist = m.dir / "cells_extracted.spice"
    m.netlist.write_text("\n".join(keep) + "\n* bp_vcdl: the core's extraction\n" + ext.read_text() + "\n")
    m.netlist = compact_extraction(m.netlist, m.dir / "cells_extracted_run.spice")
    return m


def model_ring(ctx, code, guess_mhz):
    """Ring run for the model: the half period (RING_OUT's 2nd to 3rd rise, over 2) and, in ring
    mode, the cell delay from tap 1 to tap 5 of the 2nd rising and 2nd falling wave (over 4).
    The period settles at once: the 1st to 4th periods at tt agreed within 0.02 % on the
    extraction (codes 0 to 1023), so one period after the first is taken."""
    h = ctx.vdd / 2
    meas = (".save v(t1) v(t5)\n"
            f".meas tran tper trig v(ro) val={h} rise=2 targ v(ro) val={h} rise=3\n"
            f".meas tran dr trig v(t1) val={h} rise=2 targ v(t5) val={h} rise=2\n"
            f".meas tran df trig v(t1) val={h} fall=2 targ v(t5) val={h} fall=2")
    (tper, dr, df), seconds = measured_ring(ctx, f"ring/code{code:03d}", code, 3.5, guess_mhz, meas,
                                            ["tper", "dr", "df"])
    PROGRESS.add(code, 1e-6 / tper, seconds)
    if not (0 < dr < tper and 0 < df < tper):
        raise BenchError(f"ring at code {code}: tap 1 to tap 5 {dr:.3g} / {df:.3g} s against a period of {tper:.3g} s")
    return 0.5e9 * tper, 0.125e9 * (dr + df)


def tap_deck(ctx, codes, t_rise, t_fall, t_stop):
    """TRIG-mode run: the line at each code in its own copy (bp_dac, bp_vcdl, taps on bp_edge,
    the top's wire loads), EN high and the line static from DC (a long idle), TRIG rising at
    t_rise and falling at t_fall."""
    h = ctx.vdd / 2
    lines = [supplies(ctx), f"ven en 0 {ctx.vdd}", "vring ring 0 0",
             pwl_edges("trig", "trig", "100", [t_rise, t_fall], 0.0, ctx.vdd)]
    nodeset = []
    for k, code in enumerate(codes):
        for pin, bit in code_bits(code).items():
            lines.append(f"v{pin}_{k} {pin}_{k} 0 {ctx.vdd if bit else 0}")
        d = " ".join(f"d{i}_{k}" for i in range(5))
        cs = " ".join(f"cs{i}_{k}" for i in range(NBITS - 5))
        taps = " ".join(f"t{i}_{k}" for i in range(1, 6)) + " " + " ".join(f"t{i}b_{k}" for i in range(1, 6))
        lines += [f"xdac{k} vref en {d} vctrl_{k} vdd 0 bp_dac",
                  f"xvcdl{k} trig en ring vctrl_{k} {cs} {taps} ro_{k} vdd 0 bp_vcdl",
                  f"xedge{k} {taps} p1b_{k} p2_{k} p3b_{k} p4_{k} vdd 0 bp_edge",
                  f"cw_vctrl_{k} vctrl_{k} 0 20f", f"cw_ro_{k} ro_{k} 0 15f"]
        lines += [f"cw_t{i}_{k} t{i}_{k} 0 6f\ncw_t{i}b_{k} t{i}b_{k} 0 6f" for i in range(1, 6)]
        nodeset.append(ctx.line_nodeset(f"xvcdl{k}") + f" v(ro_{k})=0")
        for e, (edge, n) in enumerate((("rise", 1), ("fall", 1))):
            for i in range(1, 6):
                lines.append(f".meas tran c{k}{edge}{i} when v(t{i}_{k})={h} {edge}={n}")
            lines.append(f".meas tran c{k}{edge}10 when v(t3_{k})={0.1 * ctx.vdd} {edge}={n}")
            lines.append(f".meas tran c{k}{edge}90 when v(t3_{k})={0.9 * ctx.vdd} {edge}={n}")
    lines += [f".meas tran ctrigrise when v(trig)={h} rise=1", f".meas tran ctrigfall when v(trig)={h} fall=1",
              f".nodeset {' '.join(nodeset)}", ".save v(trig) " + " ".join(f"v(t{i}_{k})" for k in range(len(codes)) for i in range(1, 6)),
              "* ends once every measure has its value", ".option autostop", f".tran 0.05n {t_stop:.4g}"]
    return "\n".join(lines)


def comb_deck(ctx, width, ramp, t_rise, t_fall, t_stop):
    """Combiner run: four copies of bp_edge, bp_comb and bp_bias with the top's wire loads, PORT on
    50 ohm and the pad; copy n sees lobe n alone: taps 1..n switch at t, taps n+1..5 at t +
    width (both edges), so only the gate of taps n and n+1 is active, for width. Tap sources are
    ramps of `ramp` (the taps' own edge, from the TRIG-mode run), true and complement."""
    lines = [supplies(ctx), f"ven en 0 {ctx.vdd}", "vmute mute 0 0", "vring ring 0 0", "vtrig trig 0 0"]
    for n in range(1, 5):
        for i in range(1, 6):
            t0 = 0.0 if i <= n else width
            a, b = t_rise + t0, t_fall + t0
            lines.append(f"vt{i}_{n} t{i}_{n} 0 pwl(0 0 {a:.5g} 0 {a + ramp:.5g} {ctx.vdd} {b:.5g} {ctx.vdd} {b + ramp:.5g} 0)")
            lines.append(f"vt{i}b_{n} t{i}b_{n} 0 pwl(0 {ctx.vdd} {a:.5g} {ctx.vdd} {a + ramp:.5g} 0 {b:.5g} 0 {b + ramp:.5g} {ctx.vdd})")
            lines.append(f"cw_t{i}_{n} t{i}_{n} 0 6f\ncw_t{i}b_{n} t{i}b_{n} 0 6f")
        taps = " ".join(f"t{i}_{n}" for i in range(1, 6)) + " " + " ".join(f"t{i}b_{n}" for i in range(1, 6))
        p = f"p1b_{n} p2_{n} p3b_{n} p4_{n}"
        lines += [f"xedge{n} {taps} {p} vdd 0 bp_edge", f"xcomb{n} {p} en mute ring trig outd_{n} vdd 0 bp_comb",
                  f"xbias{n} outd_{n} port_{n} en vdd 0 bp_bias", f"rl{n} port_{n} 0 50", f"cp{n} port_{n} 0 0.3p",
                  f"cw_outd{n} outd_{n} 0 50f"]
        lines += [f"cw_p{k}_{n} {q} 0 8f" for k, q in enumerate(p.split(), 1)]
    lines += [".option trtol=1", f".tran 0.1n {t_stop:.4g}", ".control", "run",
              "wrdata outd.txt " + " ".join(f"v(outd_{n})" for n in range(1, 5)), ".endc"]
    return "\n".join(lines)


def lobe_figures(t, x, sign, t_tap1, t_tap2, width, edge):
    """One lobe alone (x: OUTD's excursion, t in ns): the level B that the DC block's charge
    leaves after it (x 2 ns after the lobe's end), the 50 % crossings of the lobe (from 0 to its
    peak on the leading edge, from the peak to B on the trailing one), the 10-90 % time of its
    leading edge and its area. Returns (A, B, DR, DF, TE) of model/bp_model.sv, with A such that
    the model's lobe has the same area over the window as the run's."""
    import numpy as np
    y = sign * x
    k = int(np.argmax(y))
    peak = y[k]
    if not peak > 0.02:
        raise BenchError(f"lobe too small or of the wrong sign ({edge}): peak {sign * peak:.3g} V")
    cross = lambda a, b, lev: t[a] + (lev - y[a]) * (t[b] - t[a]) / (y[b] - y[a])
    i = k
    while i > 0 and y[i] > 0.5 * peak:
        i -= 1
    if i == 0:
        raise BenchError(f"lobe ({edge}) starts before the window")
    ts = cross(i, i + 1, 0.5 * peak)
    # the trailing edge: first crossing of the middle between the peak and the level after it
    after = float(np.interp(t_tap2 + 2.5, t, y))
    mid = 0.5 * (peak + after)
    j = k
    while j < len(y) - 1 and y[j] > mid:
        j += 1
    if j == len(y) - 1:
        raise BenchError(f"lobe ({edge}) does not end inside the window")
    te = cross(j - 1, j, mid)
    a10 = next((m for m in range(i, -1, -1) if y[m] <= 0.1 * peak), None)
    a90 = next(m for m in range(i, k + 1) if y[m] >= 0.9 * peak)
    if a10 is None:
        raise BenchError(f"lobe ({edge}): no 10 % point before it")
    t10, t90 = cross(a10, a10 + 1, 0.1 * peak), cross(a90 - 1, a90, 0.9 * peak)
    b = float(np.interp(te + 2.0, t, y))
    end = te + 2.0
    sel = t <= end
    yy, tt = y[sel], t[sel]
    area = float(np.sum(0.5 * (yy[1:] + yy[:-1]) * np.diff(tt))) - b * (end - te)
    dr, df = ts - t_tap1, te - t_tap2
    return sign * area / (width + df - dr), sign * b, dr, df, (t90 - t10) / RCOS_1090


def bench_model(ctx):
    """The model's parameters from block simulations of the extracted core at this corner, the
    search on the model, and (at tt) the model against the extracted transistors."""
    import numpy as np
    m = extracted_ctx(ctx)
    # 1. ring runs on the grid: half period ph and ring-mode cell delay
    # each run's length from a guess on the low side (a guess too high makes measured_ring run
    # again, longer): the ends first, the prior's shape below them, then the half period
    # linear in code between the ends
    grid = {}
    order = [(0, 0), (2, 2)] + [(i, j) for i in range(3) for j in range(3) if (i, j) not in ((0, 0), (2, 2))]
    for i, j in order:
        c = MODEL_CS[i] * BAND + MODEL_D[j]
        if (0, 0) not in grid:
            guess = 0.2 * prior_mhz(0)
        elif (2, 2) not in grid:
            guess = 500.0 / grid[(0, 0)][0] / 3.0
        else:
            p0, p1 = grid[(0, 0)][0], grid[(2, 2)][0]
            guess = 0.9 * 500.0 / (p0 + (p1 - p0) * c / (NCODES - 1))
        grid[(i, j)] = model_ring(m, c, guess)
        print(f"# ring code {c}: half period {grid[(i, j)][0]:.5f} ns, cell {grid[(i, j)][1]:.5f} ns", flush=True)
    # 2. TRIG-mode run at the two grid codes whose half periods bracket f_ring*'s (the trim lands
    # there at every corner; at code 0 the ring's 1.2 ns half period leaves the fine plates no
    # time to empty, so its ring-mode cell delay is another line's, docs/design-notes.md 136):
    # pulse-mode cell delay (after a long idle), T0, tap edge
    if F_RING_STAR_MHZ is None:
        raise BenchError("signoff/fring_mhz.txt is missing: run `make fring` first")
    ph_star = 500.0 / F_RING_STAR_MHZ
    by_ph = sorted((grid[(i, j)][0], MODEL_CS[i] * BAND + MODEL_D[j], (i, j)) for i in range(3) for j in range(3))
    below = [r for r in by_ph if r[0] <= ph_star] or by_ph[:1]
    above = [r for r in by_ph if r[0] > ph_star] or by_ph[-1:]
    lo, hi = (below[-1], above[0]) if below[-1] != above[0] else (by_ph[-2], by_ph[-1])
    ends = {lo[1]: grid[lo[2]], hi[1]: grid[hi[2]]}
    c_fast, c_slow = lo[1], hi[1]
    tfix = {c: ph - 5 * tau for c, (ph, tau) in ends.items()}
    t_rise, t_fall = 3e-9, 3e-9 + 4 * ends[c_slow][0] * 1e-9
    log = m.spice("taps", tap_deck(m, [c_fast, c_slow], t_rise, t_fall, t_fall + 4 * ends[c_slow][0] * 1e-9))
    kappa, t0s, ramps = {}, [], []
    for k, c in enumerate((c_fast, c_slow)):
        taus = []
        for edge in ("rise", "fall"):
            tk = [meas_value(log, f"c{k}{edge}{i}") for i in range(1, 6)]
            trig = meas_value(log, f"ctrig{edge}")
            tau_p = 1e9 * (tk[4] - tk[0]) / 4
            taus.append(tau_p)
            t0s.append(1e9 * (tk[0] - trig) - tau_p)
            ramps.append(1e9 * abs(meas_value(log, f"c{k}{edge}90") - meas_value(log, f"c{k}{edge}10")) / 0.8)
        kappa[c] = 0.5 * sum(taus) / ends[c][1]
        print(f"# code {c}: cell delay after idle {taus[0]:.5f} / {taus[1]:.5f} ns (rise / fall), in ring mode {ends[c][1]:.5f} ns")
    t0, ramp = sum(t0s) / len(t0s), sum(ramps) / len(ramps)
    # 3. combiner run: each lobe alone at the pulse-mode cell delay of f_ring*
    a = (ph_star - ends[c_fast][0]) / (ends[c_slow][0] - ends[c_fast][0])
    width = (kappa[c_fast] + a * (kappa[c_slow] - kappa[c_fast])) * (ph_star - (tfix[c_fast] + a * (tfix[c_slow] - tfix[c_fast]))) / 5
    cr, cf = 5e-9, 25e-9
    m.spice("comb", comb_deck(m, width * 1e-9, ramp * 1e-9, cr, cf, 45e-9))
    rows = np.loadtxt(m.dir / "comb" / "outd.txt")
    if rows.ndim != 2 or rows.shape[1] != 8 or len(rows) < 100:
        raise BenchError("comb/outd.txt is short or garbled")
    lobes = []
    for n in range(1, 5):
        t, v = rows[:, 2 * (n - 1)] * 1e9, rows[:, 2 * n - 1]
        for e, tc in enumerate((cr * 1e9, cf * 1e9)):
            base = float(np.interp(tc - 0.5, t, v))     # OUTD just before the edge
            sel = (t > tc - 1.0) & (t < tc + width + 5.0)
            got = lobe_figures(t[sel], v[sel] - base, LOBE_SIGN[n - 1], tc + 0.5 * ramp, tc + width + 0.5 * ramp, width, f"lobe {n} {'rise' if e == 0 else 'fall'}")
            lobes.append((e, n, *got))
    # 4. the parameter file
    params = m.dir / "bp_model.params"
    text = [f"# bp_model parameters at {ctx.corner}: benches/bp_bench.py model, extracted core",
            *(f"ph {i} {j} {grid[(i, j)][0]:.6f}" for i in range(3) for j in range(3)),
            f"ph_fast_ns {ends[c_fast][0]:.6f}", f"ph_slow_ns {ends[c_slow][0]:.6f}",
            f"tfix_fast_ns {tfix[c_fast]:.6f}", f"tfix_slow_ns {tfix[c_slow]:.6f}",
            f"kappa_fast {kappa[c_fast]:.6f}", f"kappa_slow {kappa[c_slow]:.6f}",
            f"t0_ns {t0:.6f}", f"d0_ns {t0:.6f}", "tau_hp_ns 2.0",
            *(f"lobe {e} {n} {A:.6f} {b:.6f} {dr:.6f} {df:.6f} {te:.6f}" for e, n, A, b, dr, df, te in lobes)]
    params.write_text("\n".join(text) + "\n")
    print("\n".join(f"# {l}" for l in text[1:]))
    # 5. the search on the model and its wavelets
    wave = m.dir / "model_port.txt"
    done = subprocess.run([sys.executable, str(ROOT / "benches/trim_search.py"), "--params", str(params),
                           "--target", str(target_count()), "--port", str(wave), "--build", str(m.dir / "search")],
                          capture_output=True, text=True, timeout=600)
    if done.returncode != 0:
        raise BenchError(f"the search on the model failed: {done.stderr.strip()[:300]}")
    out = figures(done.stdout)
    code = int(out["code"])
    print(f"code = {code}\nrange_err = {int(out['range_err'])}\nf_ring_model_mhz = {out['f_ring_mhz']:.4f}")
    model_w = [wavelet(wave, out[f"t_{e}_s"], e) for e in ("rise", "fall")]
    for e, w in zip(("rise", "fall"), model_w):
        print(f"f0_{e}_mhz = {w['f0_mhz']:.3f}\nvpp_{e}_v = {w['vpp_v']:.4f}\nbw10_{e}_mhz = {w['bw10_mhz']:.2f}")
    print(f"f0_mhz = {max((w['f0_mhz'] for w in model_w), key=lambda f: abs(f - 499.2)):.3f}")
    print(f"net_area_pct = {100 * max(abs(w.get('net_area_frac', math.nan)) for w in model_w):.3f}")
    if ctx.corner != "tt":
        PROGRESS.print_figures()
        return
    # 6. at tt: the extracted transistors at the model's code, the ring at the code and off the grid
    t_r, t_f = 300e-9, 400e-9
    try:
        m.spice("pulse", top_deck(m, code, [t_r, t_f], 5e-9, t_f + 20e-9))
        tr_w = [wavelet(m.dir / "pulse" / "port.txt", tt, e) for tt, e in ((t_r, "rise"), (t_f, "fall"))]
    except BenchError as e:
        # the transistors' figures fail (nan, so model_agreement fails), the model's rows above
        # keep theirs: the planted combiner fault's circuit stopped here at 88.6 ns, "timestep
        # too small", once its parallel fingers were merged (docs/design-notes.md 124)
        print(f"# the extracted transistors' wavelets at code {code} failed: {e}")
        tr_w = [dict.fromkeys(WAVELET_KEYS, math.nan) for _ in range(2)]
    for e, w in zip(("rise", "fall"), tr_w):
        print(f"f0_transistors_{e}_mhz = {w['f0_mhz']:.3f}\nvpp_transistors_{e}_v = {w['vpp_v']:.4f}")
    f0_err = [abs(a["f0_mhz"] - b["f0_mhz"]) for a, b in zip(model_w, tr_w)]
    print(f"f0_error_mhz = {math.nan if any(map(math.isnan, f0_err)) else max(f0_err):.3f}")
    # the ring at the found code and at a code off the grid; ring_error_pct is the larger error
    # (at a grid code the model's ph is that code's own ring run, so its error is 0 there)
    grid_codes = {cs * BAND + d for cs in MODEL_CS for d in MODEL_D}
    errs = []
    for name, c in (("ring_error_found_pct", code), ("ring_error_held_out_pct", HELD_OUT_CODE)):
        f_mod = model_f_ring(params, c)
        if c in grid_codes:
            ph = grid[(MODEL_CS.index(c // BAND), MODEL_D.index(c % BAND))][0]
            print(f"# code {c} is on the model's grid: its ring run is one of the model's own")
        else:
            ph = model_ring(m, c, 0.9 * f_mod)[0]
        errs.append(100 * abs(f_mod * ph / 500.0 - 1))
        print(f"# code {c}: ring {500.0 / ph:.4f} MHz on transistors, {f_mod:.4f} MHz on the model")
        print(f"{name} = {errs[-1]:.4f}")
    print(f"ring_error_pct = {max(errs):.4f}")
    PROGRESS.print_figures()


def model_f_ring(params, code):
    """The model's ring frequency at a code: the same equations as model/bp_model.sv (ph on the
    grid, interpolated by quadratics in CS and D)."""
    ph = {}
    for line in Path(params).read_text().splitlines():
        p = line.split()
        if p and p[0] == "ph":
            ph[(int(p[1]), int(p[2]))] = float(p[3])

    def lag(x, xs, i):
        r = 1.0
        for k, xk in enumerate(xs):
            if k != i:
                r *= (x - xk) / (xs[i] - xk)
        return r
    cs, d = code // BAND, code % BAND
    return 500.0 / sum(ph[(i, j)] * lag(cs, MODEL_CS, i) * lag(d, MODEL_D, j) for i in range(3) for j in range(3))


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("bench", choices=["trim", "pulse", "burst", "wake", "ring", "idle", "range", "fring", "accuracy", "model", "modes"])
    ap.add_argument("--corner", help="hand runs only (signoff gives the corner itself)")
    ap.add_argument("--seed", type=int, help="hand runs only: mismatch sample with this seed")
    ap.add_argument("--code", type=int, help="accuracy: the code (default: trim first)")
    ap.add_argument("--ring-only", action="store_true", help="accuracy: the ring check alone")
    ap.add_argument("--wake", action="store_true", help="accuracy: the wake deck's check alone")
    a = ap.parse_args(argv)
    try:
        ctx = Ctx(a.corner, a.seed)
        if a.bench == "trim":
            trimmed(ctx)
        elif a.bench == "fring":
            star = bench_fring(ctx)
            if not os.environ.get("SIGNOFF_HEADER"):
                (ROOT / "signoff/fring_mhz.txt").write_text(
                    f"{star:.3f}\n# f_ring* in MHz: written by `make fring` (python3 benches/bp_bench.py fring --corner tt),\n"
                    f"# {hsim.core_name()} at tt, estimated wire loads between blocks.\n")
        elif a.bench == "accuracy":
            code = a.code if a.code is not None else trim(ctx)[0]
            if a.wake:
                accuracy_wake(ctx, code)
            else:
                bench_accuracy(ctx, code, not a.ring_only)
        else:
            {"pulse": bench_pulse, "burst": bench_burst, "wake": bench_wake, "ring": bench_ring,
             "idle": bench_idle, "range": bench_range, "model": bench_model, "modes": bench_modes}[a.bench](ctx)
    except (BenchError, OSError, subprocess.TimeoutExpired, KeyError, ValueError) as e:
        print(f"bp_bench: {e}", file=sys.stderr)
        return 1
    finally:
        close_sessions()
        print(f"cpu_s = {cpu_seconds():.1f}")
    return 0


def cpu_seconds():
    """User and system time of this bench and every simulation it ran (tools/bench_cost.py sums
    it per bench for the README's table)."""
    return sum(r.ru_utime + r.ru_stime for r in (resource.getrusage(resource.RUSAGE_SELF),
                                                 resource.getrusage(resource.RUSAGE_CHILDREN)))


if __name__ == "__main__":
    sys.exit(main())

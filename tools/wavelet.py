#!/usr/bin/env python3
"""Hand run of the whole circuit at one corner and a fixed code: the wavelet of a rising and of
a falling TRIG edge, or a wake, measured by meas/pulse.py.

    python3 tools/wavelet.py CORNER CODE [--wake] [--dir RUNDIR] [--seed N] [--tmax S] [--save NODES]

Pulse (default): EN rises at 5 ns; TRIG rises at 300 ns and falls at 400 ns (a long idle
before each edge, as benches/bp_bench.py pulse); PORT into 50 ohm and 0.3 pF. Each wavelet is
measured in [edge - 1 ns, edge + 15 ns].
Wake (--wake): the wake bench's deck (benches/bp_bench.py wake_deck: EN at 5 ns, 16 TRIG edges
every 10 ns, two reference edges at 385 ns), measured with pulse.py --wake as the bench does.
The deck is benches/bp_bench.py's top_deck (same sources, loads and spice/bospulse.spice);
the run goes to build/wavelet/<corner>-<code>[-wake] unless --dir is given. --tmax sets the
step cap (the benches' is TOP_TMAX, 1 ns, with trtol=1 inside the wavelets; a 20 ps cap
without trtol=1 moved f0 by about 3 MHz at tt, docs/design-notes.md 40); --seed takes the
kit's mismatch sections. Pulse mode also
prints energy_pj per edge: VDD and VREF power integrated over [edge - 0.5 ns, edge + 9.5 ns]
(one period at 100 MHz, bias and idle current included). Also saves the
output-device gates (xdut.xcomb.g1a..g4a, g1b, g2b) and OUTD in gates.txt for inspection.
"""
import argparse
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import bp_bench as bb  # noqa: E402


def energy(ctx, t0):
    """Supply energy in J over [t0 - 0.5 ns, t0 + 9.5 ns] from the run's supply.txt."""
    import numpy as np
    d = np.loadtxt(ctx.dir / "run" / "supply.txt")
    t, p = d[:, 0], -(d[:, 1] * ctx.vdd + d[:, 3] * ctx.vref)
    m = (t >= t0 - 0.5e-9) & (t <= t0 + 9.5e-9)
    return float(np.sum(0.5 * (p[m][1:] + p[m][:-1]) * np.diff(t[m])))


def main(argv=None):
    ap = argparse.ArgumentParser()
    ap.add_argument("corner", choices=sorted(bb.hsim.CORNERS))
    ap.add_argument("code", type=int)
    ap.add_argument("--wake", action="store_true")
    ap.add_argument("--dir")
    ap.add_argument("--seed", type=int)
    ap.add_argument("--tmax", type=float, help="largest time step in s (default: benches/bp_bench.py TOP_TMAX)")
    ap.add_argument("--save", default="", help="more top-level nodes to write into extra.txt, e.g. 'p1b p2'")
    a = ap.parse_args(argv)
    name = f"{a.corner}-{a.code}" + ("-wake" if a.wake else "") + (f"-s{a.seed}" if a.seed else "")
    os.environ["BP_BENCH_DIR"] = str(Path(a.dir).resolve()) if a.dir else str(ROOT / "build" / "wavelet" / name)
    ctx = bb.Ctx(a.corner)
    if a.seed:
        ctx.header.write_text(bb.hsim.header(a.corner, seed=a.seed, blocks=False))
    if a.tmax:
        bb.TOP_TMAX = a.tmax
    if a.wake:
        deck, wake_args = bb.wake_deck(ctx, a.code)
        deck = deck.replace(".endc", "wrdata supply.txt i(vdd) i(vref)\n.endc")
    else:
        deck = bb.top_deck(ctx, a.code, [300e-9, 400e-9], 5e-9, 420e-9, save_supply=True)
        edges = [300e-9, 400e-9]
    deck = deck.replace(".save v(port)", ".save v(port) v(xdut.xcomb.g1a) v(xdut.xcomb.g2a) "
                        "v(xdut.xcomb.g3a) v(xdut.xcomb.g4a) v(xdut.xcomb.g1b) v(xdut.xcomb.g2b) v(xdut.outd) v(xdut.vctrl)")
    deck = deck.replace(".endc", "wrdata gates.txt v(xdut.xcomb.g1a) v(xdut.xcomb.g2a) v(xdut.xcomb.g3a) "
                        "v(xdut.xcomb.g4a) v(xdut.xcomb.g1b) v(xdut.xcomb.g2b) v(xdut.outd) v(xdut.vctrl)\n.endc")
    if a.save:
        nodes = " ".join(f"v(xdut.{n})" for n in a.save.split())
        deck = deck.replace(".save v(port)", f".save {nodes} v(port)")
        deck = deck.replace(".endc", f"wrdata extra.txt {nodes}\n.endc")
    try:
        log = ctx.spice("run", deck)
    except bb.BenchError as e:
        print(f"wavelet: {e}", file=sys.stderr)
        return 1
    if "Transient op started" in log or "transient op" in log.lower():
        print("wavelet: the operating point fell back to a transient one: failed run", file=sys.stderr)
        return 1
    wave = ctx.dir / "run" / "port.txt"
    print(f"# deck {ctx.dir / 'run' / 'deck.sp'} corner {a.corner} code {a.code}")
    if a.wake:
        out = subprocess.run([sys.executable, str(ROOT / "meas/pulse.py"), str(wave), *map(str, wake_args)],
                             capture_output=True, text=True)
        print(out.stdout + out.stderr, end="")
        return out.returncode
    rc = 0
    for edge, t in zip(("rise", "fall"), edges):
        out = subprocess.run([sys.executable, str(ROOT / "meas/pulse.py"), str(wave), "--from",
                              str(t - 1e-9), "--to", str(t + 15e-9)], capture_output=True, text=True)
        print(f"# {edge}")
        print(out.stdout + out.stderr, end="")
        rc |= out.returncode
        print(f"energy_pj = {energy(ctx, t) * 1e12:.2f}")
    return rc


if __name__ == "__main__":
    sys.exit(main())

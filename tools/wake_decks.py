#!/usr/bin/env python3
"""Hand run of a wake deck at one corner and a fixed code (no trim): the bench's deck, or the
40-edge deck it replaced, each measured by meas/pulse.py --wake.

    python3 tools/wake_decks.py CORNER CODE [--long] [--dir RUNDIR]

Default: benches/bp_bench.py's wake_deck (EN at 5 ns, 16 TRIG edges every 10 ns, a quiet
stretch stepped at up to 1 ns, the reference edges 381 and 391 ns after EN).
--long: the wake deck of benches/bp_bench.py up to 9f39509 (EN at 100 ns, 40 TRIG edges every
10 ns from 1 ns after it, `.tran 0.1n` to 1 ns past the last window; the reference is the last
two windows), built from the same top_deck.
Prints deck_seconds (the ngspice run alone) and pulse.py's table and figures. The run goes to
build/wake_decks/<corner>-<code>[-long] unless --dir is given.
"""
import argparse
import os
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import bp_bench as bb  # noqa: E402


def long_deck(ctx, code):
    bb.TOP_TMAX = 0.1e-9      # that deck's step cap: its print step, 0.1 ns everywhere
    t_en, period, n = 100e-9, 10e-9, 40
    edges = [t_en + 1e-9 + k * period for k in range(n)]
    return bb.top_deck(ctx, code, edges, t_en, t_en + n * period + 1e-9), ["--wake", t_en, period, n]


def main(argv=None):
    ap = argparse.ArgumentParser()
    ap.add_argument("corner", choices=sorted(bb.hsim.CORNERS))
    ap.add_argument("code", type=int)
    ap.add_argument("--long", action="store_true")
    ap.add_argument("--dir")
    a = ap.parse_args(argv)
    name = f"{a.corner}-{a.code}" + ("-long" if a.long else "")
    os.environ["BP_BENCH_DIR"] = str(Path(a.dir).resolve()) if a.dir else str(ROOT / "build" / "wake_decks" / name)
    try:
        ctx = bb.Ctx(a.corner)
        deck, args = (long_deck if a.long else bb.wake_deck)(ctx, a.code)
        t0 = time.time()
        ctx.spice("wake", deck)
        print(f"deck_seconds = {time.time() - t0:.1f}")
        print(bb.pulse_py([ctx.dir / "wake" / "port.txt", *args]).strip())
    except bb.BenchError as e:
        print(f"wake_decks: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

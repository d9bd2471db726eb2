#!/usr/bin/env python3
"""Crossings, outside CI: each block's shortest bench once at the corners that the
specification's ranges allow beyond signoff's five, and at ss_cold.

    python3 tools/crossings.py [-j JOBS] [--corners C ...] [--benches B ...]

Corners (tools/hsim.py): ss_cold (slow and cold), ff_hot_lowv (fast, 85 C, 1.08 V), ss_hot_bcs
and ss_cold_bcs (slow MOS with best-case resistors and capacitors, hot and cold), ff_cold_wcs
(fast MOS with worst-case ones), and the four slow and fast corners with VREF at the other end
of its +/- 2 % (design review G5): ss_cold_vref102 and ss_hot_vref102 (VREF 1.02 V), ff_cold_vref098 and
ff_hot_vref098 (0.98 V). Benches, by block: bp_dac `dac` (benches/dac_settle.sp); bp_vcdl
`idle` (python3 benches/bp_bench.py idle: codes 0 and 992 after short and long idles) and
`range` (the core at the window's ends); bp_edge, bp_comb and bp_bias `pulse` (trim, then one
wavelet of each edge) and `wake`; the macro in power-down `sleep` (benches/sleep.py); ring
entry and exit `modes` (python3 benches/bp_bench.py modes: benches/modes.sp at codes 0 and 1023). Each run has its own folder under build/crossings/,
one ngspice thread, JOBS runs at once (default 4). A run may take an hour, sleep 20 minutes
(at ss_cold its operating point takes about 9 minutes of gmin stepping); a run that times out
is stopped with its simulations and is a failed run. Every figure is held to its row in
signoff/bospulse.toml or its included limits (signoff/bp_vcdl.limits.toml for range); a run
that fails is a failed case. Prints the table in Markdown; docs/crossings.md keeps it with the
run that made it.
"""
import argparse
import os
import re
import signal
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import results_table  # tools/results_table.py: the configurations' rows

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ["ss_cold", "ff_hot_lowv", "ss_hot_bcs", "ss_cold_bcs", "ff_cold_wcs",
           "ss_cold_vref102", "ss_hot_vref102", "ff_cold_vref098", "ff_hot_vref098"]
DECKS = {"dac": "benches/dac_settle.sp"}
SCRIPTS = {"sleep": "benches/sleep.py"}   # command benches of their own: --corner C --dir FOLDER
COMMANDS = ["idle", "range", "pulse", "wake", "modes"]   # python3 benches/bp_bench.py BENCH --corner C
TIMEOUT_S = {"sleep": 1200}                     # seconds a run may take; others 3600
FIGURE = re.compile(r"(?m)^\s*(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|nan)\b")


def rows():
    """figure -> (row name, min, max) of every binding row, from the configurations and their
    included limits (read as tools/results_table.py reads them)."""
    out = {}
    for name in results_table.CONFIGS:
        for r in results_table.config(name)[1]:
            if not r.get("stretch") and "samples" not in r:
                out.setdefault(r["figure"], []).append((r["name"], r.get("min"), r.get("max")))
    return out


def run(bench, corner):
    folder = ROOT / "build/crossings" / corner / bench
    folder.mkdir(parents=True, exist_ok=True)
    t0 = time.monotonic()
    if bench in DECKS:
        cmd = [sys.executable, str(ROOT / "tools/hsim.py"), corner, str(ROOT / DECKS[bench]), str(folder)]
        env = None
    elif bench in SCRIPTS:
        cmd = [sys.executable, str(ROOT / SCRIPTS[bench]), "--corner", corner, "--dir", str(folder)]
        env = None
    else:
        cmd = [sys.executable, str(ROOT / "benches/bp_bench.py"), bench, "--corner", corner]
        env = dict(os.environ, BP_BENCH_DIR=str(folder))
    limit = TIMEOUT_S.get(bench, 3600)
    # a session of its own, so that a time-out stops the bench's simulators with it
    proc = subprocess.Popen(cmd, cwd=ROOT, env=env, stdout=subprocess.PIPE, stderr=subprocess.PIPE,
                            text=True, start_new_session=True)
    try:
        out, errtext = proc.communicate(timeout=limit)
        err = "" if proc.returncode == 0 else (errtext.strip().splitlines() or ["exit %d" % proc.returncode])[-1]
    except subprocess.TimeoutExpired:
        os.killpg(proc.pid, signal.SIGKILL)
        out, _ = proc.communicate()
        err = f"timed out after {limit / 60:.0f} min, stopped"
    (folder / "stdout.txt").write_text(out)
    figs = [(k, float(v)) for k, v in FIGURE.findall(out)]
    return bench, corner, figs, err, time.monotonic() - t0


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("-j", type=int, default=4)
    ap.add_argument("--corners", nargs="+", default=CORNERS)
    ap.add_argument("--benches", nargs="+", default=list(DECKS) + list(SCRIPTS) + COMMANDS)
    a = ap.parse_args(argv)
    limits = rows()
    with ThreadPoolExecutor(a.j) as pool:
        results = list(pool.map(lambda bc: run(*bc), [(b, c) for b in a.benches for c in a.corners]))
    print("| bench | corner | figure | value | row | limit | result |")
    print("|---|---|---|---|---|---|---|")
    bad = 0
    for bench, corner, figs, err, secs in results:
        if err:
            bad += 1
            print(f"| {bench} | {corner} | (run) | | | | failed: {err[:120]} ({secs:.0f} s) |")
            continue
        for name, value in figs:
            for row, lo, hi in limits.get(f"{bench}.{name}", [("", None, None)]):
                ok = not (value != value or (lo is not None and value < lo) or (hi is not None and value > hi))
                lim = " ".join(x for x in (f">= {lo}" if lo is not None else "", f"<= {hi}" if hi is not None else "") if x)
                res = ("met" if ok else "missed") if row else ""
                bad += row != "" and not ok
                print(f"| {bench} | {corner} | {name} | {value:g} | {row} | {lim} | {res} |")
    print(f"\n{bad} failed runs or missed rows")
    return 0


if __name__ == "__main__":
    sys.exit(main())

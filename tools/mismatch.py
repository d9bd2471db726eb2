#!/usr/bin/env python3
"""Mismatch after trim, outside CI (design review F7): the pulse bench at tt on N fixed-seed
mismatch samples, each trimmed on its own.

    python3 tools/mismatch.py [-n 30] [-j 4]

Sample k uses seed k (tools/hsim.py header: the kit's *_mismatch model sections and
`.option seed=k`), in its own folder build/mismatch/seedK. Prints each sample's code and the
f0, Vpp and -10 dB bandwidth of both edges, then the spread (least, greatest), mean and sigma
of each figure over every wavelet. A sample whose run fails is listed as failed and counted.
"""
import argparse
import os
import re
import statistics
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KEYS = ("f0_mhz", "vpp_v", "bw10_mhz", "split_mhz", "code")


def sample(k):
    folder = ROOT / "build/mismatch" / f"seed{k}"
    env = dict(os.environ, BP_BENCH_DIR=str(folder))
    done = subprocess.run([sys.executable, str(ROOT / "benches/bp_bench.py"), "pulse", "--corner", "tt", "--seed", str(k)],
                          cwd=ROOT, env=env, capture_output=True, text=True, timeout=3600)
    figs = {}
    for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout):
        figs.setdefault(name, []).append(float(value))
    return k, figs, done.returncode


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("-n", type=int, default=30)
    ap.add_argument("-j", type=int, default=4)
    a = ap.parse_args(argv)
    with ThreadPoolExecutor(a.j) as pool:
        results = list(pool.map(sample, range(1, a.n + 1)))
    print("| seed | code | f0 rise / fall (MHz) | Vpp rise / fall (V) | bw10 rise / fall (MHz) |")
    print("|---|---|---|---|---|")
    failed = 0
    for k, f, rc in results:
        if rc or not all(key in f for key in KEYS):
            failed += 1
            print(f"| {k} | failed (exit {rc}) | | | |")
            continue
        print(f"| {k} | {f['code'][0]:.0f} | {f['f0_mhz'][0]:.1f} / {f['f0_mhz'][1]:.1f} | "
              f"{f['vpp_v'][0]:.3f} / {f['vpp_v'][1]:.3f} | {f['bw10_mhz'][0]:.0f} / {f['bw10_mhz'][1]:.0f} |")
    print("\n| figure | least | greatest | mean | sigma |\n|---|---|---|---|---|")
    for key in KEYS[:4]:
        vals = [v for _, f, rc in results if not rc and key in f for v in f[key]]
        if len(vals) > 1:
            print(f"| {key} | {min(vals):.4g} | {max(vals):.4g} | {statistics.mean(vals):.4g} | {statistics.stdev(vals):.3g} |")
    print(f"\n{len(results) - failed} samples measured, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())

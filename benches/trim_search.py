#!/usr/bin/env python3
"""Run bp_trim's search once on a ring curve or on the macro's model, in Icarus Verilog.

    benches/trim_search.py --curve FILE --target N [--build DIR]
    benches/trim_search.py --params FILE --target N [--port WAVE] [--build DIR]

--curve FILE: 1024 lines `code f_ring_mhz` (codes 0..1023 once each, frequencies > 0; blank
lines and lines starting with # are skipped), the ring table of model/bp_model.sv.
--params FILE: the model's parameters (written by benches/bp_bench.py model); the model's own
code-to-ring curve is searched, and with --port the model's PORT after the trim (a rising TRIG
edge, then a falling one 100 ns later) is written to WAVE, and f_ring_mhz, tau_ns, t_rise_s
and t_fall_s are printed too.
The ring drives
rtl/bp_trim.sv runs one trim with REFCLK at 32 MHz and WIN = 256 (tb/bp_trim_run.sv), so a
window counts about f_ring x 256 / 32 MHz / 2 + 1 (the ring clock is divided by two).
Prints `code = N`, `count = N` (the count read at the chosen code), `range_err = 0|1`,
`windows = N` and one line `window K code C count N` for each window the search visited.
Exits non-zero on a bad curve or target, when iverilog or vvp fails, when the search does not
end within 4000 REFCLK cycles, or when an output is unknown. Builds in DIR, or in a fresh
folder under build/ that is removed afterwards.
"""
import argparse
import math
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
SOURCES = [ROOT / "rtl/bp_trim.sv", ROOT / "model/bp_model.sv", ROOT / "tb/bp_trim_bed.sv",
           ROOT / "tb/bp_trim_run.sv"]
NCODES = 1024                     # code[9:0] = {CS[4:0], D[4:0]}
TIMEOUT_S = 60


def read_curve(path):
    """Return the NCODES frequencies (MHz) by code; raise ValueError on any flaw."""
    text = Path(path).read_text()
    f = {}
    for n, line in enumerate(text.splitlines(), 1):
        s = line.strip()
        if not s or s.startswith("#"):
            continue
        parts = s.split()
        if len(parts) != 2:
            raise ValueError(f"{path}:{n}: wants `code f_ring_mhz`, got {s!r}")
        try:
            code, mhz = int(parts[0]), float(parts[1])
        except ValueError:
            raise ValueError(f"{path}:{n}: not numbers: {s!r}") from None
        if not 0 <= code < NCODES:
            raise ValueError(f"{path}:{n}: code {code} outside 0..{NCODES - 1}")
        if code in f:
            raise ValueError(f"{path}:{n}: code {code} twice")
        if not (math.isfinite(mhz) and mhz > 0):
            raise ValueError(f"{path}:{n}: frequency {mhz} not positive")
        f[code] = mhz
    if len(f) != NCODES:
        raise ValueError(f"{path}: {len(f)} codes, wants {NCODES}")
    return [f[c] for c in range(NCODES)]


def run(curve, target, build, params=None, port=None):
    """curve: NCODES frequencies, or None with params (the model's parameter file)."""
    build.mkdir(parents=True, exist_ok=True)
    if curve is not None:
        table = build / "curve.txt"
        table.write_text("".join(f"{c} {mhz:.9g}\n" for c, mhz in enumerate(curve)))
        ring_arg = [f"+curve={table}"]
    else:
        ring_arg = [f"+bp_params={Path(params).resolve()}"]
        if port:
            ring_arg.append(f"+port={Path(port).resolve()}")
    vvp = build / "bp_trim_run.vvp"
    for p in [CELLS / "sg13g2_udp.v", CELLS / "sg13g2_stdcell.v", *SOURCES]:
        if not p.is_file():
            raise RuntimeError(f"missing {p}")
    cmd = ["iverilog", "-g2012", "-o", str(vvp), "-s", "bp_trim_run",
           "-l", str(CELLS / "sg13g2_udp.v"), "-l", str(CELLS / "sg13g2_stdcell.v"),
           *map(str, SOURCES)]
    r = subprocess.run(cmd, capture_output=True, text=True, timeout=TIMEOUT_S)
    if r.returncode != 0:
        err = "\n".join(l for l in r.stderr.splitlines() if "sorry: ifnone" not in l)
        raise RuntimeError(f"iverilog failed:\n{err}")
    r = subprocess.run(["vvp", "-n", str(vvp), *ring_arg, f"+target={target}"],
                       capture_output=True, text=True, timeout=TIMEOUT_S, cwd=build)
    (build / "bp_trim_run.log").write_text(r.stdout + r.stderr)
    if r.returncode != 0 or "FATAL" in r.stdout + r.stderr:
        raise RuntimeError(f"vvp failed (exit {r.returncode}):\n{r.stdout}{r.stderr}")
    out = {}
    for key in ("code", "count", "range_err", "windows"):
        m = re.search(rf"^{key} = (\S+)$", r.stdout, re.M)
        if not m or not re.fullmatch(r"\d+", m.group(1)):
            raise RuntimeError(f"no valid `{key} =` line:\n{r.stdout}")
        out[key] = int(m.group(1))
    if out["code"] >= NCODES or out["count"] > 4095 or out["range_err"] > 1:
        raise RuntimeError(f"output out of range: {out}")
    visited = [tuple(map(int, m)) for m in
               re.findall(r"(?m)^window (\d+) code (\d+) count (\d+)$", r.stdout)]
    if len(visited) != out["windows"] or [k for k, _, _ in visited] != list(range(len(visited))):
        raise RuntimeError(f"window lines do not match `windows = {out['windows']}`:\n{r.stdout}")
    out["visited"] = visited
    for key in ("f_ring_mhz", "tau_ns", "t_rise_s", "t_fall_s"):
        m = re.search(rf"^{key} = (\S+)$", r.stdout, re.M)
        if m:
            out[key] = float(m.group(1))
        elif port:
            raise RuntimeError(f"no `{key} =` line:\n{r.stdout}")
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ring = ap.add_mutually_exclusive_group(required=True)
    ring.add_argument("--curve", help="1024 lines `code f_ring_mhz`")
    ring.add_argument("--params", help="the model's parameter file")
    ap.add_argument("--port", help="with --params: write the model's PORT after the trim here")
    ap.add_argument("--target", required=True, type=int, help="target count, 0..4095")
    ap.add_argument("--build", help="build folder (default: a fresh one under build/)")
    a = ap.parse_args(argv)
    try:
        if not 0 <= a.target <= 4095:
            raise ValueError(f"target {a.target} outside 0..4095")
        if a.port and not a.params:
            raise ValueError("--port needs --params")
        curve = read_curve(a.curve) if a.curve else None
        if a.build:
            out = run(curve, a.target, Path(a.build), a.params, a.port)
        else:
            (ROOT / "build").mkdir(exist_ok=True)
            with tempfile.TemporaryDirectory(prefix="trim_search_", dir=ROOT / "build") as d:
                out = run(curve, a.target, Path(d), a.params, a.port)
    except (OSError, ValueError, RuntimeError, subprocess.TimeoutExpired) as e:
        print(f"trim_search: {e}", file=sys.stderr)
        return 1
    for key in ("code", "count", "range_err", "windows"):
        print(f"{key} = {out[key]}")
    for key in ("f_ring_mhz", "tau_ns", "t_rise_s", "t_fall_s"):
        if key in out:
            print(f"{key} = {out[key]:.6g}")
    for k, code, count in out["visited"]:
        print(f"window {k} code {code} count {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

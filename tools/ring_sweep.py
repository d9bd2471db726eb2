#!/usr/bin/env python3
"""Hand-run sweep of the delay line's code-to-ring curve: bp_dac + bp_vcdl on transistors
(the core's extraction, build/extracted/bp_vcdl.spice, or its schematic with BP_CORE=schematic: tools/hsim.py leaf_path).

    python3 tools/ring_sweep.py CORNER CODES [--jobs N] [--out DIR] [--late]

CODES: comma list of codes and ranges (0..1023), e.g. 0,31,32,64-95,1023.
One ngspice run a code, each in its own folder under DIR (default build/ring/CORNER), at most
--jobs (default 2, at most 3) at once, one thread each. Deck: EN high from DC (the operating
point has VCTRL settled and the line static, TRIG low), RING rising through 100 ohm at 1 ns,
taps on bp_edge, 20 fF on VCTRL and 15 fF on RING_OUT, `.tran 0.05n` to 1 ns + 5 periods of a
guess; the period is the 2nd to the 4th rising edge of RING_OUT. A run whose operating point
fell back to a transient one is a failed run. With --late the deck runs 16 periods and also
measures the 10th to the 14th edge (the check that the short window gives the settled ring).
Prints: corner code f_mhz seconds op-method, then the largest step between adjacent codes run.
The deck carries no estimated wire on the core's own nodes: the extraction has its own, and
with BP_CORE=schematic the schematic's rings run faster than the drawn core's.
"""
import argparse, re, subprocess, sys, time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import hsim  # noqa: E402

# rough ring frequency at codes 0 and 1023 (MHz), only to size the transient
GUESS = {"tt": (425, 51), "ss_cold": (200, 29), "ss_hot": (192, 29), "ff_cold": (731, 87), "ff_hot": (667, 80)}


def guess(corner, code):
    f0, f1 = GUESS[corner]
    return f0 * (f1 / f0) ** (code / 1023)


def deck(corner, code, t_stop, late):
    _, vdd, _, _, vref = hsim.CORNERS[corner]
    pins = {f"d{i}": code >> i & 1 for i in range(5)} | {f"cs{i}": code >> (5 + i) & 1 for i in range(5)}
    src = "\n".join(f"v{p} {p}_s 0 {vdd if b else 0}\nr{p} {p}_s {p} 1k" for p, b in pins.items())
    h = vdd / 2
    # the cells' inner outputs: xc{i}.a in the schematic's hierarchy, xc{i}_a in the flat
    # extraction (bp_bench.py's Ctx.line_nodeset tells the same way)
    schematic = re.search(r"(?mi)^\.subckt\s+bp_vcdl_cell\s", hsim.leaf_path("bp_vcdl").read_text())
    ns = " ".join(f"v(xvcdl.n{i})=0 v(xvcdl.xc{i}{'.' if schematic else '_'}a)={vdd}" for i in range(5))
    meas = f".meas tran tper trig v(ro) val={h} rise=2 targ v(ro) val={h} rise=4\n.meas tran f_mhz param='2/tper/1e6'"
    if late:
        meas += (f"\n.meas tran tlate trig v(ro) val={h} rise=10 targ v(ro) val={h} rise=14"
                 f"\n.meas tran f_late_mhz param='4/tlate/1e6'")
    return f"""* ring code {code} at {corner}
{hsim.header(corner, blocks=False)}
.include {ROOT}/spice/bp_dac.spice
.include {hsim.leaf_path("bp_vcdl")}
.include {ROOT}/spice/bp_edge.spice
vdd vdd 0 {vdd}
vref vref_s 0 {vref}
rref vref_s vref 10
ven en_s 0 {vdd}
ren en_s en 1k
vtrig trig_s 0 0
rtrig trig_s trig 1k
vring ring_s 0 pwl(0 0 1n 0 1.1n {vdd})
rring ring_s ring 100
{src}
xdac vref en d0 d1 d2 d3 d4 vctrl vdd 0 bp_dac
xvcdl trig en ring vctrl cs0 cs1 cs2 cs3 cs4 t1 t2 t3 t4 t5 t1b t2b t3b t4b t5b ro vdd 0 bp_vcdl
xedge t1 t2 t3 t4 t5 t1b t2b t3b t4b t5b p1b p2 p3b p4 vdd 0 bp_edge
cw_vctrl vctrl 0 20f
cw_ro ro 0 15f
* the line is static in the operating point: TRIG low, so lin and every cell output low
.nodeset {ns} v(xvcdl.lin)=0 v(xvcdl.lb)={vdd} v(ro)=0
.save v(ro) v(vctrl)
.tran 0.05n {t_stop:.4g}
{meas}
.meas tran vctrl_v find v(vctrl) at=1n
.end
"""


def run(corner, code, out, late):
    folder = out / f"code{code:03d}"
    folder.mkdir(parents=True, exist_ok=True)
    env = hsim.environment(folder)
    periods = 16 if late else 5
    t_stop = 1e-9 + periods / (0.85 * guess(corner, code) * 1e6)
    t0 = time.time()
    for attempt in range(3):                      # a slower ring than guessed: a longer window
        (folder / "deck.sp").write_text(deck(corner, code, t_stop, late))
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=env, capture_output=True, text=True)
        log = done.stdout + done.stderr
        (folder / "run.log").write_text(log)
        m = re.search(r"(?m)^f_mhz\s*=\s*([-+0-9.eE]+)", log)
        if m and "failed" not in log.split("f_mhz")[0][-200:]:
            break
        t_stop = 1e-9 + (t_stop - 1e-9) * 2
    secs = time.time() - t0
    if "Transient op started" in log or hsim.ERRORS.search(log) or not m:
        return code, float("nan"), secs, "FAILED", None, None
    op = "source" if "Source stepping completed" in log else "gmin" if "gmin stepping completed" in log else "newton"
    late_f = re.search(r"(?m)^f_late_mhz\s*=\s*([-+0-9.eE]+)", log)
    vc = re.search(r"(?m)^vctrl_v\s*=\s*([-+0-9.eE]+)", log)
    return code, float(m.group(1)), secs, op, float(late_f.group(1)) if late_f else None, float(vc.group(1)) if vc else None


def codes(text):
    out = []
    for part in text.split(","):
        a, _, b = part.partition("-")
        out += list(range(int(a), int(b or a) + 1))
    return sorted(set(out))


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("corner", choices=hsim.CORNERS)
    ap.add_argument("codes")
    ap.add_argument("--jobs", type=int, default=2)
    ap.add_argument("--out")
    ap.add_argument("--late", action="store_true")
    a = ap.parse_args()
    out = Path(a.out) if a.out else ROOT / "build/ring" / a.corner
    todo = codes(a.codes)
    res = {}
    with ThreadPoolExecutor(min(max(a.jobs, 1), 3)) as ex:
        for code, f, secs, op, fl, vc in ex.map(lambda c: run(a.corner, c, out, a.late), todo):
            res[code] = f
            extra = f" late {fl:.4f} ({100 * (fl / f - 1):+.3f} %)" if fl else ""
            print(f"{a.corner} {code} {f:.4f} MHz {secs:.1f} s op {op} vctrl {vc}{extra}", flush=True)
    steps = [(c, 100 * (res[c] / res[c + 1] - 1)) for c in todo if c + 1 in res]
    if steps:
        c, s = max(steps, key=lambda x: x[1])
        print(f"largest step {s:.3f} % between codes {c} and {c + 1} (of {len(steps)} adjacent pairs run)")
        back = [(c, s) for c, s in steps if s < 0]
        for c, s in back:
            print(f"code {c + 1} is {-s:.3f} % faster than code {c}" + (" (band overlap)" if (c + 1) % 32 == 0 else " (NOT MONOTONIC)"))
    if any(f != f for f in res.values()):
        sys.exit(1)


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""Hand run that splits what sets f0 at one ring frequency (design review H1), at one corner
and a fixed code.

    python3 tools/f0_split.py CORNER CODE [--dir RUNDIR]

Two runs of the core as the benches simulate it (tools/hsim.py leaf_path: the extraction by
default), each in its own folder under RUNDIR (default build/split/<corner>-<code>):
  ring   benches/bp_bench.py's ring circuit (VCTRL from the DAC's operating point, taps open),
         cell outputs n0 and n4 saved: the half period H (RING_OUT, 2nd to 3rd rise, over two)
         and the ring-mode cell delay tau_ring = (n0 to n4) / 4, mean of both edges;
  pulse  benches/bp_bench.py's whole-circuit pulse deck at the code, n0 and n4 saved: the
         pulse-mode cell delay tau_pulse after a long idle (each edge) and f0 at PORT.
Prints H, tau_ring, the ring's non-cell part H - 5 tau_ring (ps and % of H), tau_pulse / tau_ring
per edge, f0 per edge, f0 / f_ring and the shaping product f0 x 4 tau_pulse (1 for a wavelet
whose centre is the tap rate's; 1.54 to 1.67 here, design notes 148). Exits non-zero on a failed run.
"""
import argparse
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import bp_bench as bb  # noqa: E402


def main(argv=None):
    ap = argparse.ArgumentParser()
    ap.add_argument("corner", choices=sorted(bb.hsim.CORNERS))
    ap.add_argument("code", type=int)
    ap.add_argument("--dir")
    a = ap.parse_args(argv)
    os.environ["BP_BENCH_DIR"] = str(Path(a.dir).resolve()) if a.dir else str(ROOT / "build/split" / f"{a.corner}-{a.code}")
    ctx = bb.Ctx(a.corner)
    h = ctx.vdd / 2
    n0, n4 = "v(xvcdl.n0)", "v(xvcdl.n4)"
    meas = "\n".join([
        f".save {n0} {n4}",
        f".meas tran tper trig v(ro) val={h} rise=2 targ v(ro) val={h} rise=3",
        f".meas tran r0 when {n0}={h} rise=2", f".meas tran r4 when {n4}={h} rise=2",
        f".meas tran f0t when {n0}={h} fall=2", f".meas tran f4t when {n4}={h} fall=2"])
    # the ring as bench model's ring runs take it (longer runs while too few edges came)
    (tper, r0, r4, f0t, f4t), _ = bb.measured_ring(ctx, "ring", a.code, 4.5, 120.0, meas,
                                                   ["tper", "r0", "r4", "f0t", "f4t"])
    half = tper / 2
    tau_ring = ((r4 - r0) + (f4t - f0t)) / 8
    t_rise, t_fall = 500e-9, 600e-9
    d = bb.top_deck(ctx, a.code, [t_rise, t_fall], 5e-9, t_fall + 20e-9)
    p0, p4 = "v(xdut.xvcdl.n0)", "v(xdut.xvcdl.n4)"
    d = d.replace(".save v(port)", f".save v(port) {p0} {p4}")
    d += "\n" + "\n".join(f".meas tran {nm}{e} when {node}={h} cross=1 td={t:.4g}"
                          for e, t in (("r", t_rise), ("f", t_fall)) for nm, node in (("p0", p0), ("p4", p4)))
    plog = ctx.spice("pulse", d)
    wave = ctx.dir / "pulse" / "port.txt"
    print(f"# {a.corner} code {a.code}, {bb.hsim.core_name()}")
    print(f"half_ps = {half * 1e12:.1f}")
    print(f"tau_ring_ps = {tau_ring * 1e12:.2f}")
    print(f"noncell_ps = {(half - 5 * tau_ring) * 1e12:.1f}")
    print(f"noncell_pct = {100 * (half - 5 * tau_ring) / half:.2f}")
    f_ring = 1 / (2 * half)
    for e, t in (("rise", t_rise), ("fall", t_fall)):
        tau_p = (bb.meas_value(plog, f"p4{e[0]}") - bb.meas_value(plog, f"p0{e[0]}")) / 4
        f0 = bb.figures(bb.pulse_py([wave, "--from", t - 1e-9, "--to", t + 15e-9]))["f0_mhz"]
        print(f"# {e} edge")
        print(f"tau_pulse_ps = {tau_p * 1e12:.2f}")
        print(f"pulse_over_ring = {tau_p / tau_ring:.4f}")
        print(f"f0_mhz = {f0:.2f}")
        print(f"f0_over_fring = {f0 * 1e6 / f_ring:.4f}")
        print(f"shaping = {f0 * 1e6 * 4 * tau_p:.4f}")
    bb.close_sessions()
    return 0


if __name__ == "__main__":
    sys.exit(main())

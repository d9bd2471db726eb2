#!/usr/bin/env python3
"""Hand run of one tap buffer (bp_vcdl_tap) alone: the skew between its true and complement
outputs for a rising and a falling input ramp, at one corner.

    python3 tools/tap_split.py CORNER [RAMP_PS ...]

Each ramp (default 300 ps, 0 to VDD) drives the tap; t and tb are each loaded by two XOR
inputs of bp_edge_xor (a 2u/4u gate each, as a pin of the symmetric gate) and 6 fF of wire.
Prints the delays from the input's mid-point to t and tb crossing VDD/2, and the skew
t - tb, in ps. Runs go to build/tap/<corner>-<ramp>.
"""
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import hsim  # noqa: E402


def deck(corner, ramp):
    return f"""tap splitter at {corner}
{hsim.header(corner)}
vdd vdd 0 {{vdd}}
vin in 0 pwl(0 0 1n 0 {1e-9 + ramp:.4g} {{vdd}} 3n {{vdd}} {3e-9 + ramp:.4g} 0)
xd in t tb vdd 0 bp_vcdl_tap
xl1 0 t vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2
xl2 0 t 0 0 sg13_lv_nmos w=4u l=0.13u ng=1
xl3 0 tb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2
xl4 0 tb 0 0 sg13_lv_nmos w=4u l=0.13u ng=1
ct t 0 6f
ctb tb 0 6f
.tran 1p 5n
.meas tran tr trig v(in) val={{vdd/2}} rise=1 targ v(t) val={{vdd/2}} rise=1
.meas tran tbf trig v(in) val={{vdd/2}} rise=1 targ v(tb) val={{vdd/2}} fall=1
.meas tran tf trig v(in) val={{vdd/2}} fall=1 targ v(t) val={{vdd/2}} fall=1
.meas tran tbr trig v(in) val={{vdd/2}} fall=1 targ v(tb) val={{vdd/2}} rise=1
.end
"""


def main(argv):
    if not argv or argv[0] not in hsim.CORNERS:
        sys.exit(f"usage: tap_split.py CORNER [RAMP_PS ...]; corners: {' '.join(hsim.CORNERS)}")
    corner, ramps = argv[0], [float(r) for r in argv[1:]] or [300.0]
    for ramp in ramps:
        run = ROOT / "build" / "tap" / f"{corner}-{ramp:g}"
        run.mkdir(parents=True, exist_ok=True)
        (run / "deck.sp").write_text(deck(corner, ramp * 1e-12))
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=run, env=hsim.environment(run),
                              capture_output=True, text=True)
        log = done.stdout + done.stderr
        v = {k: float(x) * 1e12 for k, x in re.findall(r"(?m)^(\w+)\s*=\s*([-0-9.e+]+)", log)}
        if done.returncode or hsim.ERRORS.search(log) or len(v) < 4:
            print(f"tap_split: run failed in {run}", file=sys.stderr)
            return 1
        print(f"{corner} ramp {ramp:g} ps: input rising t {v['tr']:.1f} tb {v['tbf']:.1f} skew "
              f"{v['tr'] - v['tbf']:+.1f}; input falling t {v['tf']:.1f} tb {v['tbr']:.1f} skew "
              f"{v['tf'] - v['tbr']:+.1f} ps")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

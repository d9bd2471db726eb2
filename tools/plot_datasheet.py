#!/usr/bin/env python3
"""The datasheet's plots (docs/datasheet.md), drawn from hand-run folders; `make datasheet`.

    python3 tools/plot_datasheet.py [--wavelet RUNDIR] [--ring DIR] [--out DOCS]

Inputs (each must exist; a missing or failed run stops the script with exit 1, nothing drawn):
  --wavelet  the run folder of `python3 tools/wavelet.py tt 385` (default
             build/wavelet/tt-385/run; 385 is the code the trim finds at tt): its port.txt
             (PORT into 50 ohm and 0.3 pF, the extracted core with the other blocks' schematics
             and estimated wire loads between them; TRIG rises at 300 ns and falls at 400 ns)
             and deck.sp. Each wavelet is cut and measured by meas/pulse.py over
             [edge - 1 ns, edge + 15 ns], as that script does.
  --ring     the folder of `python3 tools/ring_sweep.py tt CODES` (default build/ring/tt): one
             codeNNN/run.log per code (bp_dac + the extracted bp_vcdl, taps on bp_edge), f_mhz
             from its .meas. A run whose operating point fell back to a transient one is refused.
Outputs (small PNGs in --out, default docs/):
  ds_wavelet.png    the two edges' wavelets at PORT and their energy spectra with the IEEE
                    802.15.4 HRP UWB channel-0 transmit mask (meas/pulse.py's MASK, Tp 2 ns)
  ds_ring_code.png  ring frequency against code, with f_ring* (signoff/fring_mhz.txt)
Each plot carries a line naming its source run (command, corner, date of the run's files).

Needs matplotlib (`python3 -m pip install matplotlib`), which CI does not install: CI draws no
plot.
"""
import argparse
import datetime
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from meas import pulse  # noqa: E402
import bp_bench  # noqa: E402  (f_ring* and TARGET as the benches take them)

EDGES = (("rising edge", 300e-9), ("falling edge", 400e-9))   # tools/wavelet.py's TRIG edges
F_RING_STAR = bp_bench.F_RING_STAR_MHZ


class Missing(Exception):
    pass


def need(path):
    if not path.is_file() or path.stat().st_size == 0:
        raise Missing(f"{path}: missing or empty (run the command in this script's header first)")
    return path


def stamp(path):
    return datetime.datetime.fromtimestamp(path.stat().st_mtime, datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")


def run_ok(log):
    text = need(log).read_text(errors="replace")
    if "Transient op started" in text:
        raise Missing(f"{log}: the operating point fell back to a transient one (a failed run)")
    return text


def wavelet_plot(run, out, plt):
    port = need(run / "port.txt")
    t, v = pulse.load(port)
    fig, (ax1, ax2) = plt.subplots(1, 2, figsize=(8.0, 3.0), dpi=100)
    # the mask, relative to the spectrum's own peak
    fm = np.linspace(0, 2.5e9, 2501)
    lim = np.zeros_like(fm)
    for off, l in pulse.MASK:
        lim[np.abs(fm - pulse.MASK_FC) >= off] = l
    ax2.plot(fm / 1e6, lim, color="k", lw=1.0, label="channel-0 mask")
    for (name, te), col in zip(EDGES, ("C0", "C3")):
        a, b = te - 1e-9, te + 15e-9
        x, vpp = pulse._cut(t, v, a, b, True)
        r = pulse.measure(t, v, a, b)
        tt = (np.arange(len(x)) * pulse.DT - 1e-9) * 1e9
        ax1.plot(tt, x - np.median(x), color=col, lw=1.0,
                 label=f"{name}: Vpp {r['vpp_v']:.3f} V")
        e, df = pulse.spectrum(x)
        f = np.arange(len(e)) * df
        keep = f <= 2.5e9
        db = 10 * np.log10(np.maximum(e[keep] / e.max(), 1e-12))
        ax2.plot(f[keep] / 1e6, db, color=col, lw=1.0,
                 label=f"f0 {r['f0_mhz']:.1f}, bw {r['bw10_mhz']:.0f} MHz, margin {r['mask_margin_db']:+.2f} dB")
    ax1.set_xlim(-1, 8)
    ax1.set_xlabel("time after the TRIG edge (ns)")
    ax1.set_ylabel("PORT (V), 50 ohm")
    ax1.legend(fontsize=7, loc="lower right")
    ax1.grid(alpha=0.3)
    ax2.axhline(-10, color="0.6", lw=0.6, ls=":")
    ax2.set_xlim(0, 2500)
    ax2.set_ylim(-40, 3)
    ax2.set_xlabel("frequency (MHz)")
    ax2.set_ylabel("energy spectrum (dB to peak)")
    ax2.legend(fontsize=6.5, loc="lower center")
    ax2.grid(alpha=0.3)
    corner = run.parent.name.split("-")[0]
    fig.suptitle(f"Wavelet at PORT, extracted core, {corner}, code {run.parent.name.split('-')[1]}: "
                 f"python3 tools/wavelet.py {corner} {run.parent.name.split('-')[1]}, run of {stamp(port)}",
                 fontsize=8)
    fig.tight_layout(rect=(0, 0, 1, 0.94))
    png = out / "ds_wavelet.png"
    fig.savefig(png, dpi=100)
    plt.close(fig)
    return png


def ring_data(folder):
    """(codes, MHz, date of the last run) of every codeNNN run in folder; Missing on a failed one."""
    runs = sorted(folder.glob("code[0-9][0-9][0-9]"))
    if not runs:
        raise Missing(f"{folder}: no codeNNN run folders (run tools/ring_sweep.py first)")
    codes, f = [], []
    for r in runs:
        text = run_ok(r / "run.log")
        m = re.search(r"(?m)^f_mhz\s*=\s*([-+0-9.eE]+)", text)
        if not m:
            raise Missing(f"{r / 'run.log'}: no f_mhz (a failed run)")
        codes.append(int(r.name[4:]))
        f.append(float(m.group(1)))
    last = max(runs, key=lambda r: (r / "run.log").stat().st_mtime) / "run.log"
    return np.array(codes), np.array(f), stamp(last)


def ring_plot(folder, data, out, plt):
    import matplotlib.ticker  # noqa: F401
    import matplotlib
    codes, f, when = data
    corner = folder.name
    fig, ax = plt.subplots(figsize=(6.0, 3.2), dpi=100)
    for band in range(32):
        sel = (codes >> 5) == band
        if sel.any():
            ax.plot(codes[sel], f[sel], "o-", color="C0", ms=2.5, lw=1.0)
    for c in range(32, 1024, 32):
        ax.axvline(c - 0.5, color="0.85", lw=0.4)
    ax.axhline(F_RING_STAR, color="C3", lw=0.9, ls="--", label=f"f_ring* {F_RING_STAR:g} MHz (TARGET {bp_bench.target_count()})")
    ax.set_yscale("log")
    ax.set_yticks([50, 70, 100, 150, 200, 300, 400])
    ax.yaxis.set_major_formatter(matplotlib.ticker.ScalarFormatter())
    ax.yaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
    ax.set_xlim(-10, 1034)
    ax.set_xlabel("code {CS[4:0], D[4:0]} (0 fastest; grey lines: coarse bands)")
    ax.set_ylabel("ring frequency (MHz)")
    ax.grid(alpha=0.3, which="both")
    ax.legend(fontsize=7)
    ax.set_title(f"Ring frequency at RING_OUT, bp_dac + the extracted bp_vcdl, {corner}\n"
                 f"python3 tools/ring_sweep.py {corner} (codes shown), runs of {when[:10]}; "
                 f"lines join the codes run in one band", fontsize=7.5)
    fig.tight_layout()
    png = out / "ds_ring_code.png"
    fig.savefig(png, dpi=100)
    plt.close(fig)
    return png


def main(argv=None):
    ap = argparse.ArgumentParser()
    ap.add_argument("--wavelet", default=str(ROOT / "build/wavelet/tt-385/run"))
    ap.add_argument("--ring", default=str(ROOT / "build/ring/tt"))
    ap.add_argument("--out", default=str(ROOT / "docs"))
    a = ap.parse_args(argv)
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8})
    out = Path(a.out)
    try:
        # check every input before drawing anything
        wl, rg = Path(a.wavelet), Path(a.ring)
        for p in (wl / "port.txt", wl / "deck.sp"):
            need(p)
        run_ok(wl / "run.log")
        ring = ring_data(rg)
        pngs = [wavelet_plot(wl, out, plt), ring_plot(rg, ring, out, plt)]
    except (Missing, pulse.MeasError) as e:
        print(f"plot_datasheet: {e}", file=sys.stderr)
        return 1
    for p in pngs:
        print(f"wrote {p} ({p.stat().st_size} bytes)")
    return 0


if __name__ == "__main__":
    sys.exit(main())

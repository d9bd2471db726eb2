#!/usr/bin/env python3
"""Run an ngspice deck by hand at one of the project's corners, outside signoff.

    tools/hsim.py CORNER DECK [RUNDIR] [--seed N]

Writes RUNDIR (default build/hsim/<deck>-<corner>) with a .spiceinit (one thread, the kit's
OSDI models) and the deck with the kit's model sections for that corner, .temp, and the
parameters vdd and vref ahead of it, plus every block as signoff's cells.spice would be: spice/,
with the core bp_vcdl as its extraction, build/extracted/bp_vcdl.spice from `make extract` (its
schematic, with no wire on its nodes, with BP_CORE=schematic). The deck keeps its own .include of spice/bospulse.spice where it needs the top.
Corners mirror signoff/bospulse.limits.toml. Prints ngspice's output; exits non-zero on an
ngspice error or a failed run.
"""
import os, re, subprocess, sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice"
CORNERS = {  # name: (process, vdd, temp, passives, vref)
    "tt": ("tt", 1.20, 27, "typ", 1.00),
    "ss_cold": ("ss", 1.08, -40, "wcs", 0.98),
    "ss_hot": ("ss", 1.08, 85, "wcs", 0.98),
    "ff_cold": ("ff", 1.32, -40, "bcs", 1.02),
    "ff_hot": ("ff", 1.32, 85, "bcs", 1.02),
    # crossings, outside CI (tools/crossings.py): fast and hot at low supply; passives against
    # transistors (slow MOS with best-case passives, hot and cold; fast MOS with worst-case
    # ones); VREF at the other end of its +/- 2 % (1.02 V at the slow corners, 0.98 V at the
    # fast ones; design review G5)
    "ff_hot_lowv": ("ff", 1.08, 85, "bcs", 0.98),
    "ss_hot_bcs": ("ss", 1.08, 85, "bcs", 0.98),
    "ss_cold_bcs": ("ss", 1.08, -40, "bcs", 0.98),
    "ff_cold_wcs": ("ff", 1.32, -40, "wcs", 1.02),
    "ss_cold_vref102": ("ss", 1.08, -40, "wcs", 1.02),
    "ss_hot_vref102": ("ss", 1.08, 85, "wcs", 1.02),
    "ff_cold_vref098": ("ff", 1.32, -40, "bcs", 0.98),
    "ff_hot_vref098": ("ff", 1.32, 85, "bcs", 0.98),
}
LEAVES = ["bp_dac", "bp_vcdl", "bp_edge", "bp_comb", "bp_bias"]
# the same simulator options as signoff/bospulse.toml's [spice] options
OPTIONS = "gmin=1e-11"


# a line of an ngspice log that makes the run worthless
ERRORS = re.compile(r"(?m)^\s*(Error|ERROR|Fatal|FATAL)\b.*|Timestep too small.*|simulation\(s\) aborted")
# an operating point that failed and fell back to a transient one (design review F1)
TRANSIENT_OP = re.compile(r"Transient op started")


def leaf_path(leaf):
    """A block's netlist for hand runs, as signoff/bospulse.toml simulates it: spice/, and for
    the core, bp_vcdl, its extraction (build/extracted/bp_vcdl.spice, `make extract`); with
    BP_CORE=schematic the core's schematic (spice/bp_vcdl.spice, with no wire on its nodes)."""
    if leaf == "bp_vcdl" and core_extracted():
        f = ROOT / "build/extracted/bp_vcdl.spice"
        if not f.exists():
            raise SystemExit("build/extracted/bp_vcdl.spice is missing: run `make extract`")
        return f
    return ROOT / "spice" / f"{leaf}.spice"


def core_extracted():
    return os.environ.get("BP_CORE", "extracted") != "schematic"


def core_name():
    return "the extracted core" if core_extracted() else "the schematic"


def header(corner, seed=None, blocks=True):
    """Model sections, options, .temp, vdd and vref of a corner; with blocks, .includes of spice/."""
    proc, vdd, temp, pas, vref = CORNERS[corner]
    mm = "_mismatch" if seed else ""
    m = PDK / "models"
    lines = [f".lib {m}/cornerMOSlv.lib mos_{proc}{mm}", f".lib {m}/cornerRES.lib res_{pas}{mm}",
             f".lib {m}/cornerCAP.lib cap_{pas}{mm}", f".option seed={seed or 1} {OPTIONS}",
             f".temp {temp}", f".param vdd={vdd}", f".param vref={vref}"]
    for leaf in LEAVES if blocks else []:
        lines.append(f".include {leaf_path(leaf)}")
    return "\n".join(lines) + "\n"


def environment(run):
    """Write run/.spiceinit (one thread, the kit's OSDI models, the project on the source path)
    and return the environment that makes ngspice read it."""
    osdi = "\n".join(f"osdi {p}" for p in sorted((PDK / "osdi").glob("*.osdi")))
    (run / ".spiceinit").write_text(f"set num_threads=1\nset ng_nomodcheck\nset numdgt=10\n{osdi}\n"
                                    f"setcs sourcepath = ( $sourcepath '{ROOT}' )\n")
    return dict(os.environ, SPICE_USERINIT_DIR=str(run), PDK="ihp-sg13g2", ROOT=str(ROOT))


def main(argv):
    seed = None
    if "--seed" in argv:
        i = argv.index("--seed"); seed = int(argv[i + 1]); del argv[i:i + 2]
    if len(argv) < 2 or argv[0] not in CORNERS:
        sys.exit(f"usage: hsim CORNER DECK [RUNDIR] [--seed N]; corners: {' '.join(CORNERS)}")
    corner, deck = argv[0], Path(argv[1]).resolve()
    run = Path(argv[2]) if len(argv) > 2 else ROOT / "build/hsim" / f"{deck.stem}-{corner}"
    run.mkdir(parents=True, exist_ok=True)
    env = environment(run)
    text = deck.read_text().split("\n", 1)
    (run / "deck.sp").write_text(text[0] + "\n" + header(corner, seed) + (text[1] if len(text) > 1 else ""))
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=run, env=env, capture_output=True, text=True)
    out = done.stdout + done.stderr
    (run / "run.log").write_text(out)
    print(out)
    bad = ERRORS.search(out) or TRANSIENT_OP.search(out)
    sys.exit(1 if bad or done.returncode else 0)


if __name__ == "__main__":
    main(sys.argv[1:])

#!/usr/bin/env python3
"""Bench sleep: power-down supply current of the macro with its trim logic, two cases.

    python3 benches/sleep.py                     (signoff: $SIGNOFF_HEADER, $SIGNOFF_NETLIST,
                                                  $SIGNOFF_DIR)
    python3 benches/sleep.py --corner ff_hot [--long] [--dir DIR]     (by hand, tools/hsim's
                                                  corners; default DIR build/sleep/<corner>)

Each run, in its own folder, at one corner (one header):
  b/  compiles rtl/bp_trim.sv behind benches/bp_trim_cosim.sv with the kit's cell models into
      bp_trim_cosim.vvp (Icarus, for d_cosim; nothing is reused from another run or bench) and
      runs case B, benches/sleep_b.sp: EN falls while the logic (RTL) holds RING = 1;
  a/  runs case A, benches/sleep_a.sp: EN low, REFCLK running, the logic as the kit's cells.
The figure idd_ua is the larger of idd_a_ua (case A's macro and logic) and idd_b_ua (case B's
macro plus case A's logic current logic_a_ua, which the RTL of case B does not have). The two
cases are two transients, one after the other on one thread: in one matrix, case A's 9 000
devices made each of case B's ring steps cost 0.1 s (615 s at ff_hot; docs/design-notes.md 99).
--long runs both transients ten times longer, with the same windows at their ends: the settling
check of docs/crossings.md.

Prints the figures in their units (uA, ns, V). Exits non-zero when iverilog or ngspice fails,
ngspice's log holds an error, a d_cosim message or a failed measure, the operating point fell
back to a transient one, or case B did not do what it is for (the ring did not run under the
logic's RING, or RING, MUTE or busy stayed high after EN fell, or the ring did not stop), and
when case A's logic drove RING or MUTE or powered its core.
"""
import argparse
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import hsim  # noqa: E402  (corners, header, ngspice start-up and its error lines)

CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
SOURCES = [ROOT / "benches/bp_trim_cosim.sv", ROOT / "rtl/bp_trim.sv"]
# each case's deck and its .param tstop, and ten times that for --long
CASES = {"b": ("benches/sleep_b.sp", "343.75n", "3.4375u"), "a": ("benches/sleep_a.sp", "109.375n", "1.09375u")}

EN_FALL_NS = 228.0   # benches/sleep_b.sp: EN falls in the ring window

# a d_cosim instance that could not start its simulation says so only as a message, and its
# outputs then stay at their initial values (a second analysis in one ngspice session: 17/0 ports)
COSIM_BAD = re.compile(r"(?m)^Instance: .*Message: .*|mismatched XSPICE/co-simulator.*|"
                       r"[Cc]annot (open|load|find).*\.vvp.*")
MEAS_FAILED = re.compile(r"(?mi)^.*\bmeas\w*\b.*failed!?.*$|^Error: measure.*$")

# ngspice's measures, and how each is printed: (printed name, case, measure, scale)
FIGURES = [
    ("idd_a_ua", "a", "idd_a_ua", 1), ("logic_a_ua", "a", "logic_a_ua", 1),
    ("macro_b_ua", "b", "macro_b_ua", 1),
    ("ring_b_rise_ns", "b", "ring_b_rise", 1e9), ("ring_b_fall_ns", "b", "ring_b_fall", 1e9),
    ("ring_run_b_v", "b", "ring_run_b", 1), ("ring_out_b_rise1_ns", "b", "ring_out_b_rise1", 1e9),
    ("ring_out_b_late_v", "b", "ring_out_b_late", 1),
    ("ringb_late_v", "b", "ringb_late", 1), ("muteb_late_v", "b", "muteb_late", 1),
    ("busyb_late_v", "b", "busyb_late", 1),
    ("ringa_max_v", "a", "ringa_max", 1), ("mutea_max_v", "a", "mutea_max", 1),
    ("vddc_a_max_mv", "a", "vddc_a_max", 1e3), ("ring_out_a_pp_v", "a", "ring_out_a_pp", 1),
]


class BenchError(Exception):
    pass


def context(args):
    """(header, netlist, run folder, vdd, environment) under signoff or for a hand run."""
    if os.environ.get("SIGNOFF_HEADER"):
        env = dict(os.environ)
        env.setdefault("ROOT", str(ROOT))
        return (Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]),
                Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"]), env)
    corner = args.corner or "ff_hot"
    run = Path(args.dir).resolve() if args.dir else ROOT / "build/sleep" / (corner + ("-long" if args.long else ""))
    run.mkdir(parents=True, exist_ok=True)
    header = run / "header.spice"
    header.write_text(hsim.header(corner, blocks=False))
    netlist = run / "cells.spice"
    netlist.write_text("".join(hsim.leaf_path(leaf).read_text() + "\n" for leaf in hsim.LEAVES))
    return header, netlist, run, hsim.CORNERS[corner][1], hsim.environment(run)


def build_cosim(run):
    """Compile the logic's Icarus model into case B's folder (removed first: never reused)."""
    vvp = run / "bp_trim_cosim.vvp"
    vvp.unlink(missing_ok=True)
    for f in [CELLS / "sg13g2_stdcell.v", CELLS / "sg13g2_udp.v", *SOURCES]:
        if not f.is_file():
            raise BenchError(f"missing {f}")
    done = subprocess.run(["iverilog", "-g2012", "-o", str(vvp), "-s", "bp_trim_cosim",
                           "-l", str(CELLS / "sg13g2_udp.v"), "-l", str(CELLS / "sg13g2_stdcell.v"),
                           *map(str, SOURCES)], capture_output=True, text=True)
    # the kit's cell models carry specify blocks that Icarus does not simulate
    log = "".join(l for l in (done.stdout + done.stderr).splitlines(True)
                  if "sorry: ifnone with an edge-sensitive path" not in l)
    (run / "iverilog.log").write_text(log)
    if done.returncode != 0 or not vvp.is_file():
        raise BenchError(f"iverilog failed (exit {done.returncode}):\n{log}")


def deck_text(case, header, netlist, long):
    path, tstop, tstop_long = CASES[case]
    body = (ROOT / path).read_text()
    if long:
        body, n = re.subn(rf"(?m)^\.param tstop={re.escape(tstop)}$", f".param tstop={tstop_long}", body)
        if n != 1:
            raise BenchError(f"{path} has no line .param tstop={tstop}")
    title, rest = body.split("\n", 1)
    return f"{title}\n.include {header}\n.include {netlist}\n{rest}"


def meas(log, name):
    m = re.search(rf"(?mi)^{name}\s*=\s*([-+0-9.eE]+)", log)
    if not m:
        raise BenchError(f"no measure {name} in the log")
    return float(m.group(1))


def run_deck(run, deck, env):
    (run / "deck.sp").write_text(deck)
    t0 = time.time()
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=run, env=env, capture_output=True,
                          text=True, timeout=3600)
    seconds = time.time() - t0
    log = done.stdout + done.stderr
    (run / "run.log").write_text(log)
    for pattern, what in [(hsim.ERRORS, "ngspice error"), (COSIM_BAD, "d_cosim"),
                          (MEAS_FAILED, "failed measure")]:
        bad = pattern.search(log)
        if bad:
            raise BenchError(f"{what} in {run}/run.log: {bad.group(0).strip()}")
    if done.returncode != 0:
        raise BenchError(f"ngspice exit {done.returncode} ({run}/run.log)")
    if "Initial Transient Solution" not in log:
        raise BenchError(f"{run}/run.log shows no operating point of a transient analysis")
    if hsim.TRANSIENT_OP.search(log):
        raise BenchError(f"the operating point fell back to a transient one ({run}/run.log)")
    return log, seconds


def check(v, vdd):
    """Case B must show what it is for, case A's logic must stay quiet (values in FIGURES' units)."""
    bad = []
    if v["ring_run_b_v"] < 0.5 * vdd:
        bad.append(f"case B: the ring did not run under the logic's RING (RING_OUT {v['ring_run_b_v']:.3f} V pp)")
    if v["ring_out_b_rise1_ns"] > EN_FALL_NS:
        bad.append(f"case B: RING_OUT's first rise at {v['ring_out_b_rise1_ns']:.1f} ns, after EN fell")
    for name in ("ringb_late_v", "muteb_late_v", "busyb_late_v"):
        if v[name] > 0.1 * vdd:
            bad.append(f"case B: {name} = {v[name]:.3f} V after EN fell (R7)")
    if v["ring_out_b_late_v"] > 0.1 * vdd:
        bad.append(f"case B: the ring did not stop (RING_OUT {v['ring_out_b_late_v']:.3f} V pp after EN fell)")
    for name in ("ringa_max_v", "mutea_max_v", "ring_out_a_pp_v"):
        if v[name] > 0.1 * vdd:
            bad.append(f"case A: {name} = {v[name]:.3f} V with EN low")
    if v["vddc_a_max_mv"] > 100 * vdd:
        bad.append(f"case A: the core's supply reached {v['vddc_a_max_mv']:.1f} mV with EN low")
    return bad


def main(argv):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--corner", choices=list(hsim.CORNERS))
    ap.add_argument("--long", action="store_true", help="ten times longer transient (settling check)")
    ap.add_argument("--dir")
    args = ap.parse_args(argv)
    header, netlist, run, vdd, env = context(args)
    try:
        logs, seconds = {}, {}
        for case in CASES:
            folder = run / case
            folder.mkdir(parents=True, exist_ok=True)
            if case == "b":
                build_cosim(folder)
            logs[case], seconds[case] = run_deck(folder, deck_text(case, header, netlist, args.long), env)
        values = {printed: meas(logs[case], name) * scale for printed, case, name, scale in FIGURES}
    except (BenchError, subprocess.TimeoutExpired) as e:
        print(f"sleep: {e}", file=sys.stderr)
        return 1
    for printed, _, _, _ in FIGURES:
        print(f"{printed} = {values[printed]:.6g}")
    values["idd_b_ua"] = values["macro_b_ua"] + values["logic_a_ua"]
    values["idd_ua"] = max(values["idd_a_ua"], values["idd_b_ua"])
    for name in ("idd_ua", "idd_b_ua"):
        print(f"{name} = {values[name]:.6g}")
    print("op_transient = 0")
    for case in CASES:
        print(f"sim_seconds_{case} = {seconds[case]:.1f}")
    bad = check(values, vdd)
    for line in bad:
        print(f"sleep: {line}", file=sys.stderr)
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

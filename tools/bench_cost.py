#!/usr/bin/env python3
"""CPU time of each bench of a `signoff run`, summed over its corners, samples and faults, for
the README's table.

    python3 tools/bench_cost.py [BUILD ...]     (default build/signoff/bospulse build/signoff/bp_vcdl)

Reads the run folders that signoff left under each BUILD: a command bench's run is a folder
with command.log, a plain deck's a folder with run.log and run.sp, each at spec/BENCH/RUN;
a run under `faults/NAME` counts as that fault's. A run's time is the
`cpu_s = N` line that benches/bp_bench.py and flow/run_flow.sh print (user and system time of
the bench and every simulation it ran); where a run prints none (the plain decks, the logic's
Icarus benches) it is the run's wall time, from its first file's time to its log's, which for
an ngspice run of one thread is its CPU time within a few per cent. Prints a Markdown table,
one row a bench: runs, spec CPU-minutes, fault CPU-minutes, total, and how it was taken.
Exits 2 when a BUILD folder is missing or holds no run, or a command log can't be read.
"""
import re
import sys
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DEFAULT = [ROOT / "build/signoff/bospulse", ROOT / "build/signoff/bp_vcdl"]


def runs(build):
    """(bench, fault or None, seconds, how) for every run folder under build."""
    for log in sorted(build.rglob("*.log")):
        if log.name not in ("command.log", "run.log"):
            continue
        folder = log.parent
        parts = folder.relative_to(build).parts
        # spec/BENCH/RUN; the folders a command bench makes inside its run are not runs
        if "spec" not in parts or len(parts) != parts.index("spec") + 3:
            continue
        bench = parts[parts.index("spec") + 1]
        fault = parts[parts.index("faults") + 1] if "faults" in parts else None
        start = folder / (log.name + ".cmd")
        if log.name == "run.log":
            start = folder / "run.sp" if (folder / "run.sp").exists() else start
        text = log.read_text(errors="replace")
        m = re.findall(r"(?m)^cpu_s = ([0-9.]+)$", text)
        if m:
            yield bench, fault, float(m[-1]), "cpu"
        elif start.exists():
            yield bench, fault, log.stat().st_mtime - start.stat().st_mtime, "wall"
        else:
            raise SystemExit(f"bench_cost: {folder} has no cpu_s line and no start file")


def main(argv):
    builds = [Path(a) for a in argv] or DEFAULT
    table = defaultdict(lambda: {"runs": 0, "spec": 0.0, "fault": 0.0, "how": set()})
    for build in builds:
        if not build.is_dir():
            print(f"bench_cost: {build} is missing", file=sys.stderr)
            return 2
        found = 0
        for bench, fault, seconds, how in runs(build):
            row = table[(build.name, bench)]
            row["runs"] += 1
            row["fault" if fault else "spec"] += seconds / 60
            row["how"].add(how)
            found += 1
        if not found:
            print(f"bench_cost: no run folder under {build}", file=sys.stderr)
            return 2
    print("| configuration | bench | runs | spec CPU-min | fault CPU-min | total CPU-min | taken from |")
    print("|---|---|---|---|---|---|---|")
    for (conf, bench), row in sorted(table.items(), key=lambda kv: -(kv[1]["spec"] + kv[1]["fault"])):
        how = " and ".join(sorted("cpu_s lines" if h == "cpu" else "wall time, one thread" for h in row["how"]))
        print(f"| {conf} | {bench} | {row['runs']} | {row['spec']:.1f} | {row['fault']:.1f} | "
              f"{row['spec'] + row['fault']:.1f} | {how} |")
    total = sum(r["spec"] + r["fault"] for r in table.values())
    print(f"| all benches | | {sum(r['runs'] for r in table.values())} | | | {total:.1f} | |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

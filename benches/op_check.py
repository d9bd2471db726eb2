#!/usr/bin/env python3
"""Post step of the plain-deck benches: a run whose operating point fell back to a transient
one is a failed run (design review F1: every node has a DC path, so the operating point
converges by Newton or gmin stepping).

    post = "python3 benches/op_check.py"   (signoff runs it in the project's root after each
                                            run of the deck, with SIGNOFF_DIR set)

Reads $SIGNOFF_DIR/run.log, the deck's ngspice output. Prints `op_transient = 0` when the
operating point converged; exits 1 with a line on stderr when it fell back, and 2 when the log
is missing or holds no operating point at all (a check that can't run fails).
"""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import hsim  # noqa: E402  (TRANSIENT_OP: the fall-back's line in ngspice's log)


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    log = Path(folder) / "run.log" if folder else None
    if log is None or not log.is_file():
        print(f"op_check: no run.log in {folder!r}", file=sys.stderr)
        return 2
    text = log.read_text(errors="replace")
    if "Initial Transient Solution" not in text:
        print(f"op_check: {log} shows no operating point of a transient analysis", file=sys.stderr)
        return 2
    if hsim.TRANSIENT_OP.search(text):
        print(f"op_check: the operating point fell back to a transient one ({log})", file=sys.stderr)
        return 1
    print("op_transient = 0")
    return 0


if __name__ == "__main__":
    sys.exit(main())

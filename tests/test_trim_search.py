"""scripts/trim_search.py: bp_trim's search in Icarus on a ring curve of known answer."""
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts/trim_search.py"
LINEAR = ROOT / "tests/cases/trim_curve_linear.txt"


def run(curve, target, tmp_path):
    return subprocess.run([sys.executable, str(SCRIPT), "--curve", str(curve), "--target", str(target),
                           "--build", str(tmp_path / "b")], capture_output=True, text=True, timeout=120)


def figures(out):
    return {k: int(v) for k, v in (line.split(" = ") for line in out.splitlines() if " = " in line)}


def expected_code(curve_mhz, target):
    """The code whose count f * 256 / 32 MHz is nearest the target (the neighbour compare's aim)."""
    counts = [f * 8 for f in curve_mhz]
    return min(range(128), key=lambda c: (abs(counts[c] - target), c))


def curve_of(path):
    return [float(line.split()[1]) for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]


def test_linear_curve_known_code(tmp_path):
    done = run(LINEAR, 900, tmp_path)
    assert done.returncode == 0, done.stderr
    got = figures(done.stdout)
    assert got["range_err"] == 0
    assert abs(got["code"] - expected_code(curve_of(LINEAR), 900)) <= 1
    assert abs(got["count"] - 900) <= 8            # one code's step on this curve is about 7 counts


def test_targets_outside_the_range_flag_it(tmp_path):
    fast = figures(run(LINEAR, 4095, tmp_path).stdout)
    slow = figures(run(LINEAR, 0, tmp_path).stdout)
    assert (fast["code"], fast["range_err"]) == (0, 1)
    assert (slow["code"], slow["range_err"]) == (127, 1)


def test_truncated_curve_fails(tmp_path):
    bad = tmp_path / "cut.txt"
    bad.write_text("".join(LINEAR.read_text().splitlines(keepends=True)[:60]))
    done = run(bad, 900, tmp_path)
    assert done.returncode != 0 and "code =" not in done.stdout


def test_garbled_curve_fails(tmp_path):
    lines = LINEAR.read_text().splitlines(keepends=True)
    lines[40] = "40 1x7.5\n"
    bad = tmp_path / "garbled.txt"
    bad.write_text("".join(lines))
    done = run(bad, 900, tmp_path)
    assert done.returncode != 0 and "code =" not in done.stdout


def test_missing_curve_fails(tmp_path):
    done = run(tmp_path / "none.txt", 900, tmp_path)
    assert done.returncode != 0 and "code =" not in done.stdout

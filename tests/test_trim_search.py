"""benches/trim_search.py: bp_trim's search in Icarus on a ring curve of known answer."""
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches/trim_search.py"
LINEAR = ROOT / "tests/cases/trim_curve_linear.txt"
BANDED = ROOT / "tests/cases/trim_curve_banded.txt"


def run(curve, target, tmp_path):
    return subprocess.run([sys.executable, str(SCRIPT), "--curve", str(curve), "--target", str(target),
                           "--build", str(tmp_path / "b")], capture_output=True, text=True, timeout=120)


def figures(out):
    return {k: int(v) for k, v in (line.split(" = ") for line in out.splitlines() if " = " in line)}


def expected_count(f_mhz):
    """A window's count: f * 256 / 32 MHz / 2 (ring clock divided by two) + 1 (stop retiming)."""
    return f_mhz * 4 + 1


def expected_code(curve_mhz, target):
    """The code whose count is nearest the target (the neighbour compare's aim)."""
    return min(range(len(curve_mhz)), key=lambda c: (abs(expected_count(curve_mhz[c]) - target), c))


def curve_of(path):
    return [float(line.split()[1]) for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]


def test_linear_curve_known_code(tmp_path):
    done = run(LINEAR, 900, tmp_path)
    assert done.returncode == 0, done.stderr
    got = figures(done.stdout)
    assert got["range_err"] == 0
    assert abs(got["code"] - expected_code(curve_of(LINEAR), 900)) <= 1
    assert abs(got["count"] - 900) <= 2            # one code's step on this curve is about 2.1 counts


def test_targets_outside_the_range_flag_it(tmp_path):
    fast = figures(run(LINEAR, 4095, tmp_path).stdout)
    slow = figures(run(LINEAR, 0, tmp_path).stdout)
    assert (fast["code"], fast["range_err"]) == (0, 1)
    assert (slow["code"], slow["range_err"]) == (1023, 1)


def test_truncated_curve_fails(tmp_path):
    bad = tmp_path / "cut.txt"
    bad.write_text("".join(LINEAR.read_text().splitlines(keepends=True)[:60]))
    done = run(bad, 900, tmp_path)
    assert done.returncode != 0 and "code =" not in done.stdout


def test_garbled_curve_fails(tmp_path):
    lines = LINEAR.read_text().splitlines(keepends=True)
    k = next(i for i, line in enumerate(lines) if line.startswith("40 "))
    lines[k] = "40 1x7.5\n"
    bad = tmp_path / "garbled.txt"
    bad.write_text("".join(lines))
    done = run(bad, 900, tmp_path)
    assert done.returncode != 0 and "code =" not in done.stdout


def test_missing_curve_fails(tmp_path):
    done = run(tmp_path / "none.txt", 900, tmp_path)
    assert done.returncode != 0 and "code =" not in done.stdout


def test_windows_follow_the_msb_first_search(tmp_path):
    """Ten bit trials from code 512, the found code, its neighbour; counts as the ring gives."""
    curve = curve_of(LINEAR)
    done = run(LINEAR, 900, tmp_path)
    assert done.returncode == 0, done.stderr
    wins = [tuple(map(int, line.split()[1::2])) for line in done.stdout.splitlines()
            if line.startswith("window ")]
    assert [k for k, _, _ in wins] == list(range(12)) and figures(done.stdout)["windows"] == 12
    acc = 0
    for bit in range(10):
        trial = acc | (512 >> bit)
        assert wins[bit][1] == trial
        if wins[bit][2] > 900:
            acc = trial
    assert wins[10][1] == acc and abs(wins[11][1] - acc) == 1
    for _, code, count in wins:
        assert abs(count - expected_count(curve[code])) <= 1


def test_banded_curve_boundary_and_ends(tmp_path):
    """32 overlapping coarse bands (five coarse bits), overlapping a lot at the fast end and a
    little at the slow end: targets at band-boundary codes at both ends and in the middle, the
    middle code and both end codes end within half a fine step; outside the range the flag is set."""
    curve = curve_of(BANDED)
    for c in (0, 31, 32, 511, 512, 543, 544, 959, 960, 991, 992, 1023):
        # inside the range: a count at code 0 must exceed the target, one at code 1023 not
        t = round(expected_count(curve[c])) + {0: -2, 1023: 2}.get(c, 0)
        got = figures(run(BANDED, t, tmp_path).stdout)
        assert got["range_err"] == 0, (c, got)
        # the search may land in the overlapping band: within half a fine step there (plus noise)
        k = got["code"]
        step = max(abs(expected_count(curve[k]) - expected_count(curve[j])) for j in (k - 1, k + 1) if 0 <= j < 1024)
        assert abs(got["count"] - t) <= step / 2 + 1, (c, got, step)
    fast = figures(run(BANDED, round(expected_count(curve[0])) + 5, tmp_path).stdout)
    slow = figures(run(BANDED, round(expected_count(curve[1023])) - 5, tmp_path).stdout)
    assert (fast["code"], fast["range_err"]) == (0, 1)
    assert (slow["code"], slow["range_err"]) == (1023, 1)

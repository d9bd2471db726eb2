"""model/bp_model.sv through benches/trim_search.py --params: the model's ring equals its
equations (benches/bp_bench.py model_f_ring: ph on the grid CS in {0, 16, 31} by D in {0, 16, 31},
quadratics in CS and D), its PORT gives a wavelet that meas/pulse.py measures, and a parameter file with a line
missing, garbled or under an old key stops the run."""
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches/trim_search.py"
PARAMS = ROOT / "tests/cases/bp_model_tt.params"
sys.path.insert(0, str(ROOT / "benches"))
from bp_bench import NCODES, model_f_ring as f_ring  # noqa: E402  (the model's ring equations, as the bench uses them)


def search(params, target, tmp_path, port=None):
    cmd = [sys.executable, str(SCRIPT), "--params", str(params), "--target", str(target), "--build", str(tmp_path / "b")]
    if port:
        cmd += ["--port", str(port)]
    return subprocess.run(cmd, capture_output=True, text=True, timeout=300)


def figures(out):
    return {k: float(v) for k, v in (line.split(" = ") for line in out.splitlines() if " = " in line)}


def test_ring_follows_the_equations(tmp_path):
    # count = f x 4 + 1: 300 is inside the file's range (49.8 to 208.3 MHz)
    done = search(PARAMS, 300, tmp_path, tmp_path / "port.txt")
    assert done.returncode == 0, done.stderr
    got = figures(done.stdout)
    code = int(got["code"])
    assert got["range_err"] == 0
    assert 0 < code < NCODES - 1
    assert abs(got["f_ring_mhz"] - f_ring(PARAMS, code)) < 1e-3
    # the count lies within a count of the model's ring frequency
    assert abs(got["count"] - (4 * got["f_ring_mhz"] + 1)) <= 1.0


def test_ring_exact_on_the_grid(tmp_path):
    # a target above the fastest code's count: code 0, range_err, and ph(0, 0) of the file
    done = search(PARAMS, 1000, tmp_path, tmp_path / "port.txt")
    assert done.returncode == 0, done.stderr
    got = figures(done.stdout)
    assert got["code"] == 0 and got["range_err"] == 1
    assert abs(got["f_ring_mhz"] - 500.0 / 2.400000) < 1e-3


def test_ring_exact_at_the_slowest_code(tmp_path):
    # a target below the slowest code's count: code 1023 (CS 31, D 31), range_err, ph(2, 2)
    done = search(PARAMS, 100, tmp_path, tmp_path / "port.txt")
    assert done.returncode == 0, done.stderr
    got = figures(done.stdout)
    assert got["code"] == NCODES - 1 and got["range_err"] == 1
    assert abs(got["f_ring_mhz"] - 500.0 / 10.050000) < 1e-3


def test_old_keys_fail(tmp_path):
    # the 8-bit line's keys (codes 0 and 255) are not the model's any more
    bad = tmp_path / "old.params"
    bad.write_text(PARAMS.read_text().replace("tfix_fast_ns ", "tfix0_ns "))
    done = search(bad, 300, tmp_path)
    assert done.returncode != 0
    assert "unknown key tfix0_ns" in done.stderr + done.stdout


def test_port_is_a_wavelet(tmp_path):
    wave = tmp_path / "port.txt"
    done = search(PARAMS, 300, tmp_path, wave)
    assert done.returncode == 0, done.stderr
    got = figures(done.stdout)
    for t in (got["t_rise_s"], got["t_fall_s"]):
        m = subprocess.run([sys.executable, str(ROOT / "meas/pulse.py"), str(wave), "--from", str(t - 1e-9),
                            "--to", str(t + 15e-9)], capture_output=True, text=True, timeout=60)
        assert m.returncode == 0, m.stderr
        w = figures(m.stdout)
        assert w["polarity"] == 1
        assert 250 < w["f0_mhz"] < 600
        assert 0.3 < w["vpp_v"] < 1.0


def test_missing_line_fails(tmp_path):
    bad = tmp_path / "bad.params"
    bad.write_text("".join(l for l in PARAMS.read_text().splitlines(True) if not l.startswith("ph 1 1")))
    done = search(bad, 300, tmp_path)
    assert done.returncode != 0
    assert "lacks ph 1 1" in done.stderr + done.stdout


def test_garbled_line_fails(tmp_path):
    bad = tmp_path / "bad.params"
    bad.write_text(PARAMS.read_text().replace("lobe 0 3 ", "lobe 0 3 x"))
    done = search(bad, 300, tmp_path)
    assert done.returncode != 0


def test_port_needs_params(tmp_path):
    curve = ROOT / "tests/cases/trim_curve_linear.txt"
    done = subprocess.run([sys.executable, str(SCRIPT), "--curve", str(curve), "--target", "900", "--port",
                           str(tmp_path / "p.txt")], capture_output=True, text=True, timeout=120)
    assert done.returncode != 0

"""model/bp_model.sv through benches/trim_search.py --params: the model's ring equals the
equations that benches/bp_bench.py uses for it, its PORT gives a wavelet that meas/pulse.py
measures, and a parameter file with a line missing or garbled stops the run."""
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import bp_bench  # noqa: E402

SCRIPT = ROOT / "benches/trim_search.py"
PARAMS = ROOT / "tests/cases/bp_model_tt.params"


def search(params, target, tmp_path, port=None):
    cmd = [sys.executable, str(SCRIPT), "--params", str(params), "--target", str(target), "--build", str(tmp_path / "b")]
    if port:
        cmd += ["--port", str(port)]
    return subprocess.run(cmd, capture_output=True, text=True, timeout=300)


def figures(out):
    return {k: float(v) for k, v in (line.split(" = ") for line in out.splitlines() if " = " in line)}


def test_ring_follows_the_equations(tmp_path):
    # count = f x 4 + 1: 300 is inside the model's range at tt (45.8 to 105.1 MHz)
    done = search(PARAMS, 300, tmp_path, tmp_path / "port.txt")
    assert done.returncode == 0, done.stderr
    got = figures(done.stdout)
    code = int(got["code"])
    assert got["range_err"] == 0
    assert 0 < code < 255
    assert abs(got["f_ring_mhz"] - bp_bench.model_f_ring(PARAMS, code)) < 1e-3
    # the count lies within a count of the model's ring frequency
    assert abs(got["count"] - (4 * got["f_ring_mhz"] + 1)) <= 1.0


def test_ring_exact_on_the_grid(tmp_path):
    # a target above the fastest code's count: code 0, range_err, and ph(0, 0) of the file
    done = search(PARAMS, 1000, tmp_path, tmp_path / "port.txt")
    assert done.returncode == 0, done.stderr
    got = figures(done.stdout)
    assert got["code"] == 0 and got["range_err"] == 1
    assert abs(got["f_ring_mhz"] - 500.0 / 4.756350) < 1e-3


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

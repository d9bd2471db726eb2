"""benches/bp_bench.py compact_extraction: parallel fingers of the extraction as one instance
with m, dummies left out, every other line as it was."""
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import bp_bench  # noqa: E402

CASE = ROOT / "tests/cases/extracted_fingers.spice"


def params(line):
    return dict(kv.split("=", 1) for kv in line.split()[6:])


def test_fingers_merge_with_their_junctions(tmp_path):
    out = bp_bench.compact_extraction(CASE, tmp_path / "c.spice")
    lines = out.read_text().splitlines()
    mos = [ln for ln in lines if re.search(r"sg13_lv_[np]mos", ln) and not ln.startswith("*")]
    # the three fingers (X0, X1 reversed, X2) as one, the pMOS, the schematic device; no dummy
    assert [ln.split()[0] for ln in mos] == ["X0", "X3", "X6"]
    n = params(mos[0])
    assert n["m"] == "3" and n["w"] == "0.3u" and n["l"] == "0.13u"
    # the drain on the lesser net name (VSS before y): a finger's junction on VSS is its as where
    # VSS is its source (X0, X2) and its ad where VSS is its drain (X1); each node keeps its sum
    assert mos[0].split()[1:5] == ["VSS", "a", "y", "VSS"]
    vss_side = (57e-15 + 57e-15 + 0.2e-12) / 3
    y_side = (0.1e-12 + 0.1e-12 + 0.1e-12) / 3
    assert abs(float(n["ad"]) - vss_side) < 1e-18
    assert abs(float(n["as"]) - y_side) < 1e-18
    assert abs(float(n["pd"]) - (0.68e-6 + 0.68e-6 + 2e-6) / 3) < 1e-12
    assert abs(float(n["ps"]) - 1.2e-6) < 1e-12
    assert params(mos[1])["m"] == "1"
    assert mos[2] == "X6 y a VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1"
    assert "X5 y VSS cap_cmim l=9u w=9u" in lines
    assert "X4 VSS VSS VSS VSS" not in out.read_text()


def test_nothing_to_merge_returns_the_source(tmp_path):
    src = tmp_path / "plain.spice"
    src.write_text("X6 y a VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1\n")
    assert bp_bench.compact_extraction(src, tmp_path / "c.spice") == src

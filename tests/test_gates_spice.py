"""tools/gates_spice.py: the committed spice/bp_trim_gates.spice is what synthesis writes now."""
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TOOL = ROOT / "tools/gates_spice.py"
COMMITTED = ROOT / "spice/bp_trim_gates.spice"


def test_yosys_is_there():
    assert shutil.which("yosys"), "yosys is not on PATH: the gate netlist cannot be checked"


def test_committed_netlist_is_regenerated_unchanged(tmp_path):
    assert shutil.which("yosys"), "yosys is not on PATH: the gate netlist cannot be checked"
    fresh = tmp_path / "bp_trim_gates.spice"
    done = subprocess.run([sys.executable, str(TOOL), str(fresh)], cwd=ROOT, capture_output=True,
                          text=True, timeout=300)
    assert done.returncode == 0, done.stdout + done.stderr
    assert fresh.read_text() == COMMITTED.read_text(), \
        "spice/bp_trim_gates.spice differs from a fresh `make gates`: regenerate and commit it"


def kit_cells():
    """Pin order of every kit cell (the generator's own reading of the kit's SPICE)."""
    sys.path.insert(0, str(ROOT / "tools"))
    import gates_spice
    return gates_spice.kit_pins()


def subckts():
    """{name: (pins, [instance words])} of the committed netlist."""
    out, cur = {}, None
    for line in COMMITTED.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == ".subckt":
            cur = words[1]
            out[cur] = (words[2:], [])
        elif words[0].startswith(".ends"):
            cur = None
        elif cur and words[0].startswith("x"):
            out[cur][1].append(words)
    return out


def test_netlist_uses_kit_cells_with_their_pin_order():
    kit = kit_cells()
    lines = COMMITTED.read_text().splitlines()
    assert any(line.startswith("* GENERATED FILE, DO NOT EDIT") for line in lines[:4])
    subs = subckts()
    assert set(subs) == {"bp_trim_gates", "bp_trim_core_gates"}
    top_pins, top_cells = subs["bp_trim_gates"]
    assert top_pins[-3:] == ["VDD", "VDDC", "VSS"]
    assert len(top_pins) - 3 == 4 + 12 + 1 + 10 + 5           # the RTL's ports, bus bits
    assert subs["bp_trim_core_gates"][0][-2:] == ["VDD", "VSS"]
    for name, (_, cells) in subs.items():
        assert cells
        for words in cells:
            if words[-1] == "bp_trim_core_gates":               # the core, on the switched supply
                assert name == "bp_trim_gates" and words[-3:-1] == ["VDDC", "VSS"], words
                continue
            assert words[-1] in kit and len(words) - 2 == len(kit[words[-1]]), words
            assert words[-3:-1] == ["VDD", "VSS"], words


def test_core_outputs_pass_isolation_cells_only():
    """In the always-on part, every net that the unpowered core drives reaches only the B input
    of an sg13g2_and2_1 whose A is pg_ok: no always-on gate sees a floating input."""
    kit = kit_cells()
    subs = subckts()
    core_pins = subs["bp_trim_core_gates"][0][:-2]
    top_pins, top_cells = subs["bp_trim_gates"]
    core = [w for w in top_cells if w[-1] == "bp_trim_core_gates"]
    assert len(core) == 1
    conn = dict(zip(core_pins, core[0][1:-3]))
    # the core's outputs: pins driven by an output of one of its kit cells
    outs = set()
    for words in subs["bp_trim_core_gates"][1]:
        pins = kit[words[-1]]
        for pin, net in zip(pins, words[1:-1]):
            if pin in ("Q", "Q_N", "X", "Y", "GCLK") and net in core_pins:
                outs.add(net)
    assert {"ring", "busy", "done", "mute_q", "fin", "fin_err"} <= outs
    for pin in outs:
        net = conn[pin]
        users = [(w, p) for w in top_cells if w[-1] != "bp_trim_core_gates"
                 for p, n in zip(kit[w[-1]], w[1:-1]) if n == net]
        assert users, pin
        for w, p in users:
            assert w[-1] == "sg13g2_and2_1" and p == "B", (pin, w)
            assert dict(zip(kit[w[-1]], w[1:-1]))["A"] == "pg_ok", (pin, w)

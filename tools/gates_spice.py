#!/usr/bin/env python3
"""Synthesise the trim logic rtl/bp_trim.sv onto the kit's standard cells and write it as SPICE.

    tools/gates_spice.py [OUT]        (default spice/bp_trim_gates.spice; `make gates`)

yosys (read_slang built in) maps bp_trim onto sg13g2_stdcell at its typical Liberty, with the
stock flow's dont_use list (flow/config.mk's platform), ties constants with sg13g2_tiehi and
sg13g2_tielo, and buffers port-to-port connections with sg13g2_buf_1. The hierarchy is kept:
bp_trim (the always-on part, on VDD) and bp_trim_core (the search, on the switched VDDC) are
synthesised apart, so no gate of one domain takes a signal of the other except through the
RTL's isolation cells, and each is written as its own .subckt:

    .subckt bp_trim_core_gates <bp_trim_core's ports> VDD VSS
    .subckt bp_trim_gates <bp_trim's ports> VDD VDDC VSS     (xu_core ... VDDC VSS)

Pins are the RTL's ports in their order, each bus as separate pins from bit 0 up (target_0 ..
target_11, code_0 .. code_9). Each instance's pins follow the .subckt line of the kit's
libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice.

Yosys places no clock tree and no buffer on a high fan-out net; a net that drives more than 8
clock (CLK) or asynchronous clear (RESET_B) pins gets one here: its sinks, in instance order, in
groups of at most 8, each group behind an sg13g2_buf_2, and when there are more than 4 groups,
one sg13g2_buf_8 between the net and the group buffers. Every sink of a net is then behind the
same number of buffers (equal insertion delay, no hold race within the net); without it the
clock gate's output drove the core's 100 flops itself, with an edge of about 2 ns, and the
first hand run of the sleep deck never raised RING (docs/design-notes.md).

The output is deterministic (yosys and abc have no random seed; nets and instances are named in
yosys's order), and tests/test_gates_spice.py checks the committed file against a fresh run.
"""
import json
import os
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell"
LIB = KIT / "lib/sg13g2_stdcell_typ_1p20V_25C.lib"
CELLS_SPICE = KIT / "spice/sg13g2_stdcell.spice"
RTL = "rtl/bp_trim.sv"
OUT = ROOT / "spice/bp_trim_gates.spice"
# the platform's DONT_USE_CELLS ($FLOW_HOME/platforms/ihp-sg13g2/config.mk); the RTL
# instantiates sg13g2_lgcp_1 itself, which dont_use does not remove
DONT_USE = ["sg13g2_lgcp_1", "sg13g2_sighold", "sg13g2_slgcp_1", "sg13g2_dfrbp_2"]
TREE_PINS = ("CLK", "RESET_B")   # sinks that get a buffer tree
GROUP = 8                        # sinks behind one sg13g2_buf_2
ROOT_OVER = 4                    # more group buffers than this: one sg13g2_buf_8 ahead of them
MODULES = {"bp_trim": "bp_trim_gates", "bp_trim_core": "bp_trim_core_gates"}


def yosys_script(lib, json_out):
    du = " ".join(f"-dont_use {c}" for c in DONT_USE)
    return "; ".join([
        f"read_liberty -lib {lib}",                 # the kit cells that the RTL instantiates
        f"read_slang {RTL} --top bp_trim --keep-hierarchy",
        "hierarchy -check -top bp_trim",
        "synth -top bp_trim",                        # no -flatten: two domains, two modules
        f"dfflibmap -liberty {lib} {du}",
        f"abc -liberty {lib} {du}",
        "opt_clean -purge",
        "setundef -zero",
        "hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO",
        "insbuf -buf sg13g2_buf_1 A X",
        "opt_clean -purge",
        "check -assert",
        f"write_json {json_out}",
    ])


def kit_pins():
    """Pin order of every kit cell, from the .subckt lines of the kit's SPICE."""
    pins = {}
    for line in CELLS_SPICE.read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            pins[words[1]] = words[2:]
    return pins


def yosys_version():
    out = subprocess.run(["yosys", "-V"], capture_output=True, text=True, check=True).stdout
    return out.split("(")[0].strip()


def synthesise(json_out):
    done = subprocess.run(["yosys", "-q", "-p", yosys_script(LIB, json_out)], cwd=ROOT,
                          capture_output=True, text=True)
    if done.returncode:
        sys.exit(f"yosys failed:\n{done.stdout}{done.stderr}")
    modules = json.loads(Path(json_out).read_text())["modules"]
    found = {}
    for rtl_name in MODULES:        # read_slang may decorate a parameterised module's name
        names = [m for m in modules if m == rtl_name or m.startswith(rtl_name + "$")]
        if len(names) != 1:
            sys.exit(f"synthesis gave {names or 'no module'} for {rtl_name}")
        found[rtl_name] = (names[0], modules[names[0]])
    return found


def spice_module(rtl_name, module, mod_names, pins, counts):
    """One module as a .subckt body: (ports, lines). ports are (SPICE pin, RTL port, bit index)
    in the RTL's order. mod_names maps yosys module names to (SPICE subckt, its ports); a child
    module instance gets VDDC VSS."""
    names = {}                                   # yosys bit number -> SPICE node
    ports = []
    for port, info in module["ports"].items():   # the RTL's order
        bits = info["bits"]
        for i, bit in enumerate(bits):
            node = port if len(bits) == 1 else f"{port}_{i}"
            ports.append((node, port, i))
            names[bit] = node
    # public wires name their bits where no port does (probe as v(x....ph_2))
    for wire in sorted(module["netnames"]):
        info = module["netnames"][wire]
        if wire.startswith("$") or info.get("hide_name"):
            continue
        bits = info["bits"]
        for i, bit in enumerate(bits):
            if isinstance(bit, int) and bit not in names:
                names[bit] = wire if len(bits) == 1 else f"{wire}_{i}"
    taken = [n.lower() for n in names.values()]
    if len(set(taken)) != len(taken):
        sys.exit(f"two nets of {rtl_name} take the same SPICE name")

    def node(bit):
        if isinstance(bit, str):                 # a constant left after hilomap would be a bug
            sys.exit(f"constant {bit!r} on a cell pin after tie mapping")
        return names.setdefault(bit, f"n{bit}")

    # instances as [name, kind, [(pin, node)]]
    insts = []
    nc = 0
    for k, (name, cell) in enumerate(module["cells"].items()):
        kind = cell["type"]
        inst = f"x{name}" if not cell.get("hide_name") else f"x{k}"
        if kind in mod_names:                    # the core
            sub, sub_ports = mod_names[kind]
            conns = [(pin, node(cell["connections"][port][i])) for pin, port, i in sub_ports]
            conns += [("VDD", "VDDC"), ("VSS", "VSS")]
            insts.append([inst, sub, conns])
            continue
        if kind not in pins:
            sys.exit(f"{kind} is not a cell of {CELLS_SPICE}")
        conns = []
        for pin in pins[kind]:
            if pin in ("VDD", "VSS"):
                conns.append((pin, pin))
            elif pin in cell["connections"] and cell["connections"][pin]:
                conns.append((pin, node(cell["connections"][pin][0])))
            elif cell["port_directions"].get(pin, "output") == "output":
                nc += 1
                conns.append((pin, f"nc{nc}"))   # an unused output
            else:
                sys.exit(f"{name} ({kind}): input {pin} unconnected")
        insts.append([inst, kind, conns])

    # buffer trees on nets with more than GROUP clock or clear sinks
    sinks = {}
    for i, (_, kind, conns) in enumerate(insts):
        for j, (pin, net) in enumerate(conns):
            if pin in TREE_PINS and kind in pins:
                sinks.setdefault(net, []).append((i, j))
    added = []
    for net in sorted(sinks, key=lambda n: sinks[n][0]):
        group = sinks[net]
        if len(group) <= GROUP:
            continue
        chunks = [group[k:k + GROUP] for k in range(0, len(group), GROUP)]
        feed = net
        if len(chunks) > ROOT_OVER:
            feed = f"{net}_tr"
            added.append([f"xtree_{net}_r", "sg13g2_buf_8", [("X", feed), ("A", net), ("VDD", "VDD"), ("VSS", "VSS")]])
        for c, chunk in enumerate(chunks):
            leaf = f"{net}_t{c}"
            added.append([f"xtree_{net}_{c}", "sg13g2_buf_2", [("X", leaf), ("A", feed), ("VDD", "VDD"), ("VSS", "VSS")]])
            for i, j in chunk:
                insts[i][2][j] = (insts[i][2][j][0], leaf)
    insts += added
    for _, kind, _ in insts:
        if kind in pins:
            counts[kind] = counts.get(kind, 0) + 1
    lines = [f"{inst} {' '.join(n for _, n in conns)} {kind}" for inst, kind, conns in insts]
    return ports, lines


def spice(found, version):
    pins = kit_pins()
    mod_names = {}
    blocks = []
    cell_counts = {}
    for rtl_name in ("bp_trim_core", "bp_trim"):            # the child first
        yname, module = found[rtl_name]
        counts = {}
        ports, lines = spice_module(rtl_name, module, mod_names, pins, counts)
        sub = MODULES[rtl_name]
        mod_names[yname] = (sub, ports)
        cell_counts[sub] = counts
        supplies = "VDD VSS" if rtl_name == "bp_trim_core" else "VDD VDDC VSS"
        blocks.append([f".subckt {sub} {' '.join(p for p, _, _ in ports)} {supplies}", *lines, f".ends {sub}", ""])
    head = [
        "* bp_trim_gates: the trim logic rtl/bp_trim.sv on the kit's standard cells, in two supply",
        "* domains: bp_trim_gates (always on, VDD) and its core bp_trim_core_gates (on VDDC).",
        "* GENERATED FILE, DO NOT EDIT: written by tools/gates_spice.py (`make gates`) with",
        f"* {version} from {RTL}, mapped at {LIB.name} (cells from",
        "* $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice, which a deck includes).",
        "* Edit the RTL or the generator and run `make gates`; tests/test_gates_spice.py fails when",
        "* this file differs from a fresh run. spice/bp_trim_logic.spice adds VDDC's header switch.",
    ]
    for sub, counts in cell_counts.items():
        head.append(f"* {sub}: {sum(counts.values())} cells: " + ", ".join(f"{n} {c}" for c, n in sorted(counts.items())))
    head += ["* Pins: the RTL's ports in order, buses from bit 0 up, then the supplies.", ""]
    return "\n".join(head + [l for b in blocks for l in b])


def main(argv):
    out = Path(argv[0]) if argv else OUT
    with tempfile.TemporaryDirectory() as tmp:
        found = synthesise(str(Path(tmp) / "bp_trim.json"))
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(spice(found, yosys_version()))
    print(f"wrote {out}")


if __name__ == "__main__":
    main(sys.argv[1:])

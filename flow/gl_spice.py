#!/usr/bin/env python3
"""gl_spice.py: the routed sequencer's netlist (OpenROAD write_verilog -include_pwr_gnd) as a SPICE subcircuit.

    python3 flow/gl_spice.py NETLIST.v CELLS.spice COSIM.spice OUT.spice [CELLS.lef]

NETLIST.v   flat gate-level Verilog of rpsw_seq with power pins (flow/run.sh writes it from 6_final.odb)
CELLS.spice the kit's standard cells as transistors (sky130_fd_sc_hd.spice): each cell's port order
COSIM.spice netlist/rpsw_seq_cosim.spice: the port order of `.subckt rpsw_seq` that every bench uses
OUT.spice   written: `.subckt rpsw_seq` in that port order, one X line per cell in its .subckt's port order
CELLS.lef   the cells' LEF (default: the kit's, under $PDK_ROOT), for pin directions

The supply pins of every cell go by name: VPWR and VPB to VCC, VGND and VNB to VSS (the netlist must tie them to
its power and ground nets). Cells whose .subckt holds no device (fill, tap) are left out, and so are the decap
cells: each is a MOS capacitor between VCC and VSS, which the benches' ideal VCC source makes idle (Liberty leakage
0.004 nW a cell at ff, 100 C), while ngspice's set-up of a deck grows faster than its transistor count and the
routed netlist's 439 decap cells hold 878 of its 4,960 transistors (flow run FL1). A bus
bit PA[1] becomes PA1; inner net names are made SPICE-safe. It fails, writing nothing, on anything it cannot
place: an unknown cell, a pin the cell does not have, an input left open, an assign or constant, a port that the
co-simulation netlist does not list or the reverse.
"""
import os
import re
import sys

POWER = {"VPWR": "VCC", "VPB": "VCC", "VGND": "VSS", "VNB": "VSS"}


def fail(msg):
    sys.exit("gl_spice.py: " + msg)


def spice_lines(path):
    """Lines of a SPICE file with '+' continuations joined and comments dropped."""
    out = []
    with open(path) as f:
        for raw in f:
            line = raw.rstrip("\n")
            if line.startswith("+"):
                if not out:
                    fail(f"{path}: continuation before any line")
                out[-1] += " " + line[1:]
            elif line.strip() and not line.lstrip().startswith("*"):
                out.append(line)
    return out


def read_cells(path):
    """{cell: (ports, has_devices)} from the kit's cell SPICE."""
    cells, name = {}, None
    for line in spice_lines(path):
        words = line.split()
        key = words[0].lower()
        if key == ".subckt":
            name, ports, devices = words[1], words[2:], 0
        elif key == ".ends":
            if name is None:
                fail(f"{path}: .ends without .subckt")
            cells[name] = (ports, devices > 0)
            name = None
        elif name is not None and not key.startswith("."):
            devices += 1
    if not cells:
        fail(f"{path}: no .subckt found")
    return cells


def read_directions(path):
    """{cell: {pin: direction}} from a LEF file."""
    dirs, cell, pin = {}, None, None
    with open(path) as f:
        for line in f:
            w = line.split()
            if not w:
                continue
            if w[0] == "MACRO":
                cell = w[1]
                dirs[cell] = {}
            elif w[0] == "PIN" and cell:
                pin = w[1]
            elif w[0] == "DIRECTION" and cell and pin:
                dirs[cell][pin] = w[1].upper()
            elif w[0] == "END" and len(w) > 1 and w[1] == pin:
                pin = None
    return dirs


def cosim_ports(path):
    for line in spice_lines(path):
        w = line.split()
        if w[0].lower() == ".subckt" and len(w) > 1 and w[1] == "rpsw_seq":
            return w[2:]
    fail(f"{path}: no .subckt rpsw_seq")


def tokens(text):
    """Verilog tokens: escaped identifiers (to their closing space), identifiers with bit selects, punctuation."""
    text = re.sub(r"//[^\n]*", " ", text)
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    pat = re.compile(r"\\\S+|[A-Za-z_][A-Za-z0-9_$]*(?:\s*\[\s*\d+\s*\])?|\d+'[bBhHdD][0-9a-fA-FxXzZ_]+|\[\s*\d+\s*:\s*\d+\s*\]|\d+|[().,;=]|\S")
    return [re.sub(r"\s+", "", t) if not t.startswith("\\") else t for t in pat.findall(text)]


def parse_netlist(path):
    """(ports {name: (dir, msb, lsb)}, port order, instances [(cell, name, {pin: net})])."""
    with open(path) as f:
        toks = tokens(f.read())
    i = 0

    def expect(t):
        nonlocal i
        if toks[i] != t:
            fail(f"{path}: expected '{t}' at token {i}, found '{toks[i]}'")
        i += 1

    mods = [k for k, t in enumerate(toks) if t == "module"]
    if len(mods) != 1:
        fail(f"{path}: {len(mods)} modules (one flat module expected)")
    i = mods[0] + 1
    if toks[i] != "rpsw_seq":
        fail(f"{path}: the module is {toks[i]}, not rpsw_seq")
    i += 1
    expect("(")
    while toks[i] != ")":
        i += 1
    expect(")")
    expect(";")
    ports, wires, insts = {}, set(), []
    while toks[i] != "endmodule":
        t = toks[i]
        if t in ("input", "output", "inout", "wire"):
            i += 1
            msb = lsb = None
            m = re.fullmatch(r"\[(\d+):(\d+)\]", toks[i])
            if m:
                msb, lsb = int(m.group(1)), int(m.group(2))
                i += 1
            while True:
                name = toks[i]
                i += 1
                if t == "wire":
                    wires.add(name)
                else:
                    ports[name] = (t, msb, lsb)
                if toks[i] == ",":
                    i += 1
                    continue
                expect(";")
                break
        elif t == "assign":
            fail(f"{path}: an assign statement ({' '.join(toks[i:i + 4])}): not placed")
        else:
            cell, name = t, toks[i + 1]
            i += 2
            expect("(")
            pins = {}
            while toks[i] != ")":
                if toks[i] == ",":
                    i += 1
                    continue
                expect(".")
                pin = toks[i]
                i += 1
                expect("(")
                net = None
                if toks[i] != ")":
                    net = toks[i]
                    i += 1
                expect(")")
                if pin in pins:
                    fail(f"{path}: {name} connects {pin} twice")
                pins[pin] = net
            expect(")")
            expect(";")
            insts.append((cell, name, pins))
    return ports, insts


class Names:
    """SPICE-safe node names, unique without regard to case (ngspice folds case)."""

    def __init__(self, reserved):
        self.map, self.used = {}, {r.lower() for r in reserved}

    def get(self, net):
        if net not in self.map:
            base = re.sub(r"[^A-Za-z0-9_]", "_", net.lstrip("\\")).strip("_") or "n"
            if base[0].isdigit():
                base = "n" + base
            name, k = base, 1
            while name.lower() in self.used:
                name, k = f"{base}_{k}", k + 1
            self.used.add(name.lower())
            self.map[net] = name
        return self.map[net]


def main():
    if len(sys.argv) not in (5, 6):
        fail(__doc__.strip().splitlines()[2].strip())
    netlist, cells_spice, cosim, out = sys.argv[1:5]
    lef = sys.argv[5] if len(sys.argv) == 6 else os.path.join(
        os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef")
    cells = read_cells(cells_spice)
    dirs = read_directions(lef)
    order = cosim_ports(cosim)
    ports, insts = parse_netlist(netlist)

    # Ports: signal bits by name (PA[1] -> PA1); the netlist's supply nets, the cells' own VPWR/VGND nets.
    supplies = {n for n, (d, m, l) in ports.items() if d == "inout"}
    port_nodes = {}
    for name, (d, msb, lsb) in ports.items():
        if d == "inout":
            continue
        if msb is None:
            port_nodes[name] = name
        else:
            for b in range(min(msb, lsb), max(msb, lsb) + 1):
                port_nodes[f"{name}[{b}]"] = f"{name}{b}"
    want = [p for p in order if p not in ("VCC", "VSS")]
    missing = sorted(set(want) - set(port_nodes.values()))
    extra = sorted(set(port_nodes.values()) - set(want))
    if missing or extra or "VCC" not in order or "VSS" not in order:
        fail(f"ports differ from {cosim}: missing {missing}, not listed there {extra}")
    if len(supplies) != 2:
        fail(f"{netlist}: supply ports {sorted(supplies)} (a power and a ground net expected)")

    names = Names(order)
    supply_of = {}   # netlist supply net -> VCC or VSS, learned from the cells' pins and checked for consistency
    lines, kept, left_out, decaps, counts = [], 0, 0, 0, {}
    for cell, inst, pins in insts:
        if cell not in cells:
            fail(f"{inst}: cell {cell} is not in {cells_spice}")
        sub_ports, has_devices = cells[cell]
        unknown = sorted(set(pins) - set(sub_ports))
        if unknown:
            fail(f"{inst} ({cell}): pins {unknown} are not ports of its .subckt")
        if not has_devices:
            left_out += 1
            continue
        if re.fullmatch(r"sky130_fd_sc_hd__decap_\d+", cell):
            decaps += 1
            continue
        nodes = []
        for p in sub_ports:
            net = pins.get(p)
            if p in POWER:
                if net is None or net not in supplies:
                    fail(f"{inst} ({cell}): supply pin {p} on '{net}', not on a supply port")
                if supply_of.setdefault(net, POWER[p]) != POWER[p]:
                    fail(f"{inst} ({cell}): supply net {net} serves both VCC and VSS pins")
                nodes.append(POWER[p])
            elif net is None:
                direction = dirs.get(cell, {}).get(p)
                if direction != "OUTPUT":
                    fail(f"{inst} ({cell}): pin {p} ({direction or 'no direction in the LEF'}) is left open")
                nodes.append(names.get(f"nc_{inst}_{p}"))
            elif re.fullmatch(r"\d+'[bBhHdD].*", net):
                fail(f"{inst} ({cell}): pin {p} on the constant {net}: not placed")
            elif net in port_nodes:
                nodes.append(port_nodes[net])
            elif net in supplies:
                fail(f"{inst} ({cell}): signal pin {p} on the supply net {net}")
            else:
                nodes.append(names.get(net))
        lines.append(f"X{names.get(inst)} {' '.join(nodes)} {cell}")
        kept += 1
        counts[cell] = counts.get(cell, 0) + 1
    if kept == 0:
        fail(f"{netlist}: no cell with devices")

    def wrap(words, first):
        rows, row = [], first
        for w in words:
            if len(row) + len(w) + 1 > 110:
                rows.append(row)
                row = "+"
            row += " " + w
        rows.append(row)
        return rows

    with open(out + ".tmp", "w") as f:
        f.write("* rpsw_seq, routed gate-level netlist as SPICE (generated by flow/gl_spice.py; not committed)\n")
        f.write(f"* from {os.path.basename(netlist)}: {kept} cells with devices, {left_out} fill and tap cells and "
                f"{decaps} decap cells left out\n")
        f.write("* ports in the order of netlist/rpsw_seq_cosim.spice; cells: .include the kit's sky130_fd_sc_hd.spice\n")
        f.write("* cell counts: " + ", ".join(f"{c.replace('sky130_fd_sc_hd__', '')} {n}"
                                           for c, n in sorted(counts.items())) + "\n")
        f.write("\n".join(wrap(order, ".subckt rpsw_seq")) + "\n")
        for line in lines:
            f.write("\n".join(wrap(line.split()[1:], line.split()[0])) + "\n")
        f.write(".ends rpsw_seq\n")
    os.replace(out + ".tmp", out)
    print(f"gl_spice.py: {out}: {kept} cells, {left_out} fill and tap cells and {decaps} decap cells left out")


if __name__ == "__main__":
    main()

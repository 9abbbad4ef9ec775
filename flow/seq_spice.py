#!/usr/bin/env python3
"""Sequencer netlist as transistors.

Types the flow's final Verilog netlist of hoksa_seq out as a SPICE subcircuit of
sky130_fd_sc_hd cells with the wire capacitance of the flow's SPEF, followed by the kit's
own definitions of the cells it uses.
"""

import argparse
import os
import re
import sys
from pathlib import Path

TOP = "hoksa_seq"
PORTS = ["VDD", "VSS", "clk", "rst_n", "en", "gain0", "gain1", "bias_en", "run", "ready", "selb", "selc"]
SUPPLIES = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}
KIT_SPICE = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
# Output pins of the library, which the flow may leave open (a clock tree's dummy load)
OUTPUTS = {"X", "Y", "Q", "Q_N", "HI", "LO", "COUT", "SUM", "GCLK"}
# Physical-only cells: their kit subcircuits hold no device, and 6_final.v leaves them out.
PHYSICAL = re.compile(r"sky130_fd_sc_hd__(tapvpwrvgnd|fill)_\d+$")


def kit_cells(path):
    """{cell: (pins in order, its whole .subckt text)} of the kit's SPICE library."""
    cells = {}
    text = Path(path).read_text()
    for match in re.finditer(r"(?ims)^\.subckt\s+(\S+)\s+([^\n]*)\n.*?^\.ends\b[^\n]*", text):
        cells[match[1]] = (match[2].split(), match[0])
    if not cells:
        raise SystemExit(f"seq_spice: no .subckt in {path}")
    return cells


def node(name):
    """A SPICE node for a Verilog net: escaped names lose their backslash, and brackets become underscores."""
    name = name.strip()
    if name.startswith("\\"):
        name = name[1:]
    return re.sub(r"[^\w]", "_", name)


def read_verilog(path):
    """(ports of the top module, [(cell, instance, {pin: net})]) of a flat gate netlist."""
    text = re.sub(r"//[^\n]*|/\*.*?\*/", "", Path(path).read_text(), flags=re.S)
    module = re.search(rf"\bmodule\s+{TOP}\s*\((.*?)\);(.*?)\bendmodule\b", text, re.S)
    if not module:
        raise SystemExit(f"seq_spice: no module {TOP} in {path}")
    ports = [node(word) for word in module[1].replace("\n", " ").split(",")]
    body = module[2]

    # Refuse two nets that would become one node.
    nets = set(re.findall(r"\((\s*[^()]*?)\s*\)", body)) | {word for word in module[1].replace("\n", " ").split(",")}
    nodes = {}
    for net in {net.strip() for net in nets if net.strip()}:
        if nodes.setdefault(node(net), net) != net:
            raise SystemExit(f"seq_spice: nets {nodes[node(net)]} and {net} would both become {node(net)}")

    instances = []
    for statement in body.split(";"):
        statement = " ".join(statement.split())
        if not statement or re.match(r"(input|output|inout|wire)\b", statement):
            continue
        if statement.startswith("assign"):
            raise SystemExit(f"seq_spice: {path} joins nets with '{statement}', which this script does not type out")
        match = re.fullmatch(r"(\S+)\s+(\\?\S+)\s*\((.*)\)", statement)
        if not match:
            raise SystemExit(f"seq_spice: can't read '{statement}' in {path}")
        pins = {}
        for pin, net in re.findall(r"\.(\w+)\s*\(\s*([^()]*?)\s*\)", match[3]):
            if re.fullmatch(r"\d*'[bh][01xz]+", net):
                raise SystemExit(f"seq_spice: {match[2]}.{pin} is tied to the constant {net}, not to a tie cell")
            pins[pin] = node(net) if net else ""
        instances.append((match[1], node(match[2]), pins))
    return ports, instances


def spef_name(word, names):
    """A SPEF name with its *N map applied and its escapes dropped."""
    word = names.get(word, word)
    return word.replace("\\", "")


def read_spef(path, nodes):
    """({node: ground F}, {(node, node): coupling F}) of a SPEF, its nets named as the netlist's nodes.

    Resistance is left out: the largest in this block is tens of ohms, a few femtoseconds on its loads.
    """
    text = re.sub(r"//[^\n]*", "", Path(path).read_text())  # SPEF's comments
    unit = re.search(r"^\*C_UNIT\s+([\d.eE+-]+)\s+(PF|FF)\s*$", text, re.M)
    if not unit:
        raise SystemExit(f"seq_spice: no *C_UNIT in PF or FF in {path}")
    scale = float(unit[1]) * (1e-12 if unit[2] == "PF" else 1e-15)
    names = {}
    header = re.search(r"^\*NAME_MAP\s*\n(.*?)(?=^\*(?:PORTS|POWER_NETS|GROUND_NETS|D_NET)\b)", text, re.M | re.S)
    if header:
        for line in header[1].splitlines():
            words = line.split()
            if len(words) == 2:
                names[words[0]] = words[1]
            elif words:
                raise SystemExit(f"seq_spice: can't read the name map line '{line}' in {path}")

    # Name every SPEF node by the net that holds it: its own name, a pin of its *CONN, or net:index.
    sections = re.findall(r"^\*D_NET\s+(\S+)\s+\S+\s*\n(.*?)^\*END\b", text, re.M | re.S)
    if not sections:
        raise SystemExit(f"seq_spice: no *D_NET in {path}")
    net_of = {}
    for key, body in sections:
        net = node(spef_name(key, names))
        if net not in nodes:
            raise SystemExit(f"seq_spice: SPEF net {spef_name(key, names)} is no net of the netlist")
        net_of[key] = net
        conn = re.search(r"^\*CONN\s*\n(.*?)(?=^\*(?:CAP|RES)\b|\Z)", body, re.M | re.S)
        for line in (conn[1].splitlines() if conn else []):
            words = line.split()
            if len(words) >= 2 and words[0] in ("*P", "*I"):
                net_of[words[1]] = net
            elif words:
                raise SystemExit(f"seq_spice: can't read the connection line '{line}' in {path}")

    def net_of_node(word):
        if word in net_of:
            return net_of[word]
        if ":" in word and word.rsplit(":", 1)[0] in net_of and word.rsplit(":", 1)[1].isdigit():
            return net_of[word.rsplit(":", 1)[0]]
        raise SystemExit(f"seq_spice: SPEF node {word} belongs to no net of {path}")

    ground, coupling = {}, {}
    for key, body in sections:
        net = net_of[key]
        ground.setdefault(net, 0.0)
        cap = re.search(r"^\*CAP\s*\n(.*?)(?=^\*RES\b|\Z)", body, re.M | re.S)
        if not cap:
            raise SystemExit(f"seq_spice: net {spef_name(key, names)} has no *CAP in {path}")
        for line in cap[1].splitlines():
            words = line.split()
            if words and (len(words) not in (3, 4) or not re.fullmatch(r"[\d.]+(?:[eE][+-]?\d+)?", words[-1])):
                raise SystemExit(f"seq_spice: can't read the capacitance line '{line}' in {path}")
            if len(words) == 3:
                ground[net_of_node(words[1])] += float(words[2]) * scale
            elif len(words) == 4:
                # Coupling is listed under both nets: keep it once.
                pair = tuple(sorted((words[1], words[2])))
                value = float(words[3]) * scale
                if coupling.setdefault(pair, value) != value:
                    raise SystemExit(f"seq_spice: coupling {pair} is given twice with two values in {path}")

    # Sum the couplings between each pair of nets; a coupling within one net is shorted by its wire.
    between = {}
    for (first, second), value in coupling.items():
        nets = tuple(sorted((net_of_node(first), net_of_node(second))))
        if nets[0] != nets[1]:
            between[nets] = between.get(nets, 0.0) + value
    return ground, between


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("verilog", help="the flow's final netlist, 6_final.v")
    parser.add_argument("--spef", required=True, help="the flow's final parasitics, 6_final.spef")
    parser.add_argument("-o", "--output", required=True, help="the SPICE file to write")
    parser.add_argument("--kit", default=os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), KIT_SPICE),
                        help="the kit's sky130_fd_sc_hd.spice")
    args = parser.parse_args()

    library = kit_cells(args.kit)
    ports, instances = read_verilog(args.verilog)
    if sorted(ports) != sorted(PORTS[2:]):
        raise SystemExit(f"seq_spice: {args.verilog} has ports {ports}, not {PORTS[2:]}")

    # Write one X line a cell, pins in the kit subcircuit's order.
    lines, used = [], []
    for cell, instance, pins in instances:
        if PHYSICAL.match(cell):
            continue
        if cell not in library:
            raise SystemExit(f"seq_spice: {instance} is a {cell}, which the kit's SPICE does not define")
        order, _ = library[cell]
        nodes = []
        for pin in order:
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
            elif pins.get(pin):
                nodes.append(pins[pin])
            elif pin in OUTPUTS:
                # Give an output that the flow left open a node of its own.
                nodes.append(f"{instance}_{pin}_open")
            else:
                raise SystemExit(f"seq_spice: pin {pin} of {instance} ({cell}) is not connected")
        unknown = set(pins) - set(order)
        if unknown:
            raise SystemExit(f"seq_spice: {instance} ({cell}) has pins {sorted(unknown)} that the kit's SPICE lacks")
        lines.append(f"X{instance} {' '.join(nodes)} {cell}")
        used.append(cell)
    if not lines:
        raise SystemExit(f"seq_spice: no cell in {args.verilog}")

    # Add the wire capacitance of every routed net; a net of the netlist missing from the SPEF is refused.
    wired = {word for line in lines for word in line.split()[1:-1]} - {"VDD", "VSS"}
    wired = {word for word in wired if not word.endswith("_open")}
    ground, between = read_spef(args.spef, wired)
    missing = sorted(wired - set(ground))
    if missing:
        raise SystemExit(f"seq_spice: nets {missing} of {args.verilog} have no *D_NET in {args.spef}")
    wires = [f"Cw_{net} {net} VSS {value * 1e15:.4g}f" for net, value in sorted(ground.items()) if value > 0]
    wires += [f"Cc_{first}__{second} {first} {second} {value * 1e15:.4g}f"
              for (first, second), value in sorted(between.items()) if value > 0]
    total = sum(ground.values()) + sum(between.values())

    # Write the header, the subcircuit, then the kit's cells as they are.
    command = "python3 flow/seq_spice.py " + " ".join(os.path.relpath(word) if os.path.isabs(word) else word for word in sys.argv[1:])
    text = [
        "* HOKSA sequencer as sky130_fd_sc_hd cells",
        "* Generated, do not edit: typed out by flow/seq_spice.py from the OpenROAD flow's final",
        f"* netlist {os.path.relpath(args.verilog)}",
        f"* by the command: {command}",
        "* Tap and fill cells are physical only: the kit's subcircuits of them hold no device, and",
        "* the flow's final netlist leaves them out, so this one does too. The kit's cells below carry",
        "* no junction areas, as the kit gives them. The wires are the flow's SPEF",
        f"* {os.path.relpath(args.spef)}",
        "* as capacitance alone, to VSS for each net's ground part and between nets for their",
        f"* coupling ({total * 1e15:.1f} fF over {len(ground)} nets). Nothing here is extracted from the cells' layout.",
        f".subckt {TOP} {' '.join(PORTS)}",
        *lines,
        "",
        "* wires",
        *wires,
        f".ends {TOP}",
        "",
        "* the kit's cells, copied from " + KIT_SPICE,
    ]
    for cell in sorted(set(used)):
        text += [library[cell][1], ""]
    Path(args.output).write_text("\n".join(text))
    print(f"seq_spice: {len(lines)} cells of {len(set(used))} kinds and {total * 1e15:.1f} fF of wire over "
          f"{len(ground)} nets into {args.output}")


if __name__ == "__main__":
    main()

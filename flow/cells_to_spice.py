#!/usr/bin/env python3
import argparse
import fnmatch
import json
import re
import sys

TOP = "antsw_seq"
PORTS = ["clk", "rst_n", "tx_en", "rx_en", "sleep",
         "tx_gate", "tx_bias", "rx_gate", "rx_bias", "sh_gate", "sh_bias", "low_en", "ready"]
SUPPLIES = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
CONSTANTS = {"0": "vss", "1": "vdd"}
CLOCK_PINS = ("CLK", "CLK_N")
CLOCK_GATE_OUTPUT = "GCLK"
FARADS = {"FF": 1e-15, "PF": 1e-12, "NF": 1e-9}


def fail(message):
    sys.exit(f"cells_to_spice: {message}")


def clean(name):
    # A node named only by digits, such as 000 from _000_, could read as ground.
    name = re.sub(r"[^A-Za-z0-9_]", "_", name).strip("_")
    return "n" + name if name[:1].isdigit() else name


def unescape(name):
    return re.sub(r"\\(.)", r"\1", name)


# KIT LIBRARY

def read_library(path):
    """Pins and device count of every subcircuit in the kit's SPICE library."""
    cells = {}
    name = None
    with open(path) as library:
        for line in library:
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            keyword = words[0].lower()
            if keyword == ".subckt":
                name = words[1]
                cells[name] = {"pins": words[2:], "devices": 0}
            elif keyword == ".ends":
                name = None
            elif words[0] == "+":
                if name is not None and cells[name]["devices"] == 0:
                    cells[name]["pins"].extend(words[1:])
            elif name is not None and not keyword.startswith("."):
                cells[name]["devices"] += 1
    if not cells:
        fail(f"no subcircuit in {path}")
    return cells


# LAYOUT FILES

def read_def_components(path):
    """Instance name to master for every component of the flow's DEF."""
    components = {}
    declared = None
    inside = False
    with open(path) as layout:
        for line in layout:
            words = line.split()
            if not words:
                continue
            if words[0] == "COMPONENTS":
                if len(words) < 2 or not words[1].isdigit():
                    fail(f"{path}: cannot read '{line.strip()}'")
                declared = int(words[1])
                inside = True
            elif words[:2] == ["END", "COMPONENTS"]:
                inside = False
            elif inside and words[0] == "-":
                if len(words) < 3:
                    fail(f"{path}: cannot read component '{line.strip()}'")
                components[unescape(words[1])] = words[2]
    if declared is None:
        fail(f"{path}: no COMPONENTS section")
    if inside:
        fail(f"{path}: COMPONENTS section does not end")
    if len(components) != declared:
        fail(f"{path}: COMPONENTS declares {declared} and lists {len(components)}")
    return components


def read_spef_capacitance(path):
    """Total capacitance in farads of every net of the flow's SPEF."""
    names = {}
    unit = None
    totals = {}
    with open(path) as extraction:
        section = None
        for line in extraction:
            words = line.split()
            if not words:
                continue
            if words[0] == "*C_UNIT":
                if len(words) != 3 or words[2].upper() not in FARADS:
                    fail(f"{path}: cannot read '{line.strip()}'")
                unit = float(words[1]) * FARADS[words[2].upper()]
            elif words[0] == "*NAME_MAP":
                section = "names"
            elif words[0] == "*D_NET":
                section = None
                if len(words) != 3:
                    fail(f"{path}: cannot read '{line.strip()}'")
                if unit is None:
                    fail(f"{path}: *D_NET before *C_UNIT")
                net = unescape(names.get(words[1], words[1]))
                try:
                    totals[net] = float(words[2]) * unit
                except ValueError:
                    fail(f"{path}: cannot read '{line.strip()}'")
            elif section == "names" and words[0].startswith("*") and len(words) == 2:
                names[words[0]] = words[1]
            elif words[0].startswith("*"):
                section = None
    if not totals:
        fail(f"{path}: no *D_NET")
    return totals


# NETS

class Nets:
    # SPICE ignores case, so every name is kept unique in lower case.

    def __init__(self, module):
        self.names = {}
        self.used = {"vdd", "vss"}
        for port in PORTS:
            bits = module["ports"][port]["bits"]
            if len(bits) != 1:
                fail(f"port {port} is {len(bits)} bits wide")
            if not isinstance(bits[0], int):
                fail(f"port {port} is tied to the constant {bits[0]}")
            if bits[0] in self.names:
                fail(f"ports {self.names[bits[0]]} and {port} share one net")
            self.add(bits[0], port)
        for name, net in sorted(module["netnames"].items()):
            bits = net["bits"]
            if net.get("hide_name") or len(bits) != 1 or not isinstance(bits[0], int):
                continue
            if bits[0] not in self.names and clean(name) and clean(name).lower() not in self.used:
                self.add(bits[0], clean(name))

    def add(self, bit, name):
        self.names[bit] = name
        self.used.add(name.lower())

    def fresh(self, stem):
        name = stem
        while name.lower() in self.used:
            name += "_"
        self.used.add(name.lower())
        return name

    def node(self, bit):
        if isinstance(bit, str):
            if bit not in CONSTANTS:
                fail(f"undefined constant {bit!r} on a cell pin")
            return CONSTANTS[bit]
        if bit not in self.names:
            self.names[bit] = self.fresh(f"n{bit}")
        return self.names[bit]


def direction(design, cell, pin):
    known = cell.get("port_directions", {}).get(pin)
    if known:
        return known
    return design["modules"].get(cell["type"], {}).get("ports", {}).get(pin, {}).get("direction")


def clock_bits(design, module):
    """Nets from the clk port through buffers and the clock gate to the flops."""
    root = module["ports"]["clk"]["bits"][0]
    found = [root]
    queue = [root]
    while queue:
        bit = queue.pop(0)
        for name, cell in sorted(module["cells"].items()):
            connections = cell["connections"]
            for pin, bits in sorted(connections.items()):
                if bits != [bit] or direction(design, cell, pin) != "input":
                    continue
                inputs = [other for other in connections if direction(design, cell, other) == "input"]
                outputs = [other for other in connections if direction(design, cell, other) == "output"]
                if pin in CLOCK_PINS and CLOCK_GATE_OUTPUT in outputs:
                    following = connections[CLOCK_GATE_OUTPUT][0]
                elif pin in CLOCK_PINS:
                    continue
                elif inputs == [pin] and len(outputs) == 1:
                    following = connections[outputs[0]][0]
                else:
                    fail(f"the clock reaches pin {pin} of {name} ({cell['type']}), which is not a clock pin")
                if following not in found:
                    found.append(following)
                    queue.append(following)
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Write the flow's routed sequencer as a subcircuit of kit cells with its clock net capacitance.")
    parser.add_argument("netlist", help="Yosys JSON of the flow's 6_final.v")
    parser.add_argument("library", help="the kit's SPICE cell library")
    parser.add_argument("output", help="SPICE file to write")
    parser.add_argument("--def", dest="layout", required=True,
                        help="the flow's 6_final.def, for the cells that 6_final.v leaves out")
    parser.add_argument("--spef", required=True, help="the flow's 6_final.spef")
    parser.add_argument("--fill", action="append", default=[], metavar="PATTERN",
                        help="masters left out because they hold no device (repeatable, shell patterns)")
    args = parser.parse_args(argv)

    try:
        with open(args.netlist) as source:
            design = json.load(source)
    except (OSError, ValueError) as error:
        fail(f"cannot read {args.netlist}: {error}")
    if TOP not in design.get("modules", {}):
        fail(f"no module {TOP} in {args.netlist}")
    module = design["modules"][TOP]
    if sorted(module["ports"]) != sorted(PORTS):
        fail(f"ports {sorted(module['ports'])} differ from {sorted(PORTS)}")
    try:
        library = read_library(args.library)
        components = read_def_components(args.layout)
        capacitance = read_spef_capacitance(args.spef)
    except OSError as error:
        fail(f"cannot read {error.filename}: {error.strerror}")
    nets = Nets(module)

    # LOGIC CELLS
    lines = []
    instances = set()
    for cell_name, cell in sorted(module["cells"].items()):
        kind = cell["type"]
        if kind not in library:
            fail(f"cell {cell_name} is {kind}, which has no subcircuit in {args.library}")
        if components.get(cell_name) != kind:
            fail(f"cell {cell_name} ({kind}) is not placed as {kind} in {args.layout}")
        pins = library[kind]["pins"]
        connections = cell["connections"]
        extra = [pin for pin in connections if pin not in pins]
        if extra:
            fail(f"cell {cell_name} ({kind}) has pins {extra} that its subcircuit lacks")

        nodes = []
        for pin in pins:
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
            elif pin in connections and len(connections[pin]) == 1:
                nodes.append(nets.node(connections[pin][0]))
            elif pin not in connections and direction(design, cell, pin) == "output":
                nodes.append(nets.fresh("open"))
            else:
                fail(f"pin {pin} of cell {cell_name} ({kind}) is not connected")

        instance = "x" + (f"cell{len(lines)}" if cell.get("hide_name") else clean(cell_name))
        while instance.lower() in instances:
            instance += "_"
        instances.add(instance.lower())
        lines.append(f"{instance} {' '.join(nodes)} {kind}")
    if not lines:
        fail("the design has no cells")

    # TAPS AND DECAPS
    # 6_final.v leaves out every cell without logic, so these come from the DEF.
    physical = []
    for name, kind in sorted(components.items()):
        if name in module["cells"]:
            continue
        if kind not in library:
            fail(f"component {name} is {kind}, which has no subcircuit in {args.library}")
        pins = library[kind]["pins"]
        if any(pin not in SUPPLIES for pin in pins):
            fail(f"component {name} ({kind}) has signal pins but is not in {args.netlist}")
        if any(fnmatch.fnmatchcase(kind, pattern) for pattern in args.fill):
            if library[kind]["devices"]:
                fail(f"{kind} is left out as fill but holds {library[kind]['devices']} devices")
            continue
        instance = "x" + clean(name)
        while instance.lower() in instances:
            instance += "_"
        instances.add(instance.lower())
        physical.append(f"{instance} {' '.join(SUPPLIES[pin] for pin in pins)} {kind}")

    # CLOCK NET CAPACITANCE
    loads = []
    for bit in clock_bits(design, module):
        aliases = [name for name, net in module["netnames"].items() if net["bits"] == [bit]]
        found = [name for name in aliases if name in capacitance]
        if not found:
            fail(f"clock net {nets.node(bit)} has no *D_NET in {args.spef}")
        node = nets.node(bit)
        loads.append(f"c{node} {node} vss {capacitance[found[0]] * 1e15:.4f}f")

    # WRITE
    with open(args.output, "w") as spice:
        spice.write(f"* Generated by flow/cells_to_spice.py from {args.netlist}, {args.layout}"
                    f" and {args.spef}, do not edit\n")
        spice.write(f".subckt {TOP} {' '.join(PORTS)} vdd vss\n")
        spice.write("\n".join(lines + physical) + "\n")
        spice.write("* Each clock net's total capacitance from the flow's extraction (SPEF), lumped to vss\n")
        spice.write("\n".join(loads) + "\n")
        spice.write(f".ends {TOP}\n")


if __name__ == "__main__":
    main()

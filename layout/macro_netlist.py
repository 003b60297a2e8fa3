#!/usr/bin/env python3
import argparse
import sys

ASSEMBLY = "antsw"
MACRO = "antsw_macro"
SEQUENCER = "antsw_seq"
DIGITAL = ["clk", "rst_n", "tx_en", "rx_en", "sleep", "ready"]
SUPPLIES = {"vpwr": "vdd", "vgnd": "vss", "vdd": "vdd", "vss": "vss"}


class NetlistError(Exception):
    pass


def logical_lines(text):
    """SPICE lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        stripped = raw.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise NetlistError("continuation line before any element")
            lines[-1] = (lines[-1] + " " + stripped[1:].strip()).strip()
        else:
            lines.append(stripped)
    return lines


def subckt(lines, name):
    """Ports and body lines of one subcircuit."""
    body = None
    ports = None
    for line in lines:
        words = line.split()
        key = words[0].lower()
        if key == ".subckt" and len(words) > 1 and words[1].lower() == name:
            if body is not None:
                raise NetlistError(f"subcircuit {name} is defined twice")
            ports = [word.lower() for word in words[2:] if "=" not in word]
            body = []
        elif key == ".ends" and body is not None:
            return ports, body
        elif body is not None:
            if key.startswith("."):
                raise NetlistError(f"'{line}' inside subcircuit {name}")
            body.append(line)
    raise NetlistError(f"no complete subcircuit {name}")


def defined(lines):
    return {line.split()[1].lower() for line in lines if line.split()[0].lower() == ".subckt"}


class Joins:
    """Nets shorted together when a wiring resistor is taken out."""

    def __init__(self, keep):
        self.parent = {}
        self.keep = set(keep)

    def find(self, net):
        while self.parent.get(net, net) != net:
            net = self.parent[net]
        return net

    def join(self, first, second):
        first, second = self.find(first), self.find(second)
        if first == second:
            return
        if first in self.keep and second in self.keep:
            raise NetlistError(f"a wiring resistor joins the ports {first} and {second}")
        if second in self.keep:
            first, second = second, first
        self.parent[second] = first


def assembly_body(text, leaves):
    """The assembly's leaf instances, with wiring resistors shorted and the rest left out."""
    lines = logical_lines(text)
    ports, body = subckt(lines, ASSEMBLY)
    local = defined(lines) - {ASSEMBLY}
    joins = Joins(ports)
    kept = []
    for line in body:
        words = line.split()
        kind = words[0][0].lower()
        if kind == "r":
            if len(words) < 4:
                raise NetlistError(f"cannot read '{line}'")
            joins.join(words[1].lower(), words[2].lower())
        elif kind == "c":
            continue
        elif kind == "x":
            nodes = [word for word in words[1:] if "=" not in word]
            model = nodes.pop().lower()
            if model in leaves:
                kept.append((words[0], [node.lower() for node in nodes], model))
            elif model not in local:
                raise NetlistError(f"instance {words[0]} of {model}, which is neither a leaf nor defined beside the assembly")
        else:
            raise NetlistError(f"cannot place '{line}' in the macro netlist")
    if not kept:
        raise NetlistError(f"subcircuit {ASSEMBLY} has no leaf instance")
    instances = [f"{name} {' '.join(joins.find(node) for node in nodes)} {model}" for name, nodes, model in kept]
    return ports, instances


def sequencer_instance(text, inner):
    """The routed sequencer without its lumped wire capacitance, and its instance line."""
    lines = logical_lines(text)
    ports, body = subckt(lines, SEQUENCER)
    nets = []
    for port in ports:
        if port in SUPPLIES:
            nets.append(SUPPLIES[port])
        elif port in DIGITAL or port in inner:
            nets.append(port)
        else:
            raise NetlistError(f"sequencer port {port} has no net in the macro")
    missing = [net for net in DIGITAL + ["vdd", "vss"] + inner if net not in nets]
    if missing:
        raise NetlistError(f"the sequencer has no port for {', '.join(missing)}")
    cells = [line for line in body if line[0].lower() != "c"]
    if not cells:
        raise NetlistError(f"subcircuit {SEQUENCER} has no cells")
    definition = [f".subckt {SEQUENCER} {' '.join(ports)}"] + cells + [f".ends {SEQUENCER}"]
    return definition, f"xseq {' '.join(nets)} {SEQUENCER}"


def leaf_definition(text, path):
    lines = logical_lines(text)
    names = defined(lines)
    if len(names) != 1:
        raise NetlistError(f"{path} defines {len(names)} subcircuits, not one")
    name = names.pop()
    ports, body = subckt(lines, name)
    return name, [f".subckt {name} {' '.join(ports)}"] + body + [f".ends {name}"]


def build(assembly, sequencer, leaves):
    definitions = []
    names = set()
    for path, text in leaves:
        name, definition = leaf_definition(text, path)
        names.add(name)
        definitions += definition
    ports, instances = assembly_body(assembly, names)
    for port in ("tx", "ant", "rx", "vdd", "vss"):
        if port not in ports:
            raise NetlistError(f"the assembly has no port {port}")
    inner = [port for port in ports if port not in ("tx", "ant", "rx", "vdd", "vss")]
    sequencer_lines, sequencer_line = sequencer_instance(sequencer, inner)
    macro_ports = ["tx", "ant", "rx", "vdd", "vss"] + DIGITAL
    return definitions + sequencer_lines + [f".subckt {MACRO} {' '.join(macro_ports)}", sequencer_line] + instances + [f".ends {MACRO}"]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the hard macro's LVS netlist from the top assembly.")
    parser.add_argument("assembly", help="top assembly (spice/antsw.spice)")
    parser.add_argument("sequencer", help="routed sequencer as a subcircuit of kit cells")
    parser.add_argument("output")
    parser.add_argument("leaves", nargs="+", help="leaf schematic netlists")
    args = parser.parse_args(argv)

    def read(path):
        with open(path) as source:
            return source.read()

    lines = build(read(args.assembly), read(args.sequencer), [(path, read(path)) for path in args.leaves])
    sources = " ".join([args.assembly, args.sequencer] + args.leaves)
    with open(args.output, "w") as out:
        out.write(f"* Generated by layout/macro_netlist.py from {sources}, do not edit\n")
        out.write("\n".join(lines) + "\n")


if __name__ == "__main__":
    try:
        main()
    except (NetlistError, OSError) as error:
        sys.exit(f"macro_netlist: {error}")

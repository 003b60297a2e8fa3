#!/usr/bin/env python3
import argparse
import sys
from collections import defaultdict
from pathlib import Path

# Macro net: the stack ports that it joins
JOINS = {
    "tx": [("tx_stack", "a")],
    "ant": [("tx_stack", "b"), ("rx_stack", "a")],
    "rx": [("rx_stack", "b"), ("shunt_stack", "a")],
}
SCALE = {"a": 1e-3, "f": 1.0, "p": 1e3, "n": 1e6}


class CapError(Exception):
    pass


def femtofarads(text):
    """A SPICE capacitance such as 12.5f, 0.4p or 3e-15, in fF."""
    try:
        if text[-1].lower() in SCALE:
            return float(text[:-1]) * SCALE[text[-1].lower()]
        return float(text) * 1e15
    except (ValueError, IndexError):
        raise CapError(f"cannot read the capacitance '{text}'") from None


def net_totals(text):
    """Total capacitance on each net of a flat extracted netlist, in fF."""
    totals = defaultdict(float)
    for line in text.splitlines():
        words = line.split()
        if not words or words[0][0] not in "Cc":
            continue
        if len(words) < 4:
            raise CapError(f"cannot read '{line}'")
        value = femtofarads(words[3])
        totals[words[1]] += value
        totals[words[2]] += value
    if not totals:
        raise CapError("the netlist has no capacitor")
    return totals


def strap_caps(macro, leaves):
    """Capacitance that the macro adds on each RF net beyond its stacks' own ports."""
    straps = {}
    for net, ports in JOINS.items():
        if net not in macro:
            raise CapError(f"the macro has no net {net}")
        own = 0.0
        for cell, port in ports:
            if port not in leaves[cell]:
                raise CapError(f"{cell} has no port {port}")
            own += leaves[cell][port]
        straps[net] = macro[net] - own
    return straps


def main(argv=None):
    parser = argparse.ArgumentParser(description="Capacitance of the macro's RF straps from Magic's flat extractions.")
    parser.add_argument("folder", help="folder of antsw_macro.spice and the stacks' extractions")
    args = parser.parse_args(argv)
    folder = Path(args.folder)
    macro = net_totals((folder / "antsw_macro.spice").read_text())
    leaves = {cell: net_totals((folder / f"{cell}.spice").read_text())
              for cell in {cell for ports in JOINS.values() for cell, _ in ports}}
    for net, value in strap_caps(macro, leaves).items():
        print(f"{net}: {value:.1f} fF")


if __name__ == "__main__":
    try:
        main()
    except (CapError, OSError) as error:
        sys.exit(f"strap_caps: {error}")

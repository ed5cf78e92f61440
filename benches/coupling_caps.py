#!/usr/bin/env python3
"""Post script of the coupling bench: the extracted couplings of the buses, in fF.

Reads cell_row's capacitors from $SIGNOFF_NETLIST and prints wbus to rbus, wbus to the storage
node being read (cell 0), the largest wbus to a held storage node (cells 1 to 15) and the largest
storage node to rbus, which carries a write that lands during a read.
"""

import os
import sys
from collections import defaultdict


def capacitors(text, cell="cell_row"):
    """Capacitance between each pair of nets inside one subcircuit, in F."""
    farads, inside, found = defaultdict(float), False, False
    for line in text.splitlines():
        words = line.lower().split()
        if not words:
            continue
        if words[0] == ".subckt":
            inside = len(words) > 1 and words[1] == cell
            found |= inside
        elif words[0] == ".ends":
            inside = False
        elif inside and words[0].startswith("c"):
            try:
                farads[frozenset(words[1:3])] += float(words[3])
            except (IndexError, ValueError):
                raise ValueError(f"garbled capacitor line: {line!r}") from None
    if not found:
        raise ValueError(f"no .subckt {cell}")
    if not farads:
        raise ValueError(f"{cell} has no capacitors, so it was not extracted")
    return farads


def couplings(text):
    farads = capacitors(text)

    def femto(a, b):
        return farads[frozenset((a, b))] * 1e15

    nodes = [f"xc{cell}_sn" for cell in range(16)]
    missing = [net for net in nodes if not any(net in pair for pair in farads)]
    if missing:
        raise ValueError(f"no capacitor on the storage node {', '.join(missing)}")
    return {"wbus_rbus_ff": femto("wbus", "rbus"),
            "wbus_sn_read_ff": femto("wbus", nodes[0]),
            "wbus_sn_held_ff": max(femto("wbus", net) for net in nodes[1:]),
            "rbus_sn_ff": max(femto("rbus", net) for net in nodes)}


def main():
    try:
        with open(os.environ["SIGNOFF_NETLIST"]) as netlist:
            figures = couplings(netlist.read())
    except (KeyError, OSError, ValueError) as error:
        sys.exit(f"coupling_caps.py: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    main()

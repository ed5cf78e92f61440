"""Post script of the coupling bench: the extracted couplings of the write bus, in fF.

Reads cell_row's capacitors from $SIGNOFF_NETLIST and prints wbus to rbus, wbus to the storage
node being read (cell 0) and the largest wbus to a held storage node (cells 1 to 15).
"""

import os
from collections import defaultdict

farads, inside = defaultdict(float), False
for line in open(os.environ["SIGNOFF_NETLIST"]):
    words = line.lower().split()
    if words[:1] == [".subckt"]:
        inside = words[1] == "cell_row"
    elif words[:1] == [".ends"]:
        inside = False
    elif inside and words[0].startswith("c") and len(words) >= 4:
        farads[frozenset(words[1:3])] += float(words[3])


def femto(a, b):
    return farads[frozenset((a, b))] * 1e15


print(f"wbus_rbus_ff = {femto('wbus', 'rbus'):.4g}")
print(f"wbus_sn_read_ff = {femto('wbus', 'xc0_sn'):.4g}")
print(f"wbus_sn_held_ff = {max(femto('wbus', f'xc{k}_sn') for k in range(1, 16)):.4g}")

"""Magic's extraction of cell_row, with both diffusions of each MOS whose source and drain share a net.

Magic reports such a device (XMj, whose two 7 x 10 um diffusions both sit on sn) with one diffusion
and fills in the other from the net's contact area: 20.7 um2 and 147 um in place of 70 um2 and 34 um,
which leaves the compensating junction 30% short. cell_row.py draws both diffusions of every such
device alike, so the one that Magic measured stands for both.

usage: junctions.py MAGIC_NETLIST OUT
"""

import re
import sys
from pathlib import Path

source, target = sys.argv[1], Path(sys.argv[2])
lines = []
for line in open(source).read().splitlines():
    words = line.split()
    if len(words) > 6 and words[0][0] in "Xx" and re.fullmatch(r"sg13_hv_[np]mos", words[5]) and words[1] == words[3]:
        values = dict(word.split("=", 1) for word in words[6:])
        values["as"], values["ps"] = values["ad"], values["pd"]
        line = " ".join(words[:6] + [f"{key}={value}" for key, value in values.items()])
    lines.append(line)
lines[0] += ", each source and drain on one net given both diffusions"
target.parent.mkdir(parents=True, exist_ok=True)
target.write_text("\n".join(lines) + "\n")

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

MOS = re.compile(r"sg13_hv_[np]mos")


def both_diffusions(text):
    """The netlist with as and ps of every MOS whose drain and source share a net set to its ad and pd."""
    lines, devices = [], 0
    for line in text.splitlines():
        words = line.split()
        if len(words) > 5 and words[0][0] in "Xx" and MOS.fullmatch(words[5]):
            devices += 1
            if words[1] == words[3]:
                try:
                    values = dict(word.split("=", 1) for word in words[6:])
                    values["as"], values["ps"] = values["ad"], values["pd"]
                except (KeyError, ValueError):
                    raise ValueError(f"garbled device line: {line!r}") from None
                line = " ".join(words[:6] + [f"{key}={value}" for key, value in values.items()])
        lines.append(line)
    if not devices or not any(line.lower().startswith(".subckt") for line in lines):
        raise ValueError("no .subckt with MOS devices, so not an extracted netlist")
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) != 3:
        sys.exit(__doc__.strip().splitlines()[-1])
    source, target = Path(argv[1]), Path(argv[2])
    try:
        text = both_diffusions(source.read_text())
    except (OSError, ValueError) as error:
        sys.exit(f"junctions.py: {error}")
    first, rest = text.split("\n", 1)
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(first + ", each source and drain on one net given both diffusions\n" + rest)


if __name__ == "__main__":
    main(sys.argv)

#!/usr/bin/env python3
"""Worst terminal voltages of each device class, from the netlist and waveforms that ngspice wrote."""

import math
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from measure import MeasureError  # noqa: E402

# leaf models of the kit's MOS subcircuits
CLASSES = {
    "sg13g2_hv_nmos_psp": "hv_nmos",
    "sg13g2_hv_nmos_psp_rf": "hv_nmos",
    "sg13g2_hv_pmos_psp": "hv_pmos",
    "sg13g2_hv_pmos_psp_rf": "hv_pmos",
    "sg13g2_lv_nmos_psp": "lv_nmos",
    "sg13g2_lv_nmos_psp_rf": "lv_nmos",
    "sg13g2_lv_pmos_psp": "lv_pmos",
    "sg13g2_lv_pmos_psp_rf": "lv_pmos",
}
ORDER = ["hv_nmos", "hv_pmos", "lv_nmos", "lv_pmos"]
POLARITY = {"hv_nmos": "nmos", "lv_nmos": "nmos", "hv_pmos": "pmos", "lv_pmos": "pmos"}

# The HV gate rating holds from these lengths up (SG13G2 Process Specification, sections 2.4
# and 2.5), so shorter HV devices are also reported on their own.
RATED_LENGTH = {"hv_nmos": 0.6e-6, "hv_pmos": 0.5e-6}

PAIRS = {
    "vgs": [("gate", "source")],
    "vgd": [("gate", "drain")],
    "vds": [("drain", "source")],
    "junction": [("drain", "bulk"), ("source", "bulk")],
}
# forward bias of each diffusion against its bulk, so a positive value injects
FORWARD = {"nmos": [("bulk", "drain"), ("bulk", "source")],
           "pmos": [("drain", "bulk"), ("source", "bulk")]}

# The deck runs its shifters twice, and every top-level instance of the second set ends in
# _ramp. Both sets must be there.
SHIFTER = "level_shifter"
EDGES = [("_ramp", "0.5 ns edge"), ("", "buffer edge")]

NUMBERED = re.compile(r"^\s*\d+\s*:\s?(.*)$")
GROUND = ("0", "gnd")


class Device:
    def __init__(self, name, kind, drain, gate, source, bulk, length):
        self.name, self.kind, self.length = name, kind, length
        self.drain, self.gate, self.source, self.bulk = drain, gate, source, bulk

    @property
    def groups(self):
        short = self.length < RATED_LENGTH.get(self.kind, 0) * (1 - 1e-6)
        return [self.kind, self.kind + "_short"] if short else [self.kind]


def edge(name):
    """The input edge of an instance, or of a device below it, by the top-level instance's name."""
    parts = name.lower().split(".")
    instance = parts[1] if len(parts) > 2 else parts[0]
    return next(label for suffix, label in EDGES if instance.endswith(suffix))


def both_edges(instances):
    """Fails unless shifters run at every edge."""
    found = {edge(name) for name, kind in instances.items() if kind == SHIFTER}
    missing = [label for _, label in EDGES if label not in found]
    if missing:
        raise MeasureError(f"no {SHIFTER} instance at the {', '.join(missing)}")


def listing(text, what):
    """Lines of an ngspice listing without their source line numbers."""
    lines = [match.group(1).strip() for match in map(NUMBERED.match, text.splitlines()) if match]
    if not lines:
        raise MeasureError(f"{what}: no numbered lines, so not an ngspice listing")
    return lines


def project_cells(folder=ROOT / "spice"):
    names = set()
    for path in sorted(Path(folder).glob("*.spice")):
        names.update(match.group(1).lower() for match in
                     re.finditer(r"^\.subckt\s+(\S+)", path.read_text(), re.M | re.I))
    if not names:
        raise MeasureError(f"no subcircuits in {folder}")
    return names


def blocks(logical_text, cells):
    """Top-level instances of the project's own cells, by name, from ngspice's logical listing."""
    ports, top, depth = {}, [], 0
    for line in listing(logical_text, "logical listing"):
        words = line.lower().split()
        if not words:
            continue
        if words[0] == ".subckt" and len(words) > 1:
            depth += 1
            ports[words[1]] = [word for word in words[2:] if "=" not in word and word != "params:"]
        elif words[0] == ".ends":
            depth -= 1
        elif depth == 0 and words[0].startswith("x"):
            top.append(words)
    if depth != 0:
        raise MeasureError("logical listing: .subckt and .ends do not pair up")

    # numparam turns instance parameters into bare values after the name, so the
    # subcircuit is the word whose port count matches its place in the line
    found = {}
    for words in top:
        kind = next((words[index] for index in range(1, len(words))
                     if words[index] in ports and len(ports[words[index]]) == index - 1), None)
        if kind is None:
            raise MeasureError(f"logical listing: no subcircuit fits instance {words[0]}")
        if kind in cells:
            found[words[0]] = kind
    if not found:
        raise MeasureError("logical listing: no project cell is instantiated at the top level")
    return found


def devices(expanded_text, instances):
    """Every kit MOS below a project instance, with its terminal nodes, from the expanded listing."""
    found = []
    for line in listing(expanded_text, "expanded listing"):
        words = line.lower().split()
        if not words or words[0][:2] not in ("n.", "m.") or words[0].count(".") < 2:
            continue
        if words[0].split(".")[1] not in instances:
            continue

        # below a subcircuit the model is named path:model, and no node name holds a colon
        place = next((index for index, word in enumerate(words[1:], start=1) if ":" in word), None)
        if place is None or any("=" in word for word in words[1:place + 1]):
            raise MeasureError(f"expanded listing: garbled device line {line[:80]!r}")
        model = words[place].rsplit(":", 1)[-1]
        if model not in CLASSES:
            if "mos" in model:
                raise MeasureError(f"expanded listing: no class for model {model} of {words[0]}")
            continue
        if place != 5:
            raise MeasureError(f"expanded listing: {words[0]} has {place - 1} terminals, not 4")
        length = re.search(r"(?:^|\s)l=\s*([-+0-9.e]+)(?:\s|$)", line.lower())
        if length is None:
            raise MeasureError(f"expanded listing: no length on {words[0]}")
        found.append(Device(words[0], CLASSES[model], *words[1:5], float(length.group(1))))

    empty = sorted(set(instances) - {device.name.split(".")[1] for device in found})
    if empty:
        raise MeasureError(f"expanded listing: no MOS found below {', '.join(empty)}")
    return found


def waveforms(raw_text):
    """Time and node voltages of an ngspice ascii raw file with one real plot."""
    head, separator, body = raw_text.partition("\nValues:\n")
    if not separator:
        raise MeasureError("raw file: no 'Values:' section, so binary or cut short")
    fields, names, in_variables = {}, [], False
    for line in head.splitlines():
        if in_variables:
            words = line.split()
            if len(words) != 3 or words[0] != str(len(names)):
                raise MeasureError(f"raw file: garbled variable line {line!r}")
            names.append(words[1].lower())
        elif line.startswith("Variables:"):
            in_variables = True
        elif ":" in line:
            key, value = line.split(":", 1)
            fields[key.strip()] = value.strip()
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        raise MeasureError("raw file: no variable or point count") from None
    if fields.get("Flags") != "real":
        raise MeasureError(f"raw file: flags {fields.get('Flags')!r}, expected real")
    if len(names) != count or count < 2 or names[0] != "time":
        raise MeasureError("raw file: the variable list does not match its count")

    words = body.split()
    if len(words) != points * (count + 1):
        raise MeasureError(f"raw file: {len(words)} numbers, expected {points * (count + 1)}")
    try:
        numbers = [float(word) for word in words]
    except ValueError as error:
        raise MeasureError(f"raw file: {error}") from None
    if not all(math.isfinite(number) for number in numbers):
        raise MeasureError("raw file: a value is not finite")
    if numbers[::count + 1] != [float(point) for point in range(points)]:
        raise MeasureError("raw file: points are out of order")

    waves = {"time": numbers[1::count + 1]}
    for index, name in enumerate(names[1:], start=2):
        match = re.fullmatch(r"v\((.+)\)", name)
        if match:
            waves[match.group(1)] = numbers[index::count + 1]
    if any(later <= earlier for earlier, later in zip(waves["time"], waves["time"][1:])):
        raise MeasureError("raw file: time does not rise")
    return waves


def node_wave(waves, node):
    if node in GROUND:
        return [0.0] * len(waves["time"])
    if node not in waves:
        raise MeasureError(f"raw file: node {node} was not saved")
    return waves[node]


def worst(found, waves):
    """Worst absolute voltage of each terminal pair in each group, and worst forward bias of each
    polarity, with its device and time."""
    result = {}

    def keep(key, values, device):
        index = max(range(len(values)), key=values.__getitem__)
        if key not in result or values[index] > result[key][0]:
            result[key] = (values[index], device.name, waves["time"][index])

    for device in found:
        nodes = {terminal: node_wave(waves, getattr(device, terminal))
                 for terminal in ("drain", "gate", "source", "bulk")}
        for pair, terminals in PAIRS.items():
            for first, second in terminals:
                values = [abs(a - b) for a, b in zip(nodes[first], nodes[second])]
                for group in device.groups:
                    keep((group, pair), values, device)
        polarity = POLARITY[device.kind]
        for first, second in FORWARD[polarity]:
            keep((polarity, "forward"), [a - b for a, b in zip(nodes[first], nodes[second])], device)
    return result


def figures(found, waves):
    """Figures as (name, value, device, time), device and time None where they don't apply."""
    result = worst(found, waves)
    missing = [kind for kind in ORDER if (kind, "vgs") not in result]
    if missing:
        raise MeasureError(f"no device of class {', '.join(missing)}")
    lines = []
    for group in ORDER + [kind + "_short" for kind in ORDER]:
        if (group, "vgs") not in result:
            continue
        if group.endswith("_short"):
            count = sum(1 for device in found if group in device.groups)
            lines.append((f"{group}_devices", count, None, None))
        for pair in PAIRS:
            value, name, moment = result[(group, pair)]
            lines.append((f"{group}_{pair}_v", value, name, moment))
    lines.append(("junction_v", max(result[(kind, "junction")][0] for kind in ORDER), None, None))
    for polarity in ("nmos", "pmos"):
        value, name, moment = result[(polarity, "forward")]
        lines.append((f"{polarity}_junction_forward_v", value, name, moment))
    return lines


def main(argv):
    if len(argv) != 1:
        sys.exit("usage: stress.py, reading stress.deck, stress.net and stress.raw in $SIGNOFF_DIR")
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        instances = blocks((folder / "stress.deck").read_text(), project_cells())
        both_edges(instances)
        found = devices((folder / "stress.net").read_text(), instances)
        waves = waveforms((folder / "stress.raw").read_text())
        lines = figures(found, waves)
    except (OSError, MeasureError) as error:
        sys.exit(f"stress: {error}")
    print(f"stress: {len(found)} devices below {len(instances)} project instances, "
          f"{len(waves['time'])} time points")
    for name, value, device, moment in lines:
        if device is None:
            print(f"{name} = {value:.6g}")
        else:
            print(f"{name} = {value:.4f}    # {device} at {moment * 1e9:.2f} ns, {edge(device)}")


if __name__ == "__main__":
    main(sys.argv)

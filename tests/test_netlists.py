import re
import unittest
from pathlib import Path

from sizing import kit

ROOT = Path(__file__).resolve().parent.parent
# ngspice reads a node named like a .param as the parameter once it sits this far into a long line
SAFE_COLUMN = 300


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.strip())
    return lines


def late_parameter_nodes(text, names):
    found = []
    for line in logical_lines(text):
        if line.startswith(("*", ".param", ".control")):
            continue
        line = re.sub(r"\{[^}]*\}", lambda found: "_" * len(found.group()), line)
        for match in re.finditer(r"[^\s()=]+", line):
            if match.group().lower() in names and match.start() > SAFE_COLUMN:
                found.append(line[:40])
    return found


def parameter_names():
    names = {"vdd"}
    for corner in kit.corners().values():
        names.update(key.lower() for key in corner.get("params", {}))
    return names


class Netlists(unittest.TestCase):
    def test_known_late_node(self):
        ports = " ".join(f"p{index}" for index in range(100))
        self.assertTrue(late_parameter_nodes(f"X1 {ports} vddl inner\n", {"vddl"}))
        self.assertFalse(late_parameter_nodes(f"X1 vddl {ports} inner\n", {"vddl"}))
        self.assertFalse(late_parameter_nodes(f"V1 {ports} {{vddl}}\n", {"vddl"}))

    def test_continuation_joins(self):
        ports = "\n".join("+ " + " ".join(f"p{row}_{index}" for index in range(20)) for row in range(5))
        self.assertTrue(late_parameter_nodes(f".subckt row\n{ports}\n+ vddl\n", {"vddl"}))

    def test_project_netlists(self):
        names = parameter_names()
        self.assertIn("vddl", names)
        for path in sorted((ROOT / "spice").glob("*.spice")) + sorted((ROOT / "benches").glob("*.sp*")):
            with self.subTest(path=path.name):
                self.assertEqual(late_parameter_nodes(path.read_text(), names), [])


if __name__ == "__main__":
    unittest.main()

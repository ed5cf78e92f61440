import unittest

from benches import coupling_caps
from layout import junctions

MAGIC = """* cell_row, extracted
.subckt cell_row wbus rbus vss
X0 xc0_sn vss xc0_sn vss sg13_hv_nmos ad=70p pd=34u as=20.7p ps=147u w=10u l=0.6u pre_layout=0
X1 rbus rsw0 xc0_sn vss sg13_hv_nmos ad=0.68p pd=4.68u as=0.5p ps=3u w=2u l=0.6u pre_layout=0
C0 wbus rbus 2e-16
C1 xc0_sn wbus 3e-16
C2 wbus xc0_sn 4e-17
C3 wbus xc5_sn 5e-16
C4 wbus xc9_sn 7e-16
C5 rbus xc3_sn 2.5e-16
C6 xc12_sn rbus 4e-16
C7 rbus xc12_sn 1e-17
""" + "".join(f"C{100 + cell} xc{cell}_sn vss 1.78e-14\n" for cell in range(16)) + """.ends
"""


class Junctions(unittest.TestCase):
    def test_shared_net_gets_both_diffusions(self):
        line = junctions.both_diffusions(MAGIC).splitlines()[2]
        self.assertIn("as=70p", line)
        self.assertIn("ps=34u", line)
        self.assertIn("ad=70p", line)

    def test_other_devices_unchanged(self):
        self.assertEqual(junctions.both_diffusions(MAGIC).splitlines()[3], MAGIC.splitlines()[3])

    def test_garbled(self):
        for text in ("", MAGIC.replace("ad=70p pd=34u ", ""), MAGIC.replace(".subckt", "*")):
            with self.assertRaises(ValueError):
                junctions.both_diffusions(text)


class Couplings(unittest.TestCase):
    def test_known_couplings(self):
        figures = coupling_caps.couplings(MAGIC)
        self.assertAlmostEqual(figures["wbus_rbus_ff"], 0.2, places=6)
        # both orders of a pair add up
        self.assertAlmostEqual(figures["wbus_sn_read_ff"], 0.34, places=6)

    def test_worst_held_node_either_order(self):
        self.assertAlmostEqual(coupling_caps.couplings(MAGIC)["wbus_sn_held_ff"], 0.7, places=6)
        swapped = MAGIC.replace("xc5_sn 5e-16", "xc5_sn 9e-16")
        self.assertAlmostEqual(coupling_caps.couplings(swapped)["wbus_sn_held_ff"], 0.9, places=6)

    def test_worst_read_bus_node_either_order(self):
        self.assertAlmostEqual(coupling_caps.couplings(MAGIC)["rbus_sn_ff"], 0.41, places=6)
        swapped = MAGIC.replace("xc3_sn 2.5e-16", "xc3_sn 6e-16")
        self.assertAlmostEqual(coupling_caps.couplings(swapped)["rbus_sn_ff"], 0.6, places=6)

    def test_missing_or_garbled(self):
        for text in ("", MAGIC.replace("cell_row", "other_row"),
                     "\n".join(line for line in MAGIC.splitlines() if not line.startswith("C")),
                     MAGIC.replace("7e-16", "seven"),
                     MAGIC.replace("xc15_sn vss", "xc15_gate vss")):
            with self.assertRaises(ValueError):
                coupling_caps.couplings(text)


if __name__ == "__main__":
    unittest.main()

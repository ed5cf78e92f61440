import unittest

from measure import MeasureError
from model.records import pedestal_table

HOLDS = [100.0, 200.0, 500.0, 1000.0, 2000.0, 5000.0, 10000.0]


def reads(droop_v_per_us=1e-6, pedestal_v=0.01, gain=-0.8, skip=None):
    """Rows of a pedestal run whose cells droop linearly, cell 3 twice as fast as the rest."""
    found = []
    for cell in range(16):
        rate = droop_v_per_us * (2 if cell == 3 else 1)
        for hold in HOLDS:
            held = 2.6 + pedestal_v - rate * hold / 1000
            found.append([cell, hold, 2.6, pedestal_v, 2.4 + gain * (held - 1.6)])
        found.append([cell, 100.0, 1.6, pedestal_v, 2.4 + gain * (1.6 + pedestal_v - rate * 0.1 - 1.6)])
    return [row for index, row in enumerate(found) if index != skip]


class PedestalTable(unittest.TestCase):
    def test_known_droop_and_pedestal(self):
        table = pedestal_table(reads(), "tt")
        self.assertAlmostEqual(table[0]["pedestal_mv"], 10.0, places=9)
        # 1 uV/us over 9.9 us beyond the first read, scaled by the cell's gain over 1 V
        self.assertAlmostEqual(table[0]["droop_mv"][10000.0], 9.9e-3, places=6)
        self.assertAlmostEqual(table[3]["droop_mv"][10000.0], 2 * 9.9e-3, places=6)
        self.assertAlmostEqual(table[0]["droop_mv"][100.0], 0.0, places=12)

    def test_sign_follows_the_droop(self):
        table = pedestal_table(reads(droop_v_per_us=-1e-6), "tt")
        self.assertLess(table[5]["droop_mv"][10000.0], 0)

    def test_missing_read_fails(self):
        with self.assertRaises(MeasureError):
            pedestal_table(reads(skip=17), "tt")


if __name__ == "__main__":
    unittest.main()

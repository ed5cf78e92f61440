import tempfile
import unittest
from pathlib import Path

from sizing import kit
from sizing.cv_table import charge_inl, junction


class ChargeInl(unittest.TestCase):
    volts = [1.6 + index / 100 for index in range(101)]

    def test_constant_capacitance_is_linear(self):
        self.assertAlmostEqual(charge_inl(self.volts, [5e-13] * 101), 0, places=9)

    def test_rising_capacitance(self):
        # C = C0 (1 + a (V - 1.6)) gives Q = C0 (u + a u^2 / 2), so INL = (a / 2) / 6 / (1 + a / 2)
        farads = [5e-13 * (1 + 0.04 * (volt - 1.6)) for volt in self.volts]
        self.assertAlmostEqual(charge_inl(self.volts, farads), 100 * 0.02 / 6 / 1.02, delta=0.005)

    def test_falling_capacitance(self):
        farads = [5e-13 * (1 - 0.04 * (volt - 1.6)) for volt in self.volts]
        self.assertAlmostEqual(charge_inl(self.volts, farads), 100 * 0.02 / 6 / 0.98, delta=0.005)


class Junction(unittest.TestCase):
    def test_geometry(self):
        self.assertEqual(junction(7), "w=10u l=0.6u as=70p ad=70p ps=34u pd=34u")


class Columns(unittest.TestCase):
    def test_read(self):
        table = kit.read_columns("vnode cg\n1.6 5e-13\n1.7 5.1e-13\n")
        self.assertEqual(table["cg"], [5e-13, 5.1e-13])

    def test_garbled(self):
        for text in ("", "vnode cg\n", "vnode cg\n1.6 abc\n", "vnode cg\n1.6\n"):
            with self.assertRaises(kit.SpiceError):
                kit.read_columns(text)


class Corners(unittest.TestCase):
    def test_locked_corners(self):
        corners = kit.corners()
        self.assertEqual(sorted(corners), ["ff_hot", "fs_hot", "sf_cold", "ss_cold", "tt"])
        self.assertIn("mos_ss", kit.header(corners["ss_cold"]))
        self.assertIn("res_wcs", kit.header(corners["ss_cold"]))
        self.assertIn("dio_tt", kit.header(corners["sf_cold"]))

    def test_missing_corners(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder, "empty.toml")
            path.write_text('kind = "models"\n')
            with self.assertRaises(kit.SpiceError):
                kit.corners(path)

    def test_wrong_kit_root(self):
        with tempfile.TemporaryDirectory() as folder:
            saved = kit.os.environ.get("PDK_ROOT")
            kit.os.environ["PDK_ROOT"] = str(Path(folder, "nokit"))
            try:
                with self.assertRaises(kit.SpiceError):
                    kit.pdk_root()
            finally:
                kit.os.environ["PDK_ROOT"] = saved


if __name__ == "__main__":
    unittest.main()

import math
import unittest

from measure import MeasureError
from model import parameters
from model.decks import CELLS, FULL_LEVELS, HOLD_S, LEVELS


def store_log(cap_f=550e-15, injection_fc=2.0, pedestal_mv=-0.8, scale=None):
    """A storage log of cells holding level + pedestal, each read moving C times the held step."""
    scale = scale or {}
    lines = []

    def line(cell, level):
        held = level + pedestal_mv / 1000
        charge_fc = injection_fc + scale.get(cell, 1.0) * cap_f * (held - 1.6) * 1e15
        lines.append(f"store {cell} {level} {held:.9f} {pedestal_mv * 1000:.6g} {charge_fc:.9f}")

    for level in LEVELS:
        line(0, level)
    for level in FULL_LEVELS:
        for cell in range(CELLS):
            line(cell, level)
    return "\n".join(lines)


def hold_log(droop_uv=0.5):
    return "\n".join(f"hold {cell} 2.61 {droop_uv} 1.6 {droop_uv / 2}" for cell in range(CELLS))


def amp_log(cf=650e-15, gains=(1e4, 1e4, 1e4, 1e4), tau_ns=1.0, follower=(2.4, 0.99, 0.01)):
    lines = ["amp_rest 1.631 1.6003"]
    for cycle in range(5):
        charge = 140e-15 * cycle
        gain = gains[cycle - 1] if cycle else 1e4
        aout_step = -charge / (cf * (1 + 1 / gain))
        rbus_step = -aout_step / gain
        aout = 1.631 + aout_step
        swing = aout - 1.6
        out = follower[0] + follower[1] * swing + follower[2] * swing ** 2
        lines.append(f"amp_read {140 * cycle} {aout:.9f} {out:.9f} {aout_step * 1e6:.9f} {rbus_step * 1e6:.9f}")
    full_uv = 1e6 * 560e-15 / (cf * (1 + 1 / gains[-1]))
    lines.append(f"amp_settle {full_uv * math.exp(-5 / tau_ns):.9f} -100 0.1")
    return "\n".join(lines)


DRIVER_LOG = """driver_offset 1.6 -104.2
driver_offset 2.1 -97.5
driver_offset 2.6 -146.3
driver_residue fall 999958 -65.0
driver_residue rise 999977 50.0"""


class ReadGain(unittest.TestCase):
    def test_slope_of_a_known_line(self):
        text = "\n".join(f"channel_read {cell} {level} {2.4 - 0.8 * (level - 1.6):.9f}"
                         for cell, level in enumerate((2.5, 1.7, 2.1)))
        self.assertAlmostEqual(parameters.read_gain(text, "channel_read"), -0.8, places=9)

    def test_error_in_both_orders(self):
        self.assertAlmostEqual(parameters.gain_error_pct(0.84, 0.80), 5.0, places=9)
        self.assertAlmostEqual(parameters.gain_error_pct(0.80, 0.84), 100 * 0.04 / 0.84, places=9)
        self.assertAlmostEqual(parameters.gain_error_pct(-0.84, -0.80), 5.0, places=9)

    def test_zero_or_missing_fails(self):
        with self.assertRaises(MeasureError):
            parameters.gain_error_pct(0.8, 0.0)
        with self.assertRaises(MeasureError):
            parameters.read_gain("channel_read 0 2.5 1.66\n", "channel_read")
        with self.assertRaises(MeasureError):
            parameters.read_gain("channel_read 0 2.5\nchannel_read 1 1.7 2.3\n", "channel_read")
        with self.assertRaises(MeasureError):
            parameters.read_gain("", "channel_read")


class Amplifier(unittest.TestCase):
    def test_known_amplifier(self):
        values = parameters.amplifier(amp_log())
        self.assertAlmostEqual(values["feedback_cap_f"] / 650e-15, 1.0, places=6)
        self.assertAlmostEqual(values["gain"] / 1e4, 1.0, places=3)
        self.assertAlmostEqual(values["tau_ns"], 1.0, places=6)
        self.assertAlmostEqual(values["aout_reset_offset_v"], 0.031, places=9)
        for fitted, known in zip(values["follower"], (2.4, 0.99, 0.01)):
            self.assertAlmostEqual(fitted, known, places=6)

    def test_lowest_gain_in_both_orders(self):
        for gains in ((1e4, 2e4, 2e4, 2e4), (2e4, 2e4, 2e4, 1e4)):
            self.assertAlmostEqual(parameters.amplifier(amp_log(gains=gains))["gain"] / 1e4, 1.0, places=3)

    def test_missing_or_wrong_input_fails(self):
        text = amp_log()
        for broken in (text.replace("amp_rest 1.631 1.6003\n", ""),
                       text.replace("amp_settle", "amp_settled"),
                       text.replace(text.splitlines()[-1], "amp_settle 0 0 0"),
                       text.replace("amp_read 560", "amp_read 560 x"),
                       "\n".join(text.splitlines()[:-2] + text.splitlines()[-1:])):
            with self.assertRaises(MeasureError):
                parameters.amplifier(broken)

    def test_rbus_moving_with_aout_fails(self):
        lines = amp_log().splitlines()
        words = lines[3].split()
        words[5] = str(-float(words[5]))
        lines[3] = " ".join(words)
        with self.assertRaises(MeasureError):
            parameters.amplifier("\n".join(lines))


class Driver(unittest.TestCase):
    def test_offsets_and_signed_residue(self):
        values = parameters.driver(DRIVER_LOG)
        self.assertAlmostEqual(values["offset_v"][2.6], -146.3e-6, places=12)
        self.assertAlmostEqual(values["residue_fall"], -65.0 / 999958, places=12)
        self.assertAlmostEqual(values["residue_rise"], -50.0 / 999977, places=12)

    def test_missing_step_fails(self):
        with self.assertRaises(MeasureError):
            parameters.driver(DRIVER_LOG.replace("driver_residue rise 999977 50.0", ""))
        with self.assertRaises(MeasureError):
            parameters.driver(DRIVER_LOG.replace("999958", "1000"))


class Storage(unittest.TestCase):
    def test_known_capacitance_and_leakage(self):
        values = parameters.storage(store_log(scale={5: 1.1}), hold_log())
        for cap in values["cap_f"]:
            self.assertAlmostEqual(cap / 550e-15, 1.0, places=5)
        self.assertAlmostEqual(values["scale"][5], 1.1, places=5)
        self.assertAlmostEqual(values["scale"][4], 1.0, places=5)
        self.assertAlmostEqual(values["pedestal_v"][3][1], -0.8e-3, places=9)
        self.assertAlmostEqual(values["injection_c"][0] / 2e-15, 1.0, places=3)
        self.assertAlmostEqual(values["leakage_a"][0][1] / (550e-15 * 0.5e-6 / HOLD_S), 1.0, places=5)
        self.assertAlmostEqual(values["leakage_a"][0][0] / (550e-15 * 0.25e-6 / HOLD_S), 1.0, places=5)

    def test_missing_cell_or_wrong_sign_fails(self):
        text = store_log()
        with self.assertRaises(MeasureError):
            parameters.storage("\n".join(text.splitlines()[:-1]), hold_log())
        with self.assertRaises(MeasureError):
            parameters.storage(text, "\n".join(hold_log().splitlines()[1:]))
        with self.assertRaises(MeasureError):
            parameters.storage(store_log(cap_f=-550e-15), hold_log())
        with self.assertRaises(MeasureError):
            parameters.storage(text.replace("store 0 1.5", "store 0 1.5 nan"), hold_log())


class Include(unittest.TestCase):
    def test_first_line_says_generated(self):
        values = {"storage": parameters.storage(store_log(), hold_log()), "driver": parameters.driver(DRIVER_LOG),
                  "amplifier": parameters.amplifier(amp_log())}
        text = parameters.include(values, "tt", "a test")
        self.assertTrue(text.startswith("// Generated by model/bench.py"))
        self.assertIn("localparam real FEEDBACK_CAP_F = 6.500000e-13;", text)


if __name__ == "__main__":
    unittest.main()

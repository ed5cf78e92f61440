import unittest
from pathlib import Path

from benches import post
from measure import MeasureError

ORDER = [7, 15, 2, 11, 0, 9, 13, 4, 14, 6, 1, 10, 3, 12, 5, 8]


def pipeline_log(error_at=None, error=0.0, bow=0.0):
    lines = ["level and read of each cell"]
    for cell, index in enumerate(ORDER):
        level = round(1.6 + index / 15, 4)
        shift = error if index == error_at else 0.0
        shift += bow * (level - 1.6) * (2.6 - level)
        lines.append(f"sample {cell} {level:.4f} {1.6 - 0.8 * (level - 1.6 + shift):.6f}")
    return "\n".join(lines) + "\n"


class Pipeline(unittest.TestCase):
    def test_clean(self):
        figures = post.pipeline(pipeline_log())
        self.assertLess(figures["worst_error_mv"], 0.01)
        self.assertLess(figures["inl_pct"], 0.001)

    def test_one_cell_off_by_4_mv(self):
        figures = post.pipeline(pipeline_log(error_at=9, error=0.004))
        self.assertAlmostEqual(figures["worst_error_mv"], 4.0, delta=0.01)

    def test_negative_error(self):
        figures = post.pipeline(pipeline_log(error_at=3, error=-0.004))
        self.assertAlmostEqual(figures["worst_error_mv"], 4.0, delta=0.01)

    def test_bow(self):
        # a 10 mV bow at mid-range against a best line: 2/3 of it at the middle, 1/3 at the ends
        figures = post.pipeline(pipeline_log(bow=0.04))
        self.assertAlmostEqual(figures["worst_error_mv"], 10.0, delta=0.1)
        self.assertGreater(figures["inl_pct"], 0.5)
        self.assertLess(figures["inl_pct"], 0.7)

    def test_missing_cell(self):
        text = "\n".join(pipeline_log().splitlines()[:-1])
        with self.assertRaises(MeasureError):
            post.pipeline(text)

    def test_garbled(self):
        for text in ("", pipeline_log().replace("sample 5 ", "sample 5 x "),
                     pipeline_log().replace("sample 5", "sample")):
            with self.assertRaises(MeasureError):
                post.pipeline(text)


def power_log(held=(1.6, 2.6, 1.6), cells=(1, 2, 3)):
    """Cell k is written 2.6 V or 1.6 V by the square and reads what it holds, held[k]."""
    lines = ["cell, level and read"]
    for cell, value in zip(cells, held):
        level = 2.6 if cell % 2 == 0 else 1.6
        lines.append(f"sample {cell} {level} {1.6 - 0.8 * (value - 1.6):.6f}")
    return "\n".join(lines) + "\n"


class Power(unittest.TestCase):
    def test_clean(self):
        self.assertLess(post.power(power_log())["read_error_mv"], 0.01)

    def test_neighbour_read(self):
        error = post.power(power_log(held=(1.6, 2.6, 2.6)))["read_error_mv"]
        self.assertAlmostEqual(error, 1000.0, delta=0.1)

    def test_one_cell_off_by_3_mv(self):
        for shift in (0.003, -0.003):
            error = post.power(power_log(held=(1.6, 2.6, 1.6 + shift)))["read_error_mv"]
            self.assertAlmostEqual(error, 3.0, delta=0.01)

    def test_low_cell_off_by_3_mv(self):
        # cell 1 sets the offset, so its error shows on cell 3
        error = post.power(power_log(held=(1.603, 2.6, 1.6)))["read_error_mv"]
        self.assertAlmostEqual(error, 3.0, delta=0.01)

    def test_cells_out_of_order(self):
        with self.assertRaises(MeasureError):
            post.power(power_log(cells=(2, 1, 3)))

    def test_missing_or_garbled(self):
        for text in ("", "\n".join(power_log().splitlines()[:-1]),
                     power_log().replace("sample 2 ", "sample 2 x "), power_log().replace("sample 2", "sample")):
            with self.assertRaises(MeasureError):
                post.power(text)


def pedestal_log(offsets, gain=0.8):
    """Cell k reads 1 V * gain below its baseline, shifted by offsets[k] of written level."""
    lines = []
    for cell, offset in enumerate(offsets):
        step_mv = 1000 * gain * 1.0
        offset_uv = -1e6 * gain * (offset - offsets[0])
        lines.append(f"sample {cell} 2.6 {step_mv:.6g} {offset_uv:.6g}")
    return "\n".join(lines) + "\n"


class Pedestal(unittest.TestCase):
    def test_known_sigma(self):
        offsets = [0.002 if cell % 2 else -0.002 for cell in range(16)]
        figures = post.pedestal(pedestal_log(offsets))
        # sample sigma of +-2 mV over 16 cells
        self.assertAlmostEqual(figures["sigma_mv"], 2.0 * (16 / 15) ** 0.5, delta=0.001)
        self.assertAlmostEqual(figures["gain"], 0.8, delta=0.0001)

    def test_referred_by_gain(self):
        offsets = [0.002 if cell % 2 else -0.002 for cell in range(16)]
        figures = post.pedestal(pedestal_log(offsets, gain=0.4))
        self.assertAlmostEqual(figures["sigma_mv"], 2.0 * (16 / 15) ** 0.5, delta=0.001)
        self.assertAlmostEqual(figures["gain"], 0.4, delta=0.0001)

    def test_microvolt_spread(self):
        offsets = [1e-6 * (cell % 2) for cell in range(16)]
        sigma_mv = post.pedestal(pedestal_log(offsets))["sigma_mv"]
        self.assertAlmostEqual(sigma_mv, 0.0005 * (16 / 15) ** 0.5, delta=0.00001)

    def test_flat_is_zero(self):
        self.assertAlmostEqual(post.pedestal(pedestal_log([0.0] * 16))["sigma_mv"], 0.0, places=6)

    def test_mixed_levels(self):
        text = pedestal_log([0.0] * 16).replace("sample 3 2.6", "sample 3 2.5")
        with self.assertRaises(MeasureError):
            post.pedestal(text)

    def test_read_that_rises(self):
        text = pedestal_log([0.0] * 16).replace(" 800 ", " -800 ")
        with self.assertRaises(MeasureError):
            post.pedestal(text)

    def test_missing(self):
        with self.assertRaises(MeasureError):
            post.pedestal("\n".join(pedestal_log([0.0] * 16).splitlines()[:15]))


def paired_log(shifts, gain=0.8, tag="sample"):
    """Level, first read and the second read minus the first in uV, for shifts of written level."""
    lines = []
    for level, shift in zip((1.6, 2.1, 2.6), shifts):
        first = 1.6 - gain * (level - 1.6)
        lines.append(f"{tag} {level} {first:.6f} {-1e6 * gain * shift:.6g}")
    return "\n".join(lines) + "\n"


def kickback_log(shifts, supply_shifts=None, gain=0.8):
    """The kickback deck's log: the logic supply pass, then the analog supply pass if it ran."""
    text = paired_log(shifts, gain)
    if supply_shifts is None:
        return text + "passes 2\n"
    return text + "passes 3\n" + paired_log(supply_shifts, gain, tag="supply")


class Paired(unittest.TestCase):
    def test_droop_known(self):
        self.assertAlmostEqual(post.droop(paired_log([0, 0.0005, 0.001]))["droop_mv"], 1.0, delta=0.0001)

    def test_gain_refers_the_shift(self):
        self.assertAlmostEqual(post.droop(paired_log([0, 0.0005, 0.001], gain=0.4))["droop_mv"], 1.0,
                               delta=0.0001)

    def test_one_microvolt(self):
        # a 1 uV droop of written level reads 0.8 uV at out and must come back as 0.001 mV
        self.assertAlmostEqual(post.droop(paired_log([0, 1e-6, 0]))["droop_mv"], 0.001, delta=1e-6)

    def test_worst_either_order(self):
        self.assertAlmostEqual(post.kickback(kickback_log([0.0003, -0.0007, 0]))["shift_mv"], 0.7,
                               delta=0.0001)
        self.assertAlmostEqual(post.kickback(kickback_log([-0.0007, 0.0003, 0]))["shift_mv"], 0.7,
                               delta=0.0001)

    def test_short(self):
        with self.assertRaises(MeasureError):
            post.droop("\n".join(paired_log([0, 0, 0]).splitlines()[:2]))

    def test_garbled(self):
        with self.assertRaises(MeasureError):
            post.kickback(kickback_log([0, 0, 0]).replace("sample 2.1 ", "sample 2.1 x "))


class AnalogSupply(unittest.TestCase):
    def test_two_passes_give_no_supply_figure(self):
        figures = post.kickback(kickback_log([0.0001, 0, 0]))
        self.assertNotIn("vdda_shift_mv", figures)

    def test_known_shift(self):
        figures = post.kickback(kickback_log([0.0001, 0, 0], [0.0002, -0.0006, 0.0004]))
        self.assertAlmostEqual(figures["vdda_shift_mv"], 0.6, delta=0.0001)
        self.assertAlmostEqual(figures["shift_mv"], 0.1, delta=0.0001)

    def test_referred_by_gain(self):
        figures = post.kickback(kickback_log([0, 0, 0], [0.0002, -0.0006, 0.0004], gain=0.4))
        self.assertAlmostEqual(figures["vdda_shift_mv"], 0.6, delta=0.0001)

    def test_worst_either_order(self):
        for shifts in ([0.0009, -0.0003, 0], [-0.0003, 0.0009, 0], [0, -0.0003, -0.0009]):
            figures = post.kickback(kickback_log([0, 0, 0], shifts))
            self.assertAlmostEqual(figures["vdda_shift_mv"], 0.9, delta=0.0001)

    def test_supply_figure_apart_from_the_logic_one(self):
        figures = post.kickback(kickback_log([0.0005, 0, 0], [0, 0, 0.002]))
        self.assertAlmostEqual(figures["shift_mv"], 0.5, delta=0.0001)
        self.assertAlmostEqual(figures["vdda_shift_mv"], 2.0, delta=0.0001)

    def test_third_pass_missing(self):
        text = kickback_log([0, 0, 0], [0, 0, 0])
        with self.assertRaises(MeasureError):
            post.kickback("\n".join(line for line in text.splitlines() if not line.startswith("supply")))
        with self.assertRaises(MeasureError):
            post.kickback("\n".join(text.splitlines()[:-1]))

    def test_pass_count_missing_or_wrong(self):
        text = kickback_log([0, 0, 0], [0, 0, 0])
        with self.assertRaises(MeasureError):
            post.kickback(text.replace("passes 3\n", ""))
        with self.assertRaises(MeasureError):
            post.kickback(text.replace("passes 3", "passes 4"))
        with self.assertRaises(MeasureError):
            post.kickback(text.replace("passes 3", "passes three"))

    def test_other_levels(self):
        text = kickback_log([0, 0, 0], [0, 0, 0])
        with self.assertRaises(MeasureError):
            post.kickback(text.replace("supply 2.1 ", "supply 2.2 "))

    def test_garbled(self):
        text = kickback_log([0, 0, 0], [0, 0, 0])
        with self.assertRaises(MeasureError):
            post.kickback(text.replace("supply 2.6 ", "supply 2.6 nan "))
        with self.assertRaises(MeasureError):
            post.kickback(text.replace("supply 2.6 ", "supply 2.6 x "))


class RecordedRun(unittest.TestCase):
    def test_pipeline_at_tt(self):
        text = (Path(__file__).parent / "cases" / "pipeline_tt.log").read_text()
        figures = post.pipeline(text)
        self.assertAlmostEqual(figures["worst_error_mv"], 0.934, delta=0.001)
        self.assertAlmostEqual(figures["inl_pct"], 0.0618, delta=0.0001)

    def test_kickback_at_tt_with_the_analog_supply_pass(self):
        # 511 uV at out for the 1.6 V level, over the reads' slope of 0.837 V/V
        text = (Path(__file__).parent / "cases" / "kickback_tt.log").read_text()
        figures = post.kickback(text)
        self.assertAlmostEqual(figures["shift_mv"], 0.01019, delta=0.00001)
        self.assertAlmostEqual(figures["vdda_shift_mv"], 0.6108, delta=0.0001)


class Command(unittest.TestCase):
    def test_missing_log_fails(self):
        import os
        import tempfile
        with tempfile.TemporaryDirectory() as folder:
            os.environ["SIGNOFF_DIR"] = folder
            try:
                with self.assertRaises(SystemExit) as stop:
                    post.main(["post.py", "pipeline"])
                self.assertNotEqual(stop.exception.code, 0)
            finally:
                del os.environ["SIGNOFF_DIR"]

    def test_unknown_bench(self):
        with self.assertRaises(SystemExit):
            post.main(["post.py", "nothing"])


if __name__ == "__main__":
    unittest.main()

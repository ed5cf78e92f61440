import math
import unittest
from pathlib import Path

from benches import post
from measure import MeasureError, table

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


def weight_run(error, weight=0.5, aout_end=1.2):
    """A weight transient on a 0.1 ns grid: reset opens at 30 ns, the transfer runs from 40 to 120 ns.

    rbus - vref holds error in reset, and from 30.2 ns the reset edge takes it to 1.5 error - 20 mV.
    aout follows rbus in reset and ends the transfer weight * error below aout_end. From 120.2 ns
    the read switch's own edge moves aout by 50 times the error more.
    """
    rows = ["time v(rst) v(rsw) v(aout) error"]
    for step in range(1260):
        reset = 3.3 if step <= 300 else max(0.0, 3.3 * (310 - step) / 10)
        transfer = 0.0 if step <= 400 else min(3.3, 3.3 * (step - 400) / 10)
        if step > 1200:
            transfer = max(0.0, 3.3 * (1210 - step) / 10)
        kick = min(1.0, max(0.0, (step - 302) / 8))
        on_rbus = error + kick * (0.5 * error - 0.02)
        aout = 1.6 + on_rbus
        if step >= 500:
            on_rbus, aout = 0.0003, aout_end - weight * error
            aout -= 50 * error * min(1.0, max(0.0, (step - 1202) / 8))
        rows.append(f"{step * 1e-10:.6e} {reset:.9f} {transfer:.9f} {aout:.12f} {on_rbus:.12f}")
    return "\n".join(rows) + "\n"


def noise_log(cell_aout=0.8, rows=((0, 200e-6, 80e-6, 150e-6, 170e-6, 210e-6),
                                  (1, 200e-6, 80e-6, 250e-6, 262.488e-6, 220e-6))):
    lines = ["read_gain = 0.8", "rbus_to_cf = 0.37", f"cell_aout {cell_aout}"]
    lines += ["noise " + " ".join(f"{value:g}" for value in row) for row in rows]
    return "\n".join(lines) + "\n"


class ResetWeight(unittest.TestCase):
    def runs(self, weight=0.55, errors=(0.005, -0.005)):
        return [table(weight_run(error, weight)) for error in errors]

    def test_known_weight(self):
        self.assertAlmostEqual(post.reset_weight(*self.runs()), 0.55, delta=1e-6)

    def test_unequal_errors_either_order(self):
        plus, minus = self.runs(errors=(0.007, -0.003))
        self.assertAlmostEqual(post.reset_weight(plus, minus), 0.55, delta=1e-6)
        self.assertAlmostEqual(post.reset_weight(minus, plus), 0.55, delta=1e-6)

    def test_aout_moving_with_the_error_fails(self):
        with self.assertRaises(MeasureError):
            post.reset_weight(*self.runs(weight=-0.55))

    def test_same_error_fails(self):
        with self.assertRaises(MeasureError):
            post.reset_weight(*self.runs(errors=(0.005, 0.005)))

    def test_reset_never_opens(self):
        plus, minus = self.runs()
        plus["v(rst)"] = [3.3] * len(plus["time"])
        with self.assertRaises(MeasureError):
            post.reset_weight(plus, minus)

    def test_transfer_never_ends(self):
        plus, minus = self.runs()
        minus["v(rsw)"] = [min(value, 3.3) if time < 120e-9 else 3.3
                           for time, value in zip(minus["time"], minus["v(rsw)"])]
        with self.assertRaises(MeasureError):
            post.reset_weight(plus, minus)

    def test_missing_column(self):
        plus, minus = self.runs()
        del minus["error"]
        with self.assertRaises(MeasureError):
            post.reset_weight(plus, minus)


class StoredNoise(unittest.TestCase):
    def test_ends(self):
        self.assertAlmostEqual(post.stored_noise(3, 4, 6, 0), 3)
        self.assertAlmostEqual(post.stored_noise(3, 4, 6, 1), 6)

    def test_uncorrelated(self):
        # c and a independent: c - a has 5, and c - a/2 has sqrt(9 + 4)
        self.assertAlmostEqual(post.stored_noise(3, 4, 5, 0.5), math.sqrt(13))

    def test_correlated(self):
        # c = a / 2: c - a has half of a, and c - a/2 has none
        self.assertAlmostEqual(post.stored_noise(2, 4, 2, 0.5), 0, delta=1e-9)

    def test_inconsistent_fails(self):
        for difference in (0.5, 7.5):
            with self.assertRaises(MeasureError):
                post.stored_noise(3, 4, difference, 0.5)


class Noise(unittest.TestCase):
    def runs(self, weight=0.5):
        return [table(weight_run(error, weight)) for error in (0.005, -0.005)]

    def test_known_figures(self):
        # c and a independent: 109.659 uV at aout with a weight of 0.5, so 137.074 uV of written
        # level, and with the resistors a is 250 uV, so the stored noise is 148.408 / 0.8 uV
        figures = post.noise(noise_log(), *self.runs())
        self.assertAlmostEqual(figures["reset_weight"], 0.5, delta=1e-6)
        self.assertAlmostEqual(figures["reset_uv"], 137.074, delta=0.01)
        self.assertAlmostEqual(figures["read_noise_uv"], 320.764, delta=0.01)
        self.assertAlmostEqual(figures["fixture_uv"], 141.156, delta=0.01)

    def test_weight_changes_the_reset_part(self):
        low = post.noise(noise_log(), *self.runs(0.3))
        high = post.noise(noise_log(), *self.runs(0.6))
        self.assertAlmostEqual(low["reset_uv"], 1e6 * math.sqrt(6400e-12 + 0.09 * 22500e-12) / 0.8, delta=0.01)
        self.assertAlmostEqual(high["reset_uv"], 1e6 * math.sqrt(6400e-12 + 0.36 * 22500e-12) / 0.8, delta=0.01)

    def test_referred_by_cell_aout(self):
        figures = post.noise(noise_log(cell_aout=0.4), *self.runs())
        self.assertAlmostEqual(figures["reset_uv"], 2 * 137.074, delta=0.02)

    def test_missing_or_garbled(self):
        good = noise_log()
        for text in ("", good.replace("cell_aout 0.8", ""), good.replace("noise 1 ", "noise 2 "),
                     "\n".join(good.splitlines()[:-1]), good.replace("noise 0 ", "noise 0 x "),
                     good.replace("cell_aout 0.8", "cell_aout -0.8")):
            with self.assertRaises(MeasureError):
                post.noise(text, *self.runs())

    def test_resistors_that_lower_the_noise_fail(self):
        rows = ((0, 200e-6, 80e-6, 150e-6, 170e-6, 210e-6), (1, 190e-6, 80e-6, 150e-6, 170e-6, 210e-6))
        with self.assertRaises(MeasureError):
            post.noise(noise_log(rows=rows), *self.runs())

    def test_run_folder(self):
        import tempfile
        with tempfile.TemporaryDirectory() as name:
            folder = Path(name)
            (folder / "run.log").write_text(noise_log())
            (folder / "reset_weight_1.txt").write_text(weight_run(0.005))
            with self.assertRaises(OSError):
                post.noise_run(folder)
            (folder / "reset_weight_-1.txt").write_text(weight_run(-0.005))
            self.assertAlmostEqual(post.noise_run(folder)["read_noise_uv"], 320.764, delta=0.01)

def power_up_log(drives=None, rest=0.002, points=(150, 80), ends=((3.3, 1.2), (3.3, 1.2))):
    """The power-up deck's log, every line at rest but those in drives, keyed (family, pass, index)."""
    drives = drives or {}
    lines = []
    for number in (1, 2):
        vdda_end, vddl_end = ends[number - 1]
        lines.append(f"pass {number} {points[number - 1]} {vdda_end} {vddl_end}")
        for index in range(16):
            for family in post.SWITCH_LINES:
                lines.append(f"{family} {number} {index} {drives.get((family, number, index), rest):.6g}")
    return "\n".join(lines) + "\n"


class PowerUp(unittest.TestCase):
    def test_all_open(self):
        figures = post.power_up(power_up_log())
        self.assertAlmostEqual(figures["switch_v"], 0.002, delta=1e-9)

    def test_one_closed_line(self):
        figures = post.power_up(power_up_log({("rsw", 1, 7): 3.3}))
        self.assertAlmostEqual(figures["switch_v"], 3.3, delta=1e-9)
        self.assertEqual(figures["worst_line"], "rsw7 in pass 1 (vdda first)")

    def test_swb_line_in_second_pass(self):
        figures = post.power_up(power_up_log({("wswb", 2, 15): 0.45, ("wsw", 1, 0): 0.2}))
        self.assertAlmostEqual(figures["switch_v"], 0.45, delta=1e-9)
        self.assertEqual(figures["worst_line"], "wswb15 in pass 2 (vddl first)")

    def test_worst_either_order(self):
        for first, second in ((0.25, 0.5), (0.5, 0.25)):
            figures = post.power_up(power_up_log({("rswb", 1, 3): first, ("rswb", 2, 3): second}))
            self.assertAlmostEqual(figures["switch_v"], 0.5, delta=1e-9)
            self.assertEqual(figures["worst_line"],
                             "rswb3 in pass 1 (vdda first)" if first > second else "rswb3 in pass 2 (vddl first)")
        for first, second in (("wsw", "rswb"), ("rswb", "wsw")):
            figures = post.power_up(power_up_log({(first, 1, 2): 0.1, (second, 1, 9): 0.3}))
            self.assertEqual(figures["worst_line"], f"{second}9 in pass 1 (vdda first)")

    def test_below_ground_is_open(self):
        figures = post.power_up(power_up_log({("wsw", 1, 4): -0.2}, rest=-0.01))
        self.assertAlmostEqual(figures["switch_v"], -0.01, delta=1e-9)

    def test_missing_line(self):
        text = power_up_log().replace("rsw 2 11 0.002\n", "")
        with self.assertRaises(MeasureError):
            post.power_up(text)

    def test_line_twice(self):
        text = power_up_log().replace("rsw 2 11 0.002\n", "rsw 2 12 0.002\n")
        with self.assertRaises(MeasureError):
            post.power_up(text)

    def test_pass_missing(self):
        text = "\n".join(line for line in power_up_log().splitlines() if line.split()[1] != "2")
        with self.assertRaises(MeasureError):
            post.power_up(text)
        with self.assertRaises(MeasureError):
            post.power_up(power_up_log().replace("pass 2 ", "pass 1 "))

    def test_vdda_never_above_1_v(self):
        with self.assertRaises(MeasureError):
            post.power_up(power_up_log(points=(150, 0)))

    def test_supply_not_up(self):
        with self.assertRaises(MeasureError):
            post.power_up(power_up_log(ends=((3.3, 1.2), (3.3, 0))))
        with self.assertRaises(MeasureError):
            post.power_up(power_up_log(ends=((0.9, 1.2), (3.3, 1.2))))

    def test_garbled(self):
        for text in ("", power_up_log().replace("wswb 1 5 ", "wswb 1 5 x "),
                     power_up_log().replace("wswb 1 5 0.002", "wswb 1 5 nan"),
                     power_up_log().replace("pass 1 150", "pass 1")):
            with self.assertRaises(MeasureError):
                post.power_up(text)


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


def memory_log(shift_uv=0.0, gain=0.8, reads=None):
    """Four reads as the read_memory deck prints them, the last one shift_uv off the second."""
    baseline = 2.4
    outputs = reads or [baseline + 0.02, baseline, baseline - gain * 1.0, baseline + shift_uv * 1e-6]
    lines = ["read, cell, level, output in V and in uV from the second read"]
    for number, (cell, level, value) in enumerate(zip([1, 1, 0, 1], [1.6, 1.6, 2.6, 1.6], outputs), start=1):
        lines.append(f"sample {number} {cell} {level} {value:.6g} {1e6 * (value - outputs[1]):.6g}")
    return "\n".join(lines) + "\n"


class ReadMemory(unittest.TestCase):
    def test_no_memory(self):
        figures = post.read_memory(memory_log())
        self.assertLess(figures["memory_mv_per_v"], 1e-6)
        self.assertAlmostEqual(figures["gain"], 0.8, delta=1e-4)

    def test_80_uv_at_out_is_the_limit(self):
        # 80 uV at out over a gain of 0.8 is 0.1 mV of written level after a 1 V read
        figures = post.read_memory(memory_log(shift_uv=80))
        self.assertAlmostEqual(figures["memory_mv_per_v"], 0.1, delta=0.001)
        self.assertAlmostEqual(figures["shift_uv"], 80, delta=0.01)

    def test_either_sign_and_gain(self):
        low = post.read_memory(memory_log(shift_uv=-40, gain=0.4))
        self.assertAlmostEqual(low["memory_mv_per_v"], 0.1, delta=0.001)
        self.assertAlmostEqual(low["shift_uv"], -40, delta=0.01)

    def test_first_read_is_not_the_reference(self):
        # the first read follows the circuit start, so a shift there must not count
        reads = [2.5, 2.4, 1.6, 2.4]
        self.assertLess(post.read_memory(memory_log(reads=reads))["memory_mv_per_v"], 1e-6)

    def test_read_that_rises(self):
        with self.assertRaises(MeasureError):
            post.read_memory(memory_log(gain=-0.8))

    def test_missing_and_garbled(self):
        text = memory_log(shift_uv=10)
        for broken in ("", "\n".join(text.splitlines()[:-1]), text.replace("sample 3 0", "sample 3 x"),
                       text.replace("sample 4 1", "sample 4 0"), text.replace("sample 2 1 1.6", "sample 3 1 1.6")):
            with self.assertRaises(MeasureError):
                post.read_memory(broken)

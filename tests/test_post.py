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


def weight_run(error, weight=0.5, aout_end=1.2, tail=0.0, tail_weight=0.0, cf=0.0003):
    """A weight transient on a 0.1 ns grid: reset opens at 30 ns, the transfer runs from 40 to 120 ns.

    rbus - vref holds error, the tail tail and aout - rbus cf in reset, and from 30.2 ns the reset
    edge moves each of them further. aout follows rbus in reset and ends the transfer at
    aout_end + cf - weight * error - tail_weight * tail. From 120.2 ns the read switch's own edge
    moves aout by 50 times the error more.
    """
    rows = ["time v(rst) v(rsw) v(aout) error tail cf"]
    for step in range(1260):
        reset = 3.3 if step <= 300 else max(0.0, 3.3 * (310 - step) / 10)
        transfer = 0.0 if step <= 400 else min(3.3, 3.3 * (step - 400) / 10)
        if step > 1200:
            transfer = max(0.0, 3.3 * (1210 - step) / 10)
        kick = min(1.0, max(0.0, (step - 302) / 8))
        on_rbus = error + kick * (0.5 * error - 0.02)
        on_tail = tail + kick * (0.3 * tail + 0.01)
        on_cf = cf + kick * (2 * cf + 0.001)
        aout = 1.6 + on_rbus + on_cf
        if step >= 500:
            on_rbus, on_tail, on_cf = 0.0003, 0.0002, 0.0001
            aout = aout_end + cf - weight * error - tail_weight * tail
            aout -= 50 * error * min(1.0, max(0.0, (step - 1202) / 8))
        rows.append(f"{step * 1e-10:.6e} {reset:.9f} {transfer:.9f} {aout:.12f} {on_rbus:.12f} "
                    f"{on_tail:.12f} {on_cf:.12f}")
    return "\n".join(rows) + "\n"


# the noise of rbus, aout and the tail in reset as the parts of four independent sources (V rms
# at each node), and the resistors' parts as a fifth
RESET_SOURCES = {"rbus": (100e-6, 40e-6, 0.0, 0.0), "aout": (100e-6, 0.0, 60e-6, 0.0),
                 "tail": (30e-6, 50e-6, 0.0, 120e-6)}
RESET_FIXTURE = {"rbus": 30e-6, "aout": 30e-6, "tail": 25e-6}


def node_rms(sources):
    """The rms of each node and of each difference that the noise deck runs, from their sources."""
    rms = {}
    for first, second in (("rbus", None), ("aout", None), ("tail", None), ("aout", "rbus"),
                          ("rbus", "tail"), ("aout", "tail")):
        parts = sources[first] if second is None else [x - y for x, y in zip(sources[first], sources[second])]
        rms[first if second is None else f"{first}-{second}"] = math.sqrt(sum(part ** 2 for part in parts))
    return rms


def combination_rms(sources, weight_bus, weight_tail):
    """Rms of aout - (1 + w_r) rbus - w_t tail, straight from the sources."""
    return math.sqrt(sum((a - (1 + weight_bus) * r - weight_tail * t) ** 2
                         for r, a, t in zip(sources["rbus"], sources["aout"], sources["tail"])))


def noise_log(cell_aout=0.8, write=(200e-6, 40e-6), transfer=(210e-6, 50e-6), sources=RESET_SOURCES,
              fixture=RESET_FIXTURE):
    """A noise deck log: each line holds the total with the resistors noisy and their part of it."""
    silent = node_rms(sources)
    with_fixture = {name: values + (fixture[name],) for name, values in sources.items()}
    noisy = node_rms(with_fixture)
    lines = ["read_gain = 0.8", "rbus_to_cf = 0.37", f"cell_aout {cell_aout}",
             f"noise_write {math.hypot(*write):.9g} {write[1]:.9g}"]
    for name in silent:
        lines.append(f"noise_{name} {noisy[name]:.9g} {math.sqrt(noisy[name] ** 2 - silent[name] ** 2):.9g}")
    lines.append(f"noise_transfer {math.hypot(*transfer):.9g} {transfer[1]:.9g}")
    return "\n".join(lines) + "\n"


def weight_pairs(weight_bus=0.63, weight_tail=-0.3, cf_slope=0.0):
    """The error pair (rbus +-5 mV, the tail following by half) and the tail pair (the tail -+5 mV)."""
    runs = []
    for bus, tail in ((0.005, 0.0025), (-0.005, -0.0025), (0.00002, -0.005), (-0.00002, 0.005)):
        runs.append(table(weight_run(bus, weight_bus, tail=tail, tail_weight=weight_tail,
                                     cf=0.0003 + cf_slope * (bus + tail))))
    return runs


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

    def test_error_pair_folds_the_tail_in(self):
        # the tail follows rbus by half, so one weight reads 0.63 - 0.3 / 2
        plus, minus, _, _ = weight_pairs()
        self.assertAlmostEqual(post.reset_weight(plus, minus), 0.48, delta=1e-6)


class ResetWeights(unittest.TestCase):
    def test_known_weights(self):
        weights = post.reset_weights(*weight_pairs())
        self.assertAlmostEqual(weights[0], 0.63, delta=1e-6)
        self.assertAlmostEqual(weights[1], -0.3, delta=1e-6)

    def test_tail_of_no_weight(self):
        weights = post.reset_weights(*weight_pairs(weight_tail=0.0))
        self.assertAlmostEqual(weights[0], 0.63, delta=1e-6)
        self.assertAlmostEqual(weights[1], 0.0, delta=1e-6)

    def test_c_that_moves_with_the_errors_is_taken_out(self):
        # aout ends c's own change away as well, which is stored as c and is no part of either weight
        weights = post.reset_weights(*weight_pairs(cf_slope=0.2))
        self.assertAlmostEqual(weights[0], 0.63, delta=1e-6)
        self.assertAlmostEqual(weights[1], -0.3, delta=1e-6)

    def test_either_order_and_either_sign(self):
        plus, minus, tail_plus, tail_minus = weight_pairs()
        for runs in ((minus, plus, tail_plus, tail_minus), (plus, minus, tail_minus, tail_plus)):
            weights = post.reset_weights(*runs)
            self.assertAlmostEqual(weights[0], 0.63, delta=1e-6)
            self.assertAlmostEqual(weights[1], -0.3, delta=1e-6)

    def test_pairs_that_move_alike_fail(self):
        plus, minus, _, _ = weight_pairs()
        tail_plus, tail_minus = (table(weight_run(bus, 0.63, tail=tail, tail_weight=-0.3))
                                 for bus, tail in ((0.004, 0.0021), (-0.004, -0.0021)))
        with self.assertRaises(MeasureError):
            post.reset_weights(plus, minus, tail_plus, tail_minus)

    def test_pair_that_moves_nothing_fails(self):
        plus, minus, tail_plus, _ = weight_pairs()
        with self.assertRaises(MeasureError):
            post.reset_weights(plus, minus, tail_plus, tail_plus)

    def test_rbus_weight_that_is_not_positive_fails(self):
        with self.assertRaises(MeasureError):
            post.reset_weights(*weight_pairs(weight_bus=-0.1))

    def test_missing_tail_column(self):
        runs = weight_pairs()
        del runs[2]["tail"]
        with self.assertRaises(MeasureError):
            post.reset_weights(*runs)


class StoredNoise(unittest.TestCase):
    def stored(self, sources, weight_bus, weight_tail):
        return post.stored_noise(post.reset_covariance(node_rms(sources)), weight_bus, weight_tail)

    def test_correlated_sources(self):
        for weight_bus, weight_tail in ((0.63, -0.3), (0.48, 0.0), (0.0, 0.0), (1.0, 0.5)):
            self.assertAlmostEqual(self.stored(RESET_SOURCES, weight_bus, weight_tail),
                                   combination_rms(RESET_SOURCES, weight_bus, weight_tail), delta=1e-12)

    def test_independent_nodes(self):
        sources = {"rbus": (3.0, 0.0, 0.0), "aout": (0.0, 4.0, 0.0), "tail": (0.0, 0.0, 2.0)}
        self.assertAlmostEqual(self.stored(sources, 0.5, -0.5), math.sqrt(2.25 * 9 + 16 + 0.25 * 4))

    def test_combination_that_cancels(self):
        # aout = 1.63 rbus - 0.3 tail, so nothing is stored
        sources = {"rbus": (1.0, 2.0), "tail": (3.0, -1.0)}
        sources["aout"] = tuple(1.63 * r - 0.3 * t for r, t in zip(sources["rbus"], sources["tail"]))
        self.assertAlmostEqual(self.stored(sources, 0.63, -0.3), 0.0, delta=1e-7)

    def test_covariance(self):
        matrix = post.reset_covariance(node_rms(RESET_SOURCES))
        nodes = ("rbus", "aout", "tail")
        for i, first in enumerate(nodes):
            for j, second in enumerate(nodes):
                expected = sum(x * y for x, y in zip(RESET_SOURCES[first], RESET_SOURCES[second]))
                self.assertAlmostEqual(matrix[i][j], expected, delta=1e-20)

    def test_difference_outside_the_triangle_fails(self):
        for difference in (0.5, 7.5):
            rms = {"rbus": 3.0, "aout": 4.0, "tail": 2.0, "aout-rbus": difference, "rbus-tail": 3.0,
                   "aout-tail": 4.0}
            with self.assertRaises(MeasureError):
                post.reset_covariance(rms)

    def test_no_covariance_fits(self):
        # each pair alone is possible, at correlation -0.98, but not all three at once
        difference = math.sqrt(2 * 1.98)
        rms = {"rbus": 1.0, "aout": 1.0, "tail": 1.0, "aout-rbus": difference, "rbus-tail": difference,
               "aout-tail": difference}
        with self.assertRaises(MeasureError):
            post.reset_covariance(rms)

    def test_node_without_noise_fails(self):
        rms = node_rms(RESET_SOURCES)
        rms["tail"] = 0.0
        with self.assertRaises(MeasureError):
            post.reset_covariance(rms)


class NoiseParts(unittest.TestCase):
    def test_resistors_taken_out(self):
        silent, noisy = post.noise_parts(noise_log())
        self.assertAlmostEqual(silent["write"], 200e-6, delta=1e-12)
        self.assertAlmostEqual(noisy["write"], math.hypot(200e-6, 40e-6), delta=1e-12)
        self.assertAlmostEqual(silent["aout-tail"], node_rms(RESET_SOURCES)["aout-tail"], delta=1e-12)

    def test_resistors_above_the_total_fail(self):
        text = noise_log().replace("noise_write 0.000203960781 4e-05", "noise_write 0.000203960781 0.00021")
        with self.assertRaises(MeasureError):
            post.noise_parts(text)

    def test_missing_or_repeated_line_fails(self):
        good = noise_log()
        line = next(line for line in good.splitlines() if line.startswith("noise_rbus-tail "))
        for text in (good.replace(line, ""), good + line + "\n"):
            with self.assertRaises(MeasureError):
                post.noise_parts(text)


class Noise(unittest.TestCase):
    def expected(self, cell_aout=0.8, weight_bus=0.63, weight_tail=-0.3):
        reset = combination_rms(RESET_SOURCES, weight_bus, weight_tail) / cell_aout
        with_fixture = {name: values + (RESET_FIXTURE[name],) for name, values in RESET_SOURCES.items()}
        reset_noisy = combination_rms(with_fixture, weight_bus, weight_tail) / cell_aout
        silent = math.sqrt(200e-6 ** 2 + reset ** 2 + 210e-6 ** 2)
        noisy = math.sqrt(200e-6 ** 2 + 40e-6 ** 2 + reset_noisy ** 2 + 210e-6 ** 2 + 50e-6 ** 2)
        return 1e6 * reset, 1e6 * math.sqrt(noisy ** 2 - silent ** 2), 1e6 * silent

    def test_known_figures(self):
        figures = post.noise(noise_log(), *weight_pairs())
        reset, fixture, total = self.expected()
        self.assertAlmostEqual(figures["reset_weight"], 0.48, delta=1e-6)
        self.assertAlmostEqual(figures["reset_bus_weight"], 0.63, delta=1e-6)
        self.assertAlmostEqual(figures["reset_tail_weight"], -0.3, delta=1e-6)
        self.assertAlmostEqual(figures["reset_uv"], reset, delta=0.001)
        self.assertAlmostEqual(figures["fixture_uv"], fixture, delta=0.001)
        self.assertAlmostEqual(figures["read_noise_uv"], total, delta=0.001)

    def test_weights_change_the_reset_part(self):
        for weight_bus, weight_tail in ((0.4, 0.0), (0.7, -0.5)):
            figures = post.noise(noise_log(), *weight_pairs(weight_bus, weight_tail))
            expected = self.expected(0.8, weight_bus, weight_tail)[0]
            self.assertAlmostEqual(figures["reset_uv"], expected, delta=0.001)

    def test_referred_by_cell_aout(self):
        figures = post.noise(noise_log(cell_aout=0.4), *weight_pairs())
        self.assertAlmostEqual(figures["reset_uv"], self.expected(cell_aout=0.4)[0], delta=0.001)

    def test_missing_or_garbled(self):
        good = noise_log()
        for text in ("", good.replace("cell_aout 0.8", ""), good.replace("noise_transfer ", "noise_x "),
                     good.replace("noise_aout ", "noise_aout x "),
                     good.replace("cell_aout 0.8", "cell_aout -0.8")):
            with self.assertRaises(MeasureError):
                post.noise(text, *weight_pairs())

    def test_run_folder(self):
        import tempfile
        with tempfile.TemporaryDirectory() as name:
            folder = Path(name)
            (folder / "run.log").write_text(noise_log())
            names = ("reset_weight_1.txt", "reset_weight_-1.txt", "reset_tail_1.txt", "reset_tail_-1.txt")
            runs = [(0.005, 0.0025), (-0.005, -0.0025), (0.00002, -0.005), (-0.00002, 0.005)]
            for file, (bus, tail) in list(zip(names, runs))[:3]:
                (folder / file).write_text(weight_run(bus, 0.63, tail=tail, tail_weight=-0.3))
            with self.assertRaises(OSError):
                post.noise_run(folder)
            (folder / names[3]).write_text(weight_run(runs[3][0], 0.63, tail=runs[3][1], tail_weight=-0.3))
            self.assertAlmostEqual(post.noise_run(folder)["read_noise_uv"], self.expected()[2], delta=0.001)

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

    def test_noise_at_tt(self):
        # signoff sim of the noise bench at tt: the deck's lines, and its four weight tables cut
        # to the rows around where reset and the read switch start to open
        figures = post.noise_run(Path(__file__).parent / "cases" / "noise_tt")
        self.assertAlmostEqual(figures["reset_weight"], 0.484973, delta=1e-6)
        self.assertAlmostEqual(figures["reset_bus_weight"], 0.634204, delta=1e-6)
        self.assertAlmostEqual(figures["reset_tail_weight"], -0.299867, delta=1e-6)
        self.assertAlmostEqual(figures["reset_uv"], 153.882, delta=0.001)
        self.assertAlmostEqual(figures["fixture_uv"], 68.6797, delta=0.0001)
        self.assertAlmostEqual(figures["read_noise_uv"], 352.310, delta=0.001)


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

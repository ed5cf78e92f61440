import math
import unittest

from measure import (MeasureError, falling_start, integrate, inl_percent, line_fit, sigma, table,
                     two_point_error, value_at)


class LineFit(unittest.TestCase):
    def test_known_line(self):
        slope, intercept = line_fit([0, 1, 2, 3], [1, 3, 5, 7])
        self.assertAlmostEqual(slope, 2)
        self.assertAlmostEqual(intercept, 1)

    def test_falling_line(self):
        slope, _ = line_fit([1.6, 2.1, 2.6], [1.6, 1.2, 0.8])
        self.assertAlmostEqual(slope, -0.8)


class Inl(unittest.TestCase):
    def test_bow_in_the_middle(self):
        # fit of (0, 0), (1, 1 + d), (2, 2): residual 2d/3 at the middle, span 2
        self.assertAlmostEqual(inl_percent([0, 1, 2], [0, 1.06, 2]), 2.0)

    def test_sign_of_gain_does_not_matter(self):
        rising = inl_percent([0, 1, 2], [0, 1.06, 2])
        falling = inl_percent([0, 1, 2], [0, -1.06, -2])
        self.assertAlmostEqual(rising, falling)

    def test_referred_to_input(self):
        # the same bow on a gain of 0.5 is the same INL
        self.assertAlmostEqual(inl_percent([0, 1, 2], [0, 0.53, 1]), 2.0)

    def test_parabola(self):
        # q = u + k u^2 on [0, 1]: the best line misses by k/6 at the ends
        points = [index / 200 for index in range(201)]
        result = inl_percent(points, [u + 0.06 * u * u for u in points])
        self.assertAlmostEqual(result, 100 * 0.01 / 1.06, delta=0.01)

    def test_straight_line_is_zero(self):
        self.assertAlmostEqual(inl_percent([1, 2, 3], [5, 4, 3]), 0)


class TwoPoint(unittest.TestCase):
    levels = [1.6, 2.1, 2.6, 1.85]

    def reads(self, errors):
        return [1.6 - 0.8 * (level - 1.6) - 0.8 * error for level, error in zip(self.levels, errors)]

    def test_known_error(self):
        self.assertAlmostEqual(two_point_error(self.levels, self.reads([0, 0.004, 0, 0])), 0.004)

    def test_worst_of_two_either_order(self):
        self.assertAlmostEqual(two_point_error(self.levels, self.reads([0, 0.003, 0, -0.005])), 0.005)
        self.assertAlmostEqual(two_point_error(self.levels, self.reads([0, -0.005, 0, 0.003])), 0.005)

    def test_scrambled_order(self):
        levels = list(reversed(self.levels))
        reads = list(reversed(self.reads([0, 0.004, 0, 0])))
        self.assertAlmostEqual(two_point_error(levels, reads), 0.004)

    def test_offset_calibrates_away(self):
        self.assertAlmostEqual(two_point_error(self.levels, self.reads([0.01, 0.01, 0.01, 0.01])), 0, places=12)


class Integral(unittest.TestCase):
    def test_constant_and_ramp(self):
        self.assertEqual(integrate([0, 1, 3], [2, 2, 2]), [0, 2, 6])
        self.assertEqual(integrate([0, 1, 2], [0, 1, 2]), [0, 0.5, 2])


class Sigma(unittest.TestCase):
    def test_known(self):
        self.assertAlmostEqual(sigma([1, 2, 3, 4]), math.sqrt(5 / 3))

    def test_scale(self):
        self.assertAlmostEqual(sigma([2, 4, 6, 8]), 2 * sigma([1, 2, 3, 4]))


class Waveforms(unittest.TestCase):
    def test_table(self):
        columns = table(" time  v(a) \n 0 1.5\n 1e-9 -2e-3\n")
        self.assertEqual(columns, {"time": [0.0, 1e-9], "v(a)": [1.5, -0.002]})

    def test_value_between_samples(self):
        self.assertAlmostEqual(value_at([0, 1, 3], [0, 2, 6], 2.5), 5)
        self.assertAlmostEqual(value_at([0, 1, 3], [0, 2, 6], 0), 0)

    def test_falling_start(self):
        # rises to 2 by t = 1, holds, falls to 0 from t = 4 to t = 5: 99% of 2 is passed at 4.01
        x, y = [0, 1, 4, 5, 6], [0, 2, 2, 0, 0]
        self.assertAlmostEqual(falling_start(x, y), 4.01)
        self.assertAlmostEqual(falling_start(x, y, 0.5), 4.5)

    def test_rising_edge_is_not_a_fall(self):
        with self.assertRaises(MeasureError):
            falling_start([0, 1, 2], [0, 1, 2])


class BadInput(unittest.TestCase):
    def test_garbled(self):
        for call in (lambda: inl_percent([0, 1, "x"], [0, 1, 2]),
                     lambda: inl_percent([0, 1, 2], [0, float("nan"), 2]),
                     lambda: two_point_error([0, 1], [0]),
                     lambda: line_fit([1, 1, 1], [0, 1, 2]),
                     lambda: inl_percent([0, 1, 2], [3, 3, 3]),
                     lambda: sigma([1]),
                     lambda: sigma(None),
                     lambda: table("time v(a)\n0 1\n"),
                     lambda: table("time v(a)\n0 1\n1 x\n"),
                     lambda: table("time v(a)\n0 1\n1\n"),
                     lambda: value_at([0, 1], [0, 1], 2),
                     lambda: value_at([1, 0], [0, 1], 0.5),
                     lambda: falling_start([0, 1, 2], [0, 0, 0])):
            with self.assertRaises(MeasureError):
                call()


if __name__ == "__main__":
    unittest.main()

import csv
import tempfile
import unittest
from pathlib import Path

from doc import datasheet_figures as figures
from measure import MeasureError


def pipeline_log(levels, reads):
    return "\n".join(f"sample {cell} {level} {read}" for cell, (level, read) in
                     enumerate(zip(levels, reads)))


class PipelineSamples(unittest.TestCase):
    def test_reads_sixteen(self):
        levels = [1.6 + cell / 15 for cell in range(16)]
        reads = [2.9 - 0.8 * level for level in levels]
        got = figures.pipeline_samples("noise\n" + pipeline_log(levels, reads))
        self.assertEqual(got, (levels, reads))

    def test_short_record_fails(self):
        with self.assertRaises(MeasureError):
            figures.pipeline_samples(pipeline_log([1.6, 2.6], [1.6, 0.8]))

    def test_garbled_line_fails(self):
        text = pipeline_log([1.6 + cell / 15 for cell in range(16)], [1.0] * 16)
        with self.assertRaises(MeasureError):
            figures.pipeline_samples(text.replace("sample 3 ", "sample 3 x "))


class InlCurve(unittest.TestCase):
    def test_bow_against_level(self):
        # reads = -0.8 * level plus a 1 mV bump at the middle level, referred to a 1 V span
        levels = [1.6, 2.1, 2.6]
        reads = [-0.8 * level for level in levels]
        reads[1] -= 0.0008
        got_levels, inl = figures.inl_curve(levels, reads)
        self.assertEqual(got_levels, levels)
        # the fit moves down by a third of the dip, so the reads sit 0.27 mV above it at the ends
        # and 0.53 mV below it in the middle, and the negative gain turns both signs at the level
        self.assertAlmostEqual(inl[0], -100 * (0.0008 / 3) / 0.8, places=6)
        self.assertAlmostEqual(inl[1], 100 * (2 * 0.0008 / 3) / 0.8, places=6)
        self.assertAlmostEqual(inl[2], inl[0], places=9)

    def test_sorted_by_level(self):
        levels, inl = figures.inl_curve([2.6, 1.6, 2.1], [0.0, 1.0, 0.5])
        self.assertEqual(levels, [1.6, 2.1, 2.6])
        self.assertTrue(all(abs(value) < 1e-9 for value in inl))


class Transient(unittest.TestCase):
    def test_seconds_to_nanoseconds(self):
        text = "\n".join(f"{index * 1e-9} {0.1 * index}" for index in range(600))
        times, volts = figures.transient(text)
        self.assertAlmostEqual(times[5], 5.0)
        self.assertAlmostEqual(volts[5], 0.5)

    def test_missing_or_garbled_fails(self):
        with self.assertRaises(MeasureError):
            figures.transient("")
        with self.assertRaises(MeasureError):
            figures.transient("\n".join(f"{index}e-9 1.0 2.0" for index in range(600)))
        with self.assertRaises(MeasureError):
            figures.transient("\n".join(f"{index}e-9 1.0" for index in range(300)))


class Source(unittest.TestCase):
    def test_bench_decides(self):
        cases = {"pipeline.worst_error_mv": "extracted", "edges.gap_ns": "schematic",
                 "model.model_read_gain": "model", "logic.failures": "RTL",
                 "flow.hold_slack_ns": "routed sequencer"}
        for figure, expected in cases.items():
            self.assertEqual(figures.source({"name": "row", "figure": figure}), expected)
        self.assertEqual(figures.source({"name": "model_gain", "figure": "model.gain_error_pct"}),
                         "model against extracted")


class Table(unittest.TestCase):
    def write(self, folder, rows):
        path = Path(folder, "values.csv")
        with open(path, "w", newline="") as handle:
            writer = csv.writer(handle)
            writer.writerow(["row", "where", "value", "unit", "netlist"])
            writer.writerows(rows)
        return path

    def rows(self, values):
        # every row of the project at one value, then the given values of pattern
        rows = [[row["name"], "tt", "1.0", "mV", "layout"] for row in figures.spec_rows()
                if row["name"] != "pattern"]
        return rows + [["pattern", where, value, "mV", "layout"] for where, value in values]

    def test_least_typical_greatest_in_both_orders(self):
        for order in ([("ss_cold", "0.9"), ("tt", "1.0"), ("ff_hot", "1.2")],
                      [("ff_hot", "1.2"), ("tt", "1.0"), ("ss_cold", "0.9")]):
            with tempfile.TemporaryDirectory() as folder:
                text = figures.table(self.write(folder, self.rows(order)), "run x")
            block = text.split("   * - pattern\n")[1].split("   * -")[0]
            self.assertEqual(block.split("\n")[:3], ["     - 0.9", "     - 1", "     - 1.2"])
            self.assertIn("extracted", block)

    def test_typical_nearer_the_limit_in_both_orders(self):
        for order in (("80.0", "70.0"), ("70.0", "80.0")):
            rows = [[row["name"], "tt", "90.0", "deg", "layout"] for row in figures.spec_rows()
                    if row["name"] != "read_amp_phase_margin"]
            rows += [["read_amp_phase_margin", "tt", value, "deg", "layout"] for value in order]
            with tempfile.TemporaryDirectory() as folder:
                text = figures.table(self.write(folder, rows), "run x")
            block = text.split("   * - read_amp_phase_margin\n")[1].split("   * -")[0]
            self.assertEqual(block.split("\n")[:3], ["     - 70", "     - 70", "     - 80"])

    def test_missing_row_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = self.write(folder, [["pattern", "tt", "1.0", "mV", "layout"]])
            with self.assertRaises(MeasureError):
                figures.table(path, "run x")


if __name__ == "__main__":
    unittest.main()

import unittest
from pathlib import Path

from measure import MeasureError
from measure.tester import cell_figures, parse_record, read_record

CASES = Path(__file__).parent / "cases"

# planted by tb/tester_cases_tb.sv, mV at the written level
PLANTED_PEDESTAL_MV = [0.8, -1.5, 2.6, 0.0, -0.4, 1.2, -2.9, 0.5, 3.1, -0.7, 0.3, -2.2, 1.7, -1.1, 0.9, -0.2]
PLANTED_DROOP_MV = [-0.6, -1.8, 0.4, -1.2, -0.3, -2.5, 0.9, -0.8, -1.5, 0.2, -0.5, -2.0, -1.0, 1.3, -0.7, -0.1]
EXTRA_HOLD_US = 4.0


def case(name):
    return CASES / f"tester_{name}.rec"


def record_text(samples, hold_ns=0, header=(1, 1, 1, 1, 1, 1, 1, 0)):
    slots = [(bit, 0, 2.05) for bit in header] + [(0, 1, value) for value in samples]
    lines = [f"hold_ns {hold_ns}"]
    lines += [f"{index} {hdr} {valid} {out:.7f}" for index, (hdr, valid, out) in enumerate(slots)]
    return "\n".join(lines) + "\n"


class KnownAnswer(unittest.TestCase):
    # cell 2 sits 3 mV high and cell 9 2 mV low, and cell 5 rises 0.8 mV over 4 us at out
    short = [1.65] * 16
    short[2] += 0.003
    short[9] -= 0.002
    long = list(short)
    long[5] += 0.0008

    def figures(self, gain=None):
        return cell_figures(parse_record(record_text(self.short, 100)),
                            parse_record(record_text(self.long, 4100)), gain)

    def test_pedestals(self):
        pedestals = [cell.pedestal_mv for cell in self.figures()]
        self.assertAlmostEqual(pedestals[2], 3.0 - 1.0 / 16, places=4)
        self.assertAlmostEqual(pedestals[9], -2.0 - 1.0 / 16, places=4)
        self.assertAlmostEqual(pedestals[0], -1.0 / 16, places=4)

    def test_droop(self):
        droops = [cell.droop_mv_per_us for cell in self.figures()]
        self.assertAlmostEqual(droops[5], 0.2, places=5)
        self.assertAlmostEqual(max(abs(value) for index, value in enumerate(droops) if index != 5), 0, places=5)

    def test_either_order(self):
        forward = self.figures()
        backward = cell_figures(parse_record(record_text(self.long, 4100)),
                                parse_record(record_text(self.short, 100)))
        self.assertEqual(forward, backward)

    def test_referred_to_written_level(self):
        # out falls as the level rises, so a cell that reads high at out sits low at the cell
        cells = self.figures(gain=-0.8)
        self.assertAlmostEqual(cells[2].pedestal_mv, -(3.0 - 1.0 / 16) / 0.8, places=4)
        self.assertAlmostEqual(cells[5].droop_mv_per_us, -0.25, places=5)

    def test_cells_in_address_order(self):
        self.assertEqual([cell.cell for cell in self.figures()], list(range(16)))


class PlantedInModelRecords(unittest.TestCase):
    """Model records with planted offsets, less the same records without them, against the plant."""

    @classmethod
    def setUpClass(cls):
        low = read_record(case("gain_low")).samples
        high = read_record(case("gain_high")).samples
        cls.gains = [after - before for before, after in zip(low, high)]
        cls.clean = cell_figures(case("clean_short"), case("clean_long"))
        cls.planted = cell_figures(case("planted_long"), case("planted_short"))

    def test_model_gain_is_plausible(self):
        for gain in self.gains:
            self.assertTrue(-1.0 < gain < -0.6, gain)

    def test_planted_pedestals(self):
        at_out = [gain * planted for gain, planted in zip(self.gains, PLANTED_PEDESTAL_MV)]
        mean = sum(at_out) / 16
        for index in range(16):
            found = self.planted[index].pedestal_mv - self.clean[index].pedestal_mv
            self.assertAlmostEqual(found, at_out[index] - mean, delta=0.002, msg=f"cell {index}")

    def test_planted_droops(self):
        for index in range(16):
            found = self.planted[index].droop_mv_per_us - self.clean[index].droop_mv_per_us
            expected = self.gains[index] * PLANTED_DROOP_MV[index] / EXTRA_HOLD_US
            self.assertAlmostEqual(found, expected, delta=0.001, msg=f"cell {index}")

    def test_referred_to_written_level(self):
        gain = sum(self.gains) / 16
        planted = cell_figures(case("planted_short"), case("planted_long"), gain)
        clean = cell_figures(case("clean_short"), case("clean_long"), gain)
        mean = sum(PLANTED_PEDESTAL_MV) / 16
        for index in range(16):
            self.assertAlmostEqual(planted[index].pedestal_mv - clean[index].pedestal_mv,
                                   PLANTED_PEDESTAL_MV[index] - mean, delta=0.01, msg=f"cell {index}")
            self.assertAlmostEqual(planted[index].droop_mv_per_us - clean[index].droop_mv_per_us,
                                   PLANTED_DROOP_MV[index] / EXTRA_HOLD_US, delta=0.005, msg=f"cell {index}")


class BadRecords(unittest.TestCase):
    good = case("clean_short")

    def lines(self):
        return self.good.read_text().splitlines()

    def assertRefused(self, text, pattern):
        with self.assertRaisesRegex(MeasureError, pattern):
            parse_record(text)

    def test_good_record_reads(self):
        record = read_record(self.good)
        self.assertEqual((record.hold_ns, record.pointer, len(record.samples)), (0, 15, 16))

    def test_missing_file(self):
        with self.assertRaises(MeasureError):
            read_record(CASES / "tester_none.rec")

    def test_empty_file(self):
        self.assertRefused("# nothing\n", "no hold_ns")

    def test_refused_request_in_model_record(self):
        with self.assertRaisesRegex(MeasureError, "error bit"):
            read_record(case("refused"))

    def test_reset_cuts_model_record_short(self):
        with self.assertRaisesRegex(MeasureError, "short record.*has 9"):
            read_record(case("reset"))

    def test_last_sample_missing(self):
        self.assertRefused("\n".join(self.lines()[:-1]), "short record")

    def test_header_only(self):
        self.assertRefused("\n".join(self.lines()[:7]), "short record")

    def test_extra_sample(self):
        lines = self.lines()
        self.assertRefused("\n".join(lines + ["24 0 1 1.6500000"]), "too many samples")

    def test_pointer_disagrees_with_samples(self):
        # pointer 14 (1110) with 16 samples
        self.assertRefused(record_text([1.65] * 16, header=(1, 1, 1, 1, 1, 1, 0, 0)), "pointer 14 asks for 15")

    def test_header_not_111(self):
        self.assertRefused(record_text([1.65] * 16, header=(1, 0, 1, 1, 1, 1, 1, 0)), "starts 101")

    def test_error_bit(self):
        self.assertRefused(record_text([1.65] * 16, header=(1, 1, 1, 1, 1, 1, 1, 1)), "error bit")

    def test_garbled_number(self):
        lines = self.lines()
        lines[-1] = lines[-1].rsplit(" ", 1)[0] + " 1.6x5"
        self.assertRefused("\n".join(lines), "not a number")

    def test_garbled_line(self):
        lines = self.lines()
        lines[-3] = lines[-3].replace(" ", "", 1)
        self.assertRefused("\n".join(lines), "not a slot line|where slot")

    def test_dropped_line(self):
        lines = self.lines()
        del lines[10]
        self.assertRefused("\n".join(lines), "where slot")

    def test_no_hold(self):
        self.assertRefused("\n".join(line for line in self.lines() if not line.startswith("hold_ns")), "no hold_ns")

    def test_second_hold(self):
        lines = self.lines()
        self.assertRefused("\n".join(lines[:3] + lines[2:]), "second hold_ns")

    def test_not_finite(self):
        self.assertRefused(record_text([1.65] * 15 + [float("nan")]), "not finite")

    def test_equal_holds(self):
        with self.assertRaisesRegex(MeasureError, "no droop"):
            cell_figures(self.good, self.good)


if __name__ == "__main__":
    unittest.main()

import io
import shutil
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout
from pathlib import Path

from flow import reports
from flow.reports import ReportError

CASES = Path(__file__).parent / "cases"

# Own test cases from flow runs on the sequencer. The DRC report has no comment syntax: it comes
# from a run whose detailed routing was stopped after two iterations (DETAILED_ROUTE_END_ITERATION=1),
# which left 54 violations, and flow_route_stopped.log is that run's log.
SLACK = (CASES / "flow_corner_slack.rpt").read_text()
CLEAN_LOG = (CASES / "flow_route.log").read_text()
STOPPED_LOG = (CASES / "flow_route_stopped.log").read_text()
STOPPED_DRC = (CASES / "flow_route_stopped_drc.rpt").read_text()


def path(side, corner, slack, group="clk"):
    status = "MET" if slack >= 0 else "VIOLATED"
    return (
        "Startpoint: a (rising edge-triggered flip-flop clocked by clk)\n"
        "Endpoint: b (rising edge-triggered flip-flop clocked by clk)\n"
        f"Path Group: {group}\nPath Type: {side}\nCorner: {corner}\n\n"
        "                                        1.0000   data required time\n"
        f"                                        {slack:.4f}   slack ({status})\n\n\n"
    )


def report(paths):
    worst = {side: min(slack for path_side, _, slack in paths if path_side == side) for side in ("max", "min")}
    text = f"worst slack max {worst['max']:.4f}\nworst slack min {worst['min']:.4f}\n"
    return text + "".join(path(*entry) for entry in paths)


BALANCED = [("max", "slow", 0.7), ("min", "slow", 0.2), ("max", "fast", 2.3), ("min", "fast", 0.1)]


class CornerSlack(unittest.TestCase):
    def test_flow_run(self):
        slack = reports.corner_slack(SLACK)
        self.assertEqual(slack["setup"], {"slow": 0.7442, "fast": 2.3648})
        self.assertEqual(slack["hold"], {"slow": 0.1383, "fast": 0.0603})

    def test_worst_group_at_each_corner(self):
        # the asynchronous group's removal path is the worst hold path at slow
        text = SLACK.replace("0.4723   slack (MET)", "0.0900   slack (MET)")
        self.assertEqual(reports.corner_slack(text)["hold"]["slow"], 0.09)

    def test_worst_setup_in_either_corner(self):
        slow_worse = reports.corner_slack(report(BALANCED))
        self.assertEqual(min(slow_worse["setup"].values()), 0.7)
        swapped = [("max", "slow", 2.3), ("min", "slow", 0.2), ("max", "fast", 0.7), ("min", "fast", 0.1)]
        fast_worse = reports.corner_slack(report(swapped))
        self.assertEqual(fast_worse["setup"], {"slow": 2.3, "fast": 0.7})

    def test_worst_hold_in_either_corner(self):
        fast_worse = reports.corner_slack(report(BALANCED))
        self.assertEqual(fast_worse["hold"], {"slow": 0.2, "fast": 0.1})
        swapped = [("max", "slow", 0.7), ("min", "slow", 0.1), ("max", "fast", 2.3), ("min", "fast", 0.2)]
        slow_worse = reports.corner_slack(report(swapped))
        self.assertEqual(slow_worse["hold"], {"slow": 0.1, "fast": 0.2})

    def test_negative_slack_keeps_its_sign(self):
        paths = [("max", "slow", -0.25), ("min", "slow", 0.2), ("max", "fast", 2.3), ("min", "fast", -0.03)]
        slack = reports.corner_slack(report(paths))
        self.assertEqual(slack["setup"]["slow"], -0.25)
        self.assertEqual(slack["hold"]["fast"], -0.03)

    def test_sign_against_status(self):
        with self.assertRaises(ReportError):
            reports.corner_slack(SLACK.replace("0.7442   slack (MET)", "-0.7442   slack (MET)"))
        with self.assertRaises(ReportError):
            reports.corner_slack(SLACK.replace("0.0603   slack (MET)", "0.0603   slack (VIOLATED)"))

    def test_miss_rounded_to_zero_fails(self):
        paths = report(BALANCED).replace("0.1000   slack (MET)", "-0.0000   slack (VIOLATED)")
        with self.assertRaises(ReportError):
            reports.corner_slack(paths)

    def test_wrong_corner(self):
        with self.assertRaises(ReportError):
            reports.corner_slack(SLACK.replace("Corner: fast", "Corner: typ"))
        with self.assertRaises(ReportError):
            reports.corner_slack(report(BALANCED), corners=("slow", "nokit"))
        with self.assertRaises(ReportError):
            reports.corner_slack(report(BALANCED + [("max", "typ", -1.0)]))

    def test_missing_corner(self):
        only_slow = [entry for entry in BALANCED if entry[1] == "slow"]
        with self.assertRaises(ReportError):
            reports.corner_slack(report(only_slow))

    def test_missing_hold_paths(self):
        setup_only = SLACK.split("Startpoint:")
        text = "Startpoint:".join(part for part in setup_only if "Path Type: min" not in part)
        with self.assertRaises(ReportError):
            reports.corner_slack(text)

    def test_worst_line_must_agree(self):
        with self.assertRaises(ReportError):
            reports.corner_slack(SLACK.replace("worst slack max 0.7442", "worst slack max 2.3648"))
        with self.assertRaises(ReportError):
            reports.corner_slack(SLACK.replace("worst slack min 0.0603\n", ""))

    def test_unconstrained_design(self):
        with self.assertRaises(ReportError):
            reports.corner_slack("worst slack max INF\nworst slack min INF\n")

    def test_garbled(self):
        with self.assertRaises(ReportError):
            reports.corner_slack(SLACK.replace("0.7442   slack (MET)", "0.74x2   slack (MET)"))
        with self.assertRaises(ReportError):
            reports.corner_slack(SLACK.replace("Path Type: max", "Path Type: maximum", 1))
        with self.assertRaises(ReportError):
            reports.corner_slack("")


class RouteViolations(unittest.TestCase):
    def test_clean_route(self):
        self.assertEqual(reports.route_violations("", CLEAN_LOG), 0)

    def test_stopped_route(self):
        self.assertEqual(reports.route_violations(STOPPED_DRC, STOPPED_LOG), 54)

    def test_report_and_log_disagree(self):
        with self.assertRaises(ReportError):
            reports.route_violations("", STOPPED_LOG)
        with self.assertRaises(ReportError):
            reports.route_violations(STOPPED_DRC, CLEAN_LOG)

    def test_log_without_count(self):
        log = "\n".join(line for line in CLEAN_LOG.splitlines() if "Number of violations" not in line)
        with self.assertRaises(ReportError):
            reports.route_violations("", log)

    def test_unfinished_route(self):
        log = CLEAN_LOG.split("[INFO DRT-0198]")[0]
        with self.assertRaises(ReportError):
            reports.route_violations("", log)

    def test_garbled_report(self):
        with self.assertRaises(ReportError):
            reports.route_violations(STOPPED_DRC.replace("violation type:", "violation:"), STOPPED_LOG)


class Figures(unittest.TestCase):
    def work(self, drop=None):
        folder = Path(tempfile.mkdtemp())
        self.addCleanup(shutil.rmtree, folder)
        (folder / reports.REPORTS).mkdir(parents=True)
        (folder / reports.LOGS).mkdir(parents=True)
        (folder / reports.REPORTS / "6_corner_slack.rpt").write_text(SLACK)
        (folder / reports.REPORTS / "5_route_drc.rpt").write_text("")
        (folder / reports.LOGS / "5_2_route.log").write_text(CLEAN_LOG)
        if drop:
            (folder / drop).unlink()
        return folder

    def run_main(self, folder):
        out, err = io.StringIO(), io.StringIO()
        with redirect_stdout(out), redirect_stderr(err):
            status = reports.main(["reports", str(folder)])
        return status, out.getvalue()

    def test_printed_figures(self):
        status, out = self.run_main(self.work())
        self.assertEqual(status, 0)
        self.assertIn("setup_slack_ns = 0.7442\n", out)
        self.assertIn("hold_slack_ns = 0.0603\n", out)
        self.assertIn("route_violations = 0\n", out)

    def test_missing_reports(self):
        for name in (f"{reports.REPORTS}/6_corner_slack.rpt", f"{reports.REPORTS}/5_route_drc.rpt",
                     f"{reports.LOGS}/5_2_route.log"):
            with self.subTest(name=name):
                status, out = self.run_main(self.work(drop=name))
                self.assertNotEqual(status, 0)
                self.assertNotIn(" = ", out)


if __name__ == "__main__":
    unittest.main()

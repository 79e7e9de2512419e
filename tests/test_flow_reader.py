#!/usr/bin/env python3
# ============================================================================
# test_flow_reader.py  figures read from a flow run
# ============================================================================
import pathlib
import shutil
import subprocess
import sys
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))
import flow_report  # noqa: E402
from flow_report import ReportError  # noqa: E402


def case(name):
    return (CASES / name).read_text()


def make_run(folder, slow="flow_slow.rpt", fast="flow_fast.rpt", slow_sdc="flow_session.sdc",
             fast_sdc="flow_session.sdc", route="flow_route.log"):
    folder = pathlib.Path(folder)
    (folder / "timing").mkdir()
    (folder / flow_report.ROUTE_LOG).parent.mkdir(parents=True)
    for name, target in ((slow, "timing/slow.rpt"), (fast, "timing/fast.rpt"),
                         (slow_sdc, "timing/slow.sdc"), (fast_sdc, "timing/fast.sdc"),
                         (route, flow_report.ROUTE_LOG)):
        if name:
            shutil.copy(CASES / name, folder / target)
    return folder


# ----------------------------------------------------------------------------
# Slack
# ----------------------------------------------------------------------------
class Slack(unittest.TestCase):
    def test_known_report(self):
        self.assertEqual(flow_report.read_slack(case("flow_slow.rpt"), "slow"), (0.3125, 0.0871))

    def test_negative_keeps_sign(self):
        self.assertEqual(flow_report.read_slack(case("flow_negative.rpt"), "slow"), (-2.84, -0.031))

    def test_missing_hold(self):
        with self.assertRaisesRegex(ReportError, "no worst slack min"):
            flow_report.read_slack(case("flow_missing.rpt"), "slow")

    def test_garbled_line(self):
        with self.assertRaisesRegex(ReportError, "unreadable slack line"):
            flow_report.read_slack(case("flow_garbled.rpt"), "slow")

    def test_unconstrained_endpoints(self):
        with self.assertRaisesRegex(ReportError, "unconstrained"):
            flow_report.read_slack(case("flow_unconstrained.rpt"), "slow")

    def test_empty(self):
        with self.assertRaises(ReportError):
            flow_report.read_slack("", "slow")


# ----------------------------------------------------------------------------
# Derate
# ----------------------------------------------------------------------------
class Derate(unittest.TestCase):
    def test_known_session(self):
        self.assertEqual(flow_report.read_derate(case("flow_session.sdc"), "slow"), 5.0)

    def test_smallest_of_early_late_and_nets(self):
        # early 3%, late 5% on cells and 4% on nets
        self.assertEqual(flow_report.read_derate(case("flow_session_uneven.sdc"), "slow"), 3.0)

    def test_nets_left_out(self):
        self.assertEqual(flow_report.read_derate(case("flow_session_cells.sdc"), "slow"), 0.0)

    def test_missing_clock(self):
        with self.assertRaisesRegex(ReportError, "ref_clk"):
            flow_report.read_derate(case("flow_session_one_clock.sdc"), "slow")

    def test_garbled_line(self):
        with self.assertRaisesRegex(ReportError, "unreadable derate line"):
            flow_report.read_derate(case("flow_session_garbled.sdc"), "slow")


# ----------------------------------------------------------------------------
# Routing
# ----------------------------------------------------------------------------
class Route(unittest.TestCase):
    def test_last_counts(self):
        self.assertEqual(flow_report.read_route(case("flow_route.log"), "route"), (3, 2))

    def test_no_antenna_check(self):
        with self.assertRaisesRegex(ReportError, "no antenna check"):
            flow_report.read_route(case("flow_route_no_antenna.log"), "route")

    def test_garbled_count(self):
        with self.assertRaisesRegex(ReportError, "unreadable line"):
            flow_report.read_route(case("flow_route_garbled.log"), "route")


# ----------------------------------------------------------------------------
# Run folder and command
# ----------------------------------------------------------------------------
class RunFolder(unittest.TestCase):
    def test_figures(self):
        with tempfile.TemporaryDirectory() as folder:
            found = flow_report.figures(make_run(folder))
        self.assertEqual(found, {
            "setup_slack_slow_ns": 0.3125, "hold_slack_slow_ns": 0.0871,
            "setup_slack_fast_ns": 2.0417, "hold_slack_fast_ns": 0.1502,
            "derate_pct": 5.0, "route_violations": 3, "antenna_violations": 2})

    def test_smaller_derate_in_either_corner(self):
        for slow_sdc, fast_sdc in (("flow_session.sdc", "flow_session_uneven.sdc"),
                                   ("flow_session_uneven.sdc", "flow_session.sdc")):
            with tempfile.TemporaryDirectory() as folder:
                found = flow_report.figures(make_run(folder, slow_sdc=slow_sdc, fast_sdc=fast_sdc))
            self.assertEqual(found["derate_pct"], 3.0)

    def test_corners_kept_apart(self):
        with tempfile.TemporaryDirectory() as folder:
            found = flow_report.figures(make_run(folder, slow="flow_negative.rpt"))
        self.assertEqual(found["setup_slack_slow_ns"], -2.84)
        self.assertEqual(found["setup_slack_fast_ns"], 2.0417)

    def test_missing_report(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaisesRegex(ReportError, "fast.rpt"):
                flow_report.figures(make_run(folder, fast=None))

    def test_command_prints_figures(self):
        with tempfile.TemporaryDirectory() as folder:
            run = subprocess.run([sys.executable, str(ROOT / "benches" / "flow_report.py"), str(make_run(folder))],
                                 capture_output=True, text=True)
        self.assertEqual(run.returncode, 0, run.stderr)
        self.assertEqual(run.stdout.splitlines(), [
            "setup_slack_slow_ns = 0.3125", "hold_slack_slow_ns = 0.0871",
            "setup_slack_fast_ns = 2.0417", "hold_slack_fast_ns = 0.1502",
            "derate_pct = 5.0000", "route_violations = 3", "antenna_violations = 2"])

    def test_command_fails_on_missing_route_log(self):
        with tempfile.TemporaryDirectory() as folder:
            run = subprocess.run([sys.executable, str(ROOT / "benches" / "flow_report.py"),
                                  str(make_run(folder, route=None))], capture_output=True, text=True)
        self.assertNotEqual(run.returncode, 0)
        self.assertEqual(run.stdout, "")
        self.assertIn("5_2_route.log", run.stderr)


if __name__ == "__main__":
    unittest.main()

#!/usr/bin/env python3
"""Tests of flow/figures.py on stored and altered flow reports."""

import shutil
import subprocess
import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "flow" / "figures.py"
SCRATCH = ROOT / "build" / "flow_tests"
GARBLED = CASES / "flow_garbled"
ROUTE = "5_2_route.json"


def run(case):
    return subprocess.run(
        [sys.executable, str(SCRIPT), str(case / ROUTE), str(case)],
        capture_output=True, text=True)


class Figures(unittest.TestCase):

    def copy(self, case="flow_known"):
        target = SCRATCH / self.id().rsplit(".", 1)[-1]
        shutil.rmtree(target, ignore_errors=True)
        shutil.copytree(CASES / case, target)
        return target

    def assertFails(self, case, reason):
        result = run(case)
        self.assertEqual(result.returncode, 1, result.stdout)
        self.assertEqual(result.stdout, "")
        self.assertIn(reason, result.stderr)

    # Known answers
    # Setup is worst at slow, hold at fast, and the worst path of a report is
    # the second group in one file and the first in another.
    def test_known(self):
        result = run(CASES / "flow_known")
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(result.stdout.splitlines(), [
            "route_violations = 3",
            "setup_slack_ns = 12.3456",
            "hold_slack_ns = -0.0420",
            "setup_slack_slow_ns = 12.3456",
            "setup_slack_fast_ns = 20.5000",
            "hold_slack_slow_ns = 0.2842",
            "hold_slack_fast_ns = -0.0420",
        ])

    # The other order at both levels, and 7.25 against 130 would lose a text comparison.
    def test_reversed(self):
        result = run(CASES / "flow_reversed")
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(result.stdout.splitlines(), [
            "route_violations = 0",
            "setup_slack_ns = 7.2500",
            "hold_slack_ns = -1.5000",
            "setup_slack_slow_ns = 130.0000",
            "setup_slack_fast_ns = 7.2500",
            "hold_slack_slow_ns = -1.5000",
            "hold_slack_fast_ns = 0.1192",
        ])

    # Wrong or missing reports
    def test_missing_report(self):
        case = self.copy()
        (case / "hold_fast.rpt").unlink()
        self.assertFails(case, "hold_fast.rpt")

    def test_missing_route_metrics(self):
        case = self.copy()
        (case / ROUTE).unlink()
        self.assertFails(case, ROUTE)

    def test_swapped_corners(self):
        case = self.copy()
        (case / "setup_slow.rpt").rename(case / "spare.rpt")
        (case / "setup_fast.rpt").rename(case / "setup_slow.rpt")
        (case / "spare.rpt").rename(case / "setup_fast.rpt")
        self.assertFails(case, "not a report of the slow corner")

    def test_hold_report_as_setup(self):
        case = self.copy()
        shutil.copy(case / "hold_slow.rpt", case / "setup_slow.rpt")
        self.assertFails(case, "want max")

    def test_garbled_reports(self):
        for name, reason in [
                ("no_paths.rpt", "no timed path"),
                ("cut.rpt", "no timed path"),
                ("unreadable_slack.rpt", "unreadable slack line"),
                ("sign_flipped.rpt", "slack -0.0420 marked MET")]:
            with self.subTest(name):
                case = self.copy()
                corner = "fast" if name == "sign_flipped.rpt" else "slow"
                check = "hold" if name == "sign_flipped.rpt" else "setup"
                shutil.copy(GARBLED / name, case / f"{check}_{corner}.rpt")
                self.assertFails(case, reason)

    def test_garbled_route_metrics(self):
        for name in ["route_no_final.json", "route_cut.json", "route_text.json"]:
            with self.subTest(name):
                case = self.copy()
                shutil.copy(GARBLED / name, case / ROUTE)
                self.assertFails(case, ROUTE)


if __name__ == "__main__":
    unittest.main()

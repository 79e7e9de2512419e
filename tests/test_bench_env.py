#!/usr/bin/env python3
# ============================================================================
# test_bench_env.py  ngspice log check shared by the benches
# ============================================================================
import pathlib
import sys
import unittest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
from bench_env import ngspice_failure  # noqa: E402

CLEAN = """Circuit: lane
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
No. of Data Rows : 15631
Note: Simulation executed from .control section
"""


class NgspiceFailure(unittest.TestCase):
    def test_clean_log(self):
        self.assertIsNone(ngspice_failure(CLEAN))

    def test_error_line(self):
        text = CLEAN + "Error: unknown subckt: xlane.xcore\n"
        self.assertEqual(ngspice_failure(text), "Error: unknown subckt: xlane.xcore")

    def test_stopped_transient(self):
        text = "doAnalyses: TRAN:  Timestep too small; time = 1.2e-08, timestep = 1.25e-20\n" + CLEAN
        self.assertIn("Timestep too small", ngspice_failure(text))

    def test_aborted_and_missing_vector(self):
        self.assertIn("aborted", ngspice_failure(CLEAN + "simulation(s) aborted\n"))
        self.assertIn("no such vector", ngspice_failure("Error(parse): no such vector v(d0q4)\n"))
        self.assertIn("no such vector", ngspice_failure("wrdata: no such vector v(xlane.up)\n"))

    def test_first_failure_is_given(self):
        text = "Error: first\nsimulation(s) aborted\n"
        self.assertEqual(ngspice_failure(text), "Error: first")

    def test_error_inside_a_word_is_not_a_failure(self):
        self.assertIsNone(ngspice_failure("demux_errors = 0\nlane errors = 0\n"))


if __name__ == "__main__":
    unittest.main()

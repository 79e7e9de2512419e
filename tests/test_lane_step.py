#!/usr/bin/env python3
# ============================================================================
# test_lane_step.py  lane step rerun readers
# ============================================================================
import json
import pathlib
import sys
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import lane_step  # noqa: E402
from bench_env import BenchError  # noqa: E402

RUSAGE = (ROOT / "tests" / "cases" / "lane_step_rusage.txt").read_text()
DECK = (ROOT / "benches" / "model" / "lane.spice").read_text()
RUN = {"bits": 10, "pd_en": 1, "first_bit_s": 2e-9, "stop_s": 1.0e-8, "vdd": 1.71}


# ----------------------------------------------------------------------------
# Statistics
# ----------------------------------------------------------------------------
class Statistics(unittest.TestCase):
    def test_known_answer(self):
        figures = lane_step.read_statistics(RUSAGE)
        self.assertEqual(figures["time_points"], 2068)
        self.assertEqual(figures["accepted_points"], 2068)
        self.assertEqual(figures["rejected_points"], 0)
        self.assertEqual(figures["iterations"], 4134)
        self.assertAlmostEqual(figures["netlist_parse_s"], 7.4854e-05)
        self.assertAlmostEqual(figures["matrix_load_s"], 0.00187107)
        self.assertAlmostEqual(figures["transient_s"], 0.0185949)

    def test_garbled_value_fails(self):
        with self.assertRaises(BenchError):
            lane_step.read_statistics(RUSAGE.replace("Rejected timepoints = 0", "Rejected timepoints = x0"))

    def test_negative_value_fails(self):
        with self.assertRaises(BenchError):
            lane_step.read_statistics(RUSAGE.replace("Rejected timepoints = 0", "Rejected timepoints = -3"))

    def test_missing_line_fails(self):
        text = "\n".join(line for line in RUSAGE.splitlines() if not line.startswith("Transient timepoints"))
        with self.assertRaises(BenchError):
            lane_step.read_statistics(text)

    def test_doubled_line_fails(self):
        with self.assertRaises(BenchError):
            lane_step.read_statistics(RUSAGE + "\nTransient timepoints = 5\n")

    def test_empty_log_fails(self):
        with self.assertRaises(BenchError):
            lane_step.read_statistics("")


# ----------------------------------------------------------------------------
# Step
# ----------------------------------------------------------------------------
class Step(unittest.TestCase):
    def test_units(self):
        self.assertAlmostEqual(lane_step.parse_step("20p"), 20e-12)
        self.assertAlmostEqual(lane_step.parse_step("0.025n"), 25e-12)
        self.assertAlmostEqual(lane_step.parse_step("1e-11"), 10e-12)

    def test_garbled_fails(self):
        for text in ("twenty", "20x", "", "-20p", "0p", "2n"):
            with self.assertRaises(BenchError, msg=text):
                lane_step.parse_step(text)

    def test_deck_step_replaced(self):
        deck = lane_step.step_deck(DECK, "40p")
        self.assertEqual(lane_step.TRAN_LINE.findall(deck), [("40p", "$&lane_stop")])
        self.assertEqual(deck.replace("tran 40p", ""), DECK.replace(f"tran {self.deck_step()}", ""))

    def deck_step(self):
        return lane_step.TRAN_LINE.findall(DECK)[0][0]

    def test_deck_without_tran_fails(self):
        with self.assertRaises(BenchError):
            lane_step.step_deck(DECK.replace("tran ", "* tran "), "20p")

    def test_deck_with_two_tran_fails(self):
        line = f"tran {self.deck_step()} $&lane_stop"
        with self.assertRaises(BenchError):
            lane_step.step_deck(DECK.replace(line, line + "\n" + line), "20p")

    def test_garbled_step_fails_on_deck(self):
        with self.assertRaises(BenchError):
            lane_step.step_deck(DECK, "20q")


# ----------------------------------------------------------------------------
# Start-up file
# ----------------------------------------------------------------------------
class StartUp(unittest.TestCase):
    def test_found_above_run_folder(self):
        with tempfile.TemporaryDirectory() as folder:
            top = pathlib.Path(folder).resolve()
            (top / "spice").mkdir()
            (top / "spice" / ".spiceinit").write_text("set ngbehavior=hsa\n")
            run = top / "spec" / "lane" / "ss" / "lane"
            run.mkdir(parents=True)
            self.assertEqual(lane_step.find_init(run), top / "spice")

    def test_given_folder(self):
        with tempfile.TemporaryDirectory() as folder:
            (pathlib.Path(folder) / ".spiceinit").write_text("set ngbehavior=hsa\n")
            self.assertEqual(lane_step.find_init("/nonexistent", folder), pathlib.Path(folder))

    def test_missing_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            run = pathlib.Path(folder) / "lane"
            run.mkdir()
            with self.assertRaises(BenchError):
                lane_step.find_init(run, folder)


# ----------------------------------------------------------------------------
# Run record
# ----------------------------------------------------------------------------
class RunRecord(unittest.TestCase):
    def write(self, folder, text):
        (pathlib.Path(folder) / "lane_run.json").write_text(text)

    def test_known_answer(self):
        with tempfile.TemporaryDirectory() as folder:
            self.write(folder, json.dumps(RUN))
            self.assertEqual(lane_step.read_run(folder), RUN)

    def test_missing_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(BenchError):
                lane_step.read_run(folder)

    def test_garbled_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            self.write(folder, json.dumps(RUN)[:-3])
            with self.assertRaises(BenchError):
                lane_step.read_run(folder)

    def test_missing_key_fails(self):
        for key in lane_step.RUN_KEYS:
            with tempfile.TemporaryDirectory() as folder:
                self.write(folder, json.dumps({name: value for name, value in RUN.items() if name != key}))
                with self.assertRaises(BenchError, msg=key):
                    lane_step.read_run(folder)

    def test_text_value_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            self.write(folder, json.dumps(dict(RUN, stop_s="1e-8")))
            with self.assertRaises(BenchError):
                lane_step.read_run(folder)

    def test_stop_before_first_bit_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            self.write(folder, json.dumps(dict(RUN, stop_s=1e-9)))
            with self.assertRaises(BenchError):
                lane_step.read_run(folder)

    def test_rerun_of_folder_without_deck_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            top = pathlib.Path(folder)
            (top / "spice").mkdir()
            (top / "spice" / ".spiceinit").write_text("set ngbehavior=hsa\n")
            run = top / "lane"
            run.mkdir()
            self.write(run, json.dumps(RUN))
            (run / "setup.spice").write_text("* setup\n")
            with self.assertRaisesRegex(BenchError, "lane.spice was not written"):
                lane_step.rerun(run, "20p", top / "rerun")


if __name__ == "__main__":
    unittest.main()

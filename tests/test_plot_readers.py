#!/usr/bin/python3
# ============================================================================
# test_plot_readers.py  plot run list and model output readers
# ============================================================================
import csv
import pathlib
import sys
import tempfile
import unittest

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import plot_lane  # noqa: E402
import plot_model  # noqa: E402
import plot_runs  # noqa: E402
from plot_runs import PlotError  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]

BATHTUB = """bathtub_step = -0.5,900,1000,1
bathtub_step = -0.25,0,1000,1
bathtub_step = 0,0,1000,1
bathtub_step = 0.25,3,1000,1
bathtub_step = 0.5,480,990,1
bathtub_open_low_ui = -0.25
bathtub_open_high_ui = 0
step_bits = 1000
monitor_step = 0,4
monitor_step = 1,0
"""

TRACE = """time_us,band,fine,integ,state,lock
0.008,16,100,32,-1,0
1.384,16,100,32,1,0
40.5,15,139,32,3,0
61.25,15,139,32,5,1
70.0,15,139,31,5,1
"""


class Folder(unittest.TestCase):
    def setUp(self):
        self.temporary = tempfile.TemporaryDirectory()
        self.folder = pathlib.Path(self.temporary.name)

    def tearDown(self):
        self.temporary.cleanup()

    def write(self, name, text):
        path = self.folder / name
        path.write_text(text)
        return path


# ----------------------------------------------------------------------------
# Run list
# ----------------------------------------------------------------------------
class RunList(Folder):
    def rows(self, path):
        with path.open(newline="") as table:
            return list(csv.DictReader(table))

    def test_rows_are_replaced_by_file_and_kept_sorted(self):
        path = self.folder / "runs.csv"
        plot_runs.record(path, "b.png", "model", "ss", "run b", "first b")
        plot_runs.record(path, "a.png", "layout", "none", "run a", "only a")
        plot_runs.record(path, "b.png", "model", "ss", "run b", "second b")
        rows = self.rows(path)
        self.assertEqual([row["file"] for row in rows], ["a.png", "b.png"])
        self.assertEqual(rows[1]["caption"], "second b")
        self.assertEqual(path.read_text().splitlines()[0], "file,kind,corner,run,caption")

    def test_captions_with_commas_survive(self):
        path = self.folder / "runs.csv"
        plot_runs.record(path, "eye.png", "extracted", "tt", "lane, tt", "64 settling, 127 compared bits")
        self.assertEqual(self.rows(path)[0]["caption"], "64 settling, 127 compared bits")

    def test_unknown_kind_or_empty_field_fails(self):
        path = self.folder / "runs.csv"
        with self.assertRaises(PlotError):
            plot_runs.record(path, "a.png", "transistor", "tt", "run", "caption")
        with self.assertRaises(PlotError):
            plot_runs.record(path, "a.png", "model", "tt", "run", " ")
        self.assertFalse(path.exists())

    def test_garbled_list_fails(self):
        path = self.write("runs.csv", "file,kind,run\nx.png,model,r\n")
        with self.assertRaises(PlotError):
            plot_runs.record(path, "a.png", "model", "tt", "run", "caption")

    def test_run_name_reads_the_commit_or_fails_on_a_missing_folder(self):
        name = plot_runs.run_name(ROOT / "benches")
        self.assertRegex(name, r" at [0-9a-f]{7,}$")
        self.assertEqual(plot_runs.run_name(self.folder), str(self.folder))
        with self.assertRaises(PlotError):
            plot_runs.run_name(self.folder / "absent")


# ----------------------------------------------------------------------------
# Model outputs
# ----------------------------------------------------------------------------
class ModelOutputs(Folder):
    def test_bathtub_steps_and_monitor_counts(self):
        figures, table, monitor = plot_model.read_bathtub(self.write("bathtub.txt", BATHTUB))
        self.assertEqual(table.shape, (5, 4))
        self.assertEqual(list(table[:, 0]), [-0.5, -0.25, 0.0, 0.25, 0.5])
        self.assertEqual(list(table[:, 1]), [900, 0, 0, 3, 480])
        self.assertEqual(figures["bathtub_open_low_ui"], -0.25)
        self.assertEqual(monitor.tolist(), [[0, 4], [1, 0]])

    def test_bathtub_out_of_order_or_one_sided_fails(self):
        swapped = BATHTUB.replace("bathtub_step = -0.25,0,1000,1\nbathtub_step = 0,0,1000,1",
                                  "bathtub_step = 0,0,1000,1\nbathtub_step = -0.25,0,1000,1")
        one_sided = "\n".join(line for line in BATHTUB.splitlines() if "= -0." not in line) + "\n"
        for name, text in (("swapped", swapped), ("one_sided", one_sided)):
            with self.subTest(name), self.assertRaises(PlotError):
                plot_model.read_bathtub(self.write(f"{name}.txt", text))

    def test_bathtub_without_bits_or_figures_fails(self):
        cases = {
            "no_bits": BATHTUB.replace("0.25,3,1000,1", "0.25,3,0,1"),
            "short_row": BATHTUB.replace("0.25,3,1000,1", "0.25,3"),
            "no_opening": BATHTUB.replace("bathtub_open_high_ui = 0\n", ""),
            "no_steps": "".join(line + "\n" for line in BATHTUB.splitlines() if "bathtub_step" not in line),
        }
        for name, text in cases.items():
            with self.subTest(name), self.assertRaises(PlotError):
                plot_model.read_bathtub(self.write(f"{name}.txt", text))

    def test_unparsed_or_garbled_lines_fail(self):
        for name, text in (("stray", BATHTUB + "datcor_model: warning\n"),
                           ("word", BATHTUB.replace("step_bits = 1000", "step_bits = many"))):
            with self.subTest(name), self.assertRaises(PlotError):
                plot_model.read_output(self.write(f"{name}.txt", text))
        with self.assertRaises(PlotError):
            plot_model.read_output(self.folder / "absent.txt")

    def test_trace_lock_time_is_the_first_locked_row(self):
        trace = plot_model.read_trace(self.write("trace.csv", TRACE))
        self.assertEqual(list(trace["state"]), [-1, 1, 3, 5, 5])
        self.assertEqual(plot_model.lock_time_us(trace), 61.25)

    def test_trace_never_locked_or_garbled_fails(self):
        unlocked = TRACE.replace(",5,1\n", ",3,0\n")
        with self.assertRaises(PlotError):
            plot_model.lock_time_us(plot_model.read_trace(self.write("unlocked.csv", unlocked)))
        for name, text in (("header", TRACE.replace("integ,state", "integ,mode")),
                           ("header_only", TRACE.splitlines()[0] + "\n")):
            with self.subTest(name), self.assertRaises(PlotError):
                plot_model.read_trace(self.write(f"{name}.csv", text))
        with self.assertRaises(PlotError):
            plot_model.read_trace(self.write("short.csv", TRACE + "71.0,15,139\n"))

    def test_margin_needs_every_threshold_and_count(self):
        thresholds = {"monitor": {"rising_v": [0.01 * code for code in range(64)],
                                  "falling_v": [0.01 * code - 0.005 for code in range(64)]}}
        counts = np.array([[code, 0] for code in range(64)])
        output = self.folder / "margin.png"
        self.assertEqual(plot_model.draw_margin(thresholds, counts, 500.0, output).size, 64)
        self.assertTrue(output.is_file())
        with self.assertRaises(PlotError):
            plot_model.draw_margin({}, counts, 500.0, output)
        with self.assertRaises(PlotError):
            plot_model.draw_margin(thresholds, counts[:63], 500.0, output)


    def test_parameters_without_monitor_thresholds_stop_before_any_run(self):
        (self.folder / "ss").mkdir()
        (self.folder / "ss" / "params.json").write_text('{"corner": "ss", "monitor": {"rising_v": [0.1]}}')
        (self.folder / "bad").mkdir()
        (self.folder / "bad" / "params.json").write_text("{corner")
        runs = self.folder / "runs"
        for model_ss in ("ss", "bad"):
            with self.subTest(model_ss):
                arguments = [str(self.folder / model_ss), str(self.folder / "ss"), str(runs),
                             str(self.folder), str(self.folder / "runs.csv")]
                self.assertEqual(plot_model.main(["plot_model.py"] + arguments), 1)
                self.assertFalse(runs.exists())


# ----------------------------------------------------------------------------
# Lane outputs
# ----------------------------------------------------------------------------
class LaneOutputs(Folder):
    def test_wave_without_its_columns_or_folder_fails(self):
        self.write("lane_wave", "time v(xlane.sum_p)\n0 1\n1e-9 1\n")
        with self.assertRaises(PlotError):
            plot_lane.read_wave(self.folder)
        self.assertEqual(plot_lane.main(["plot_lane.py", str(self.folder / "absent"), "tt",
                                         str(self.folder / "eye.png")]), 1)
        self.assertEqual(plot_lane.main(["plot_lane.py", str(self.folder), "tt",
                                         str(self.folder / "eye.png")]), 1)


if __name__ == "__main__":
    unittest.main()

#!/usr/bin/env python3
# ============================================================================
# test_run_cost.py  CPU and wall time read from a run folder
# ============================================================================
import contextlib
import csv
import io
import os
import pathlib
import shutil
import sys
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "run_cost"
sys.path.insert(0, str(ROOT / "benches"))
import run_cost  # noqa: E402
from bench_env import BenchError, process_cost  # noqa: E402
from run_cost import CostError  # noqa: E402

START = 1.7e9


def copy_case(folder):
    # Git keeps no file times, so the case's times are set from its list.
    config = pathlib.Path(folder) / "datcor"
    shutil.copytree(CASE, config)
    with open(CASE / "times.csv") as handle:
        for row in csv.DictReader(handle):
            stamp = START + float(row["seconds"])
            os.utime(config / row["path"], (stamp, stamp))
    (config / "times.csv").unlink()
    return config


def set_time(path, seconds):
    os.utime(path, (START + seconds, START + seconds))


def by_bench(config):
    return {(line["bench"], line["corner"]): line for line in run_cost.group(config["runs"])}


class KnownAnswer(unittest.TestCase):
    def test_case(self):
        with tempfile.TemporaryDirectory() as folder:
            config = run_cost.read_config(copy_case(folder))
        lines = by_bench(config)
        self.assertEqual(sorted(lines), [("hysteresis", "tt samples"), ("model", "tt"), ("ring", "ss")])

        model, ring, samples = lines["model", "tt"], lines["ring", "ss"], lines["hysteresis", "tt samples"]
        self.assertAlmostEqual(model["cpu"], 600.0)
        self.assertAlmostEqual(model["wall"], 900.0, places=3)
        self.assertAlmostEqual(ring["cpu"], 300.0)
        self.assertAlmostEqual(ring["wall"], 480.0, places=3)
        self.assertEqual(samples["runs"], 2)
        self.assertAlmostEqual(samples["cpu"], 90.0, places=3)
        self.assertEqual(samples["sources"], {"wall"})

        total = run_cost.totals(config["runs"])
        self.assertAlmostEqual(total["cpu"], 990.0, places=3)
        self.assertAlmostEqual(total["span"], 1090.0, places=3)
        self.assertEqual(total["unprinted"], 0)

        table = "\n".join(run_cost.cost_table(config))
        self.assertIn("| model", table)
        self.assertRegex(table, r"\*\*total\*\* +\| +\| +4 \| +16\.5 \|")

    def test_both_orders(self):
        # The ring's and the model's figures and times are swapped, and each
        # must follow its own log.
        with tempfile.TemporaryDirectory() as folder:
            root = copy_case(folder)
            model_log = root / "spec/model/tt/command.log"
            ring_log = root / "spec/ring/ss/command.log"
            model_text, ring_text = model_log.read_text(), ring_log.read_text()
            model_log.write_text(ring_text)
            ring_log.write_text(model_text)
            (root / "spec/model/tt/ring_tables/ring_0.log").unlink()
            set_time(model_log, 480)
            set_time(ring_log, 1000)
            lines = by_bench(run_cost.read_config(root))
        self.assertAlmostEqual(lines["model", "tt"]["cpu"], 300.0)
        self.assertAlmostEqual(lines["model", "tt"]["wall"], 480.0, places=3)
        self.assertAlmostEqual(lines["ring", "ss"]["cpu"], 600.0)
        self.assertAlmostEqual(lines["ring", "ss"]["wall"], 900.0, places=3)

    def test_corners(self):
        self.assertEqual(run_cost.corner_of("ss_temp_-40_vdd_1.71"), "ss")
        self.assertEqual(run_cost.corner_of("tt_sample_13"), "tt samples")
        self.assertEqual(run_cost.corner_of("ff_plate_pulse_mvppd_150"), "ff plate_pulse_mvppd_150")
        self.assertEqual(run_cost.corner_of("tt"), "tt")

    def test_process_cost(self):
        with tempfile.TemporaryDirectory() as folder:
            proc = pathlib.Path(folder)
            (proc / "4242").mkdir()
            # utime 300, stime 100, cutime 1200, cstime 400 ticks, started at tick 5000
            fields = ["S"] + ["0"] * 10 + ["300", "100", "1200", "400"] + ["0"] * 4 + ["5000"]
            (proc / "4242" / "stat").write_text("4242 (bash run (x)) " + " ".join(fields) + " 0 0\n")
            (proc / "uptime").write_text("170.00 300.00\n")
            cpu, wall = process_cost(4242, proc, ticks=100)
            self.assertAlmostEqual(cpu, 20.0)
            self.assertAlmostEqual(wall, 120.0)

            (proc / "4242" / "stat").write_text("4242 (bash) S 0 0\n")
            with self.assertRaises(BenchError):
                process_cost(4242, proc, ticks=100)
            with self.assertRaises(BenchError):
                process_cost(4343, proc, ticks=100)


class BadInput(unittest.TestCase):
    def broken(self, change):
        with tempfile.TemporaryDirectory() as folder:
            root = copy_case(folder)
            change(root)
            with self.assertRaises(CostError):
                run_cost.read_config(root)

    def test_missing_log(self):
        self.broken(lambda root: (root / "spec/ring/ss/command.log").unlink())

    def test_missing_deck_log(self):
        self.broken(lambda root: (root / "spec/hysteresis/tt_sample_2/run.log").unlink())

    def test_garbled_cpu(self):
        self.broken(lambda root: (root / "spec/ring/ss/command.log").write_text(
            "cpu_total_s = 3.0.1\nwall_total_s = 470\n"))

    def test_cpu_with_unit(self):
        self.broken(lambda root: (root / "spec/ring/ss/command.log").write_text(
            "cpu_total_s = 300 s\nwall_total_s = 470\n"))

    def test_lone_cpu(self):
        self.broken(lambda root: (root / "spec/model/tt/command.log").write_text("cpu_total_s = 600\n"))

    def test_empty_log(self):
        self.broken(lambda root: (root / "spec/hysteresis/tt_sample_1/run.log").write_text(""))

    def test_binary_log(self):
        self.broken(lambda root: (root / "spec/model/tt/command.log").write_bytes(b"\xff\xfe\x00cpu"))

    def test_no_command_line(self):
        self.broken(lambda root: (root / "spec/ring/ss/command.log.cmd").unlink())

    def test_garbled_report(self):
        self.broken(lambda root: (root / "report.json").write_text('{"checks": '))

    def test_missing_report(self):
        self.broken(lambda root: (root / "report.json").unlink())

    def test_unprinted_fails_by_default(self):
        with tempfile.TemporaryDirectory() as folder:
            root = copy_case(folder)
            (root / "spec/ring/ss/command.log").write_text("cover_low_mhz = 378.35\n")
            with contextlib.redirect_stderr(io.StringIO()) as errors:
                self.assertEqual(run_cost.main([str(root)]), 1)
            self.assertIn("ring/ss", errors.getvalue())
            with contextlib.redirect_stdout(io.StringIO()) as output:
                self.assertEqual(run_cost.main(["--unprinted", str(root)]), 0)
            self.assertIn("1 not printed", output.getvalue())


if __name__ == "__main__":
    unittest.main()

#!/usr/bin/env python3
# ============================================================================
# test_sizing_runs.py  sizing deck runner and its log reading
# ============================================================================
import contextlib
import io
import os
import pathlib
import shutil
import stat
import sys
import tempfile
import unittest
from unittest import mock

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import sizing_runs  # noqa: E402
from sizing_runs import SizingError, errors, judge, missing, pattern  # noqa: E402

RING = [("band # freq_mhz # ring_ma #", 3)]
RING_LOG = """\
Circuit: * ring_bands.spice
No. of Data Rows : 5501
t1                  =  7.12e-09
band 0 freq_mhz 401.5 ring_ma 0.212
band 1 freq_mhz 414.9 ring_ma 0.219
band 2 freq_mhz 428.3 ring_ma 0.226
Note: Simulation executed from .control section
"""

PRINTED = [("window_mv = #", 1), ("centre_mv = #", 1)]
PRINTED_LOG = "up = 4.51e-02\nwindow_mv = 9.0253060000e+01\ncentre_mv = -7.9e-03\n"


# ----------------------------------------------------------------------------
# Patterns
# ----------------------------------------------------------------------------
class Patterns(unittest.TestCase):
    def test_number_forms(self):
        compiled = pattern("x #")
        for text in ("x 1", "x -1.5", "x +2.", "x .5", "x 6.27479E-07", "x 1e+03", "  x 3 trailing words"):
            self.assertTrue(compiled.search(text), text)

    def test_not_numbers(self):
        compiled = pattern("x #")
        for text in ("x nan", "x -nan", "x inf", "x 40f", "x 1.2.3", "x", "x abc", "y 1", "ax 1"):
            self.assertFalse(compiled.search(text), text)

    def test_words_in_order_from_line_start(self):
        compiled = pattern("input_cap_rise_ff # input_cap_fall_ff #")
        self.assertTrue(compiled.search("input_cap_rise_ff 2.2 input_cap_fall_ff 2.3"))
        self.assertFalse(compiled.search("input_cap_fall_ff 2.3 input_cap_rise_ff 2.2"))
        self.assertFalse(compiled.search("note input_cap_rise_ff 2.2 input_cap_fall_ff 2.3"))

    def test_punctuation_is_literal(self):
        compiled = pattern("stream d0: errors # in 48 bits, word taken #")
        self.assertTrue(compiled.search("stream d0: errors 0 in 48 bits, word taken 5 clk cycles"))
        self.assertFalse(compiled.search("stream d0 errors 0 in 48 bits, word taken 5"))

    def test_plot_prefix(self):
        compiled = pattern("window_mean = #")
        self.assertTrue(compiled.search("tran30.window_mean = 8.9688195333e+01"))
        self.assertTrue(compiled.search("const.window_mean = 8.9"))
        self.assertFalse(compiled.search("tran30.window_sigma = 2.49"))

    def test_empty_pattern(self):
        with self.assertRaises(SizingError):
            pattern("   ")


# ----------------------------------------------------------------------------
# Log reading
# ----------------------------------------------------------------------------
class Logs(unittest.TestCase):
    def test_clean_logs_pass(self):
        self.assertEqual(judge(RING_LOG, 0, RING), [])
        self.assertEqual(judge(PRINTED_LOG, 0, PRINTED), [])

    def test_simulator_errors(self):
        for line in ("Error: measure  tcq  trig(TARG) : out of interval",
                     " meas tran tcq trig v(clk) val=0.9 rise=2 targ v(qb) val=0.9 fall=1 failed!",
                     'doAnalyses: TRAN:  Timestep too small; time = 3e-09, timestep = 1.25e-24',
                     "tran simulation(s) aborted",
                     "Error: &tcqps: no such variable.",
                     "Warning from checkvalid: vector tcq is not available or has zero length.",
                     "Could not find include file header.spice",
                     "Unable to find definition of model sky130_fd_pr__nfet_01v8",
                     "Warning: Model issue on line 12: could not find a valid modelname",
                     "ERROR: unknown subckt: x1 a b demux_tspc",
                     "window_mv = nan"):
            problems = judge(RING_LOG + line + "\n", 0, RING)
            self.assertEqual(len(problems), 1, line)

    def test_own_words_are_not_errors(self):
        text = "errors 0 checked_cycles 69\nstream d0: errors 0 in 48 bits\nsetup 0 missed 1.85\n"
        self.assertEqual(errors(text), [])

    def test_missing_lines(self):
        short = RING_LOG.replace("band 2 freq_mhz 428.3 ring_ma 0.226\n", "")
        self.assertEqual(missing(short, RING), ["'band # freq_mhz # ring_ma #': 2 of 3 lines"])
        self.assertEqual(len(missing(PRINTED_LOG.replace("centre_mv", "center_mv"), PRINTED)), 1)
        self.assertEqual(len(missing(PRINTED_LOG.replace("9.0253060000e+01", ""), PRINTED)), 1)

    def test_counted_over_the_whole_log(self):
        doubled = RING_LOG + RING_LOG
        self.assertEqual(missing(doubled, [("band # freq_mhz # ring_ma #", 6)]), [])
        self.assertEqual(len(missing(doubled, [("band # freq_mhz # ring_ma #", 7)])), 1)

    def test_exit_code_and_empty_log(self):
        self.assertEqual(judge(RING_LOG, 1, RING), ["exit code 1"])
        self.assertIn("empty log", judge("", 0, RING))
        self.assertEqual(len(judge("\n\n", 0, RING)), 2)

    def test_bad_count(self):
        with self.assertRaises(SizingError):
            missing(RING_LOG, [("band #", 0)])


# ----------------------------------------------------------------------------
# Deck table
# ----------------------------------------------------------------------------
class Table(unittest.TestCase):
    def test_repository_table(self):
        sizing_runs.check_table()

    def test_unlisted_and_absent_decks(self):
        with tempfile.TemporaryDirectory() as folder:
            decks = pathlib.Path(folder)
            (decks / "extra.spice").write_text("* extra\n")
            with mock.patch.object(sizing_runs, "DECKS", decks), \
                    mock.patch.object(sizing_runs, "EXPECTED", {"gone": RING}):
                with self.assertRaises(SizingError) as raised:
                    sizing_runs.check_table()
        self.assertIn("extra", str(raised.exception))
        self.assertIn("gone", str(raised.exception))


# ----------------------------------------------------------------------------
# Runs through a stand-in simulator
# ----------------------------------------------------------------------------
FAKE_NGSPICE = """\
#!/bin/sh
# prints the log named after the deck, and fails where the deck says so
deck=$(basename "$2" .spice)
[ -f header.spice ] && [ -f .spiceinit ] && [ -d spice ] || { echo "Error: run folder incomplete"; exit 1; }
[ "$SPICE_USERINIT_DIR" = "$PWD" ] || { echo "Error: start-up file not found"; exit 1; }
grep -q "ngbehavior=hsa" .spiceinit || { echo "Error: no compatibility mode"; exit 1; }
cat "$LOGS/$deck.log"
exit $(cat "$LOGS/$deck.rc" 2>/dev/null || echo 0)
"""


class Runs(unittest.TestCase):
    def setUp(self):
        self.folder = pathlib.Path(tempfile.mkdtemp())
        self.decks = self.folder / "decks"
        self.logs = self.folder / "logs"
        self.bin = self.folder / "bin"
        for path in (self.decks, self.logs, self.bin):
            path.mkdir()
        fake = self.bin / "ngspice"
        fake.write_text(FAKE_NGSPICE)
        fake.chmod(fake.stat().st_mode | stat.S_IEXEC)
        self.environment = mock.patch.dict(os.environ, {
            "PATH": f"{self.bin}:{os.environ['PATH']}", "LOGS": str(self.logs)})
        self.environment.start()

    def tearDown(self):
        self.environment.stop()
        shutil.rmtree(self.folder)

    def deck(self, name, log, returncode=0):
        (self.decks / f"{name}.spice").write_text(f"* {name}\n")
        (self.logs / f"{name}.log").write_text(log)
        (self.logs / f"{name}.rc").write_text(str(returncode))

    def main(self, expected, *decks):
        argv = ["sizing_runs.py", "--corner", "tt", "--out", str(self.folder / "out"), *decks]
        with mock.patch.object(sizing_runs, "DECKS", self.decks), \
                mock.patch.object(sizing_runs, "EXPECTED", expected), \
                mock.patch.object(sizing_runs, "header", lambda corner: f"* {corner}\n"), \
                mock.patch.object(sys, "argv", argv), \
                contextlib.redirect_stdout(io.StringIO()), \
                contextlib.redirect_stderr(io.StringIO()):
            return sizing_runs.main()

    def test_every_deck_passes(self):
        self.deck("ring_bands", RING_LOG)
        self.deck("hysteresis_window", PRINTED_LOG)
        self.assertEqual(self.main({"ring_bands": RING, "hysteresis_window": PRINTED}), 0)
        result = self.folder / "out" / "tt" / "ring_bands" / "result.txt"
        self.assertEqual(result.read_text(), "pass\n")
        summary = (self.folder / "out" / "tt" / "summary.txt").read_text()
        self.assertIn("2 passed, 0 failed", summary)

    def test_one_failed_deck_fails_the_run(self):
        self.deck("ring_bands", RING_LOG)
        self.deck("hysteresis_window", PRINTED_LOG + "Error: measure  down  when(WHEN) : out of interval\n")
        self.assertEqual(self.main({"ring_bands": RING, "hysteresis_window": PRINTED}), 1)
        result = (self.folder / "out" / "tt" / "hysteresis_window" / "result.txt").read_text()
        self.assertTrue(result.startswith("FAIL\n"))

    def test_simulator_exit_code(self):
        self.deck("ring_bands", RING_LOG, returncode=1)
        self.assertEqual(self.main({"ring_bands": RING}), 1)

    def test_stale_log_is_not_read_again(self):
        self.deck("ring_bands", RING_LOG)
        self.assertEqual(self.main({"ring_bands": RING}), 0)
        (self.logs / "ring_bands.log").write_text("")
        self.assertEqual(self.main({"ring_bands": RING}), 1)

    def test_reread_judges_the_kept_log(self):
        self.deck("ring_bands", RING_LOG)
        self.assertEqual(self.main({"ring_bands": RING}), 0)
        log = self.folder / "out" / "tt" / "ring_bands" / "run.log"
        log.write_text(RING_LOG.replace("band 2", "band two"))
        self.assertEqual(self.main({"ring_bands": RING}, "--reread"), 1)
        log.unlink()
        self.assertEqual(self.main({"ring_bands": RING}, "--reread"), 1)

    def test_unknown_deck_is_refused(self):
        self.deck("ring_bands", RING_LOG)
        self.assertEqual(self.main({"ring_bands": RING}, "ring_fine"), 2)

    def test_deck_without_expectations_is_refused(self):
        self.deck("ring_bands", RING_LOG)
        self.deck("extra", RING_LOG)
        self.assertEqual(self.main({"ring_bands": RING}), 2)


if __name__ == "__main__":
    unittest.main()

#!/usr/bin/env python3
# ============================================================================
# test_check_enable_flops.py  known answers of the enable check
# ============================================================================
import contextlib
import io
import pathlib
import sys
import tempfile
import unittest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import check_enable_flops  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent.parent / "tests" / "cases"


def run(*argv):
    output = io.StringIO()
    with contextlib.redirect_stdout(output), contextlib.redirect_stderr(output):
        code = check_enable_flops.main([str(a) for a in argv])
    return code, output.getvalue()


class EnableFlops(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.scratch = tempfile.TemporaryDirectory()
        folder = pathlib.Path(cls.scratch.name)
        cls.netlist = {}
        for form in ("registered", "decoded"):
            cls.netlist[form] = folder / f"{form}.json"
            check_enable_flops.synthesise([CASES / f"enable_{form}.sv"], "enable_case", cls.netlist[form])

    @classmethod
    def tearDownClass(cls):
        cls.scratch.cleanup()

    def check(self, form, *targets):
        return run(self.netlist[form], "--top", "enable_case", *targets)

    # ------------------------------------------------------------------------
    # Known answers
    # ------------------------------------------------------------------------
    def test_registered_passes(self):
        code, text = self.check("registered", "--port", "lock", "--feeds", "run:level_sync.d")
        self.assertEqual(code, 0, text)
        self.assertIn("enable_failures = 0", text)

    def test_decoded_port_fails(self):
        code, text = self.check("decoded", "--port", "lock")
        self.assertEqual(code, 1, text)
        self.assertIn("FAIL lock", text)

    def test_decoded_feed_fails(self):
        code, text = self.check("decoded", "--feeds", "run:level_sync.d")
        self.assertEqual(code, 1, text)
        self.assertIn("FAIL run into level_sync.d", text)

    def test_one_failure_among_passes_fails(self):
        code, text = self.check("decoded", "--port", "seen", "--port", "lock")
        self.assertEqual(code, 1, text)
        self.assertIn("ok   seen", text)
        self.assertIn("enable_failures = 1", text)

    def test_other_sink_fails(self):
        code, text = self.check("registered", "--feeds", "run:order_sync.d")
        self.assertEqual(code, 1, text)
        self.assertIn("not a bit of order_sync.d", text)

    def test_input_port_fails(self):
        code, text = self.check("registered", "--port", "go")
        self.assertEqual(code, 1, text)

    def test_unknown_names_fail(self):
        self.assertEqual(self.check("registered", "--port", "lost")[0], 1)
        self.assertEqual(self.check("registered", "--feeds", "lost:level_sync.d")[0], 1)
        self.assertEqual(self.check("registered", "--feeds", "run:lost_sync.d")[0], 1)

    # ------------------------------------------------------------------------
    # Inputs that cannot be checked
    # ------------------------------------------------------------------------
    def test_missing_netlist_fails(self):
        code, text = run(CASES / "enable_missing.json", "--top", "enable_case", "--port", "lock")
        self.assertEqual(code, 2, text)

    def test_garbled_netlist_fails(self):
        code, text = run(CASES / "enable_garbled.json", "--top", "enable_case", "--port", "lock")
        self.assertEqual(code, 2, text)

    def test_other_top_fails(self):
        code, text = run(self.netlist["registered"], "--top", "datcor_logic", "--port", "lock")
        self.assertEqual(code, 2, text)

    def test_no_target_fails(self):
        code, text = self.check("registered")
        self.assertEqual(code, 2, text)

    def test_bad_feed_fails(self):
        code, text = self.check("registered", "--feeds", "run")
        self.assertEqual(code, 2, text)

    def test_failed_synthesis_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            netlist = pathlib.Path(folder) / "none.json"
            code, text = run(netlist, "--top", "enable_case", "--sources", CASES / "enable_missing.sv",
                             "--port", "lock")
            self.assertEqual(code, 2, text)
            self.assertFalse(netlist.exists())


if __name__ == "__main__":
    unittest.main()

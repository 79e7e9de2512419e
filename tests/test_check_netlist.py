#!/usr/bin/env python3
# ============================================================================
# test_check_netlist.py  planted faults for the netlist check
# ============================================================================
import pathlib
import sys
import tempfile
import unittest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import check_netlist  # noqa: E402

NMOS = ("Xm1 out in vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 "
        "ad=0.29 as=0.29 pd=2.58 ps=2.58")


def write_good(folder):
    for block in check_netlist.BLOCKS:
        (folder / f"{block}.spice").write_text(
            f"* {block}\n.subckt {block} in out vdd vss\n{NMOS}\nCw_out out vss 2f\n.ends {block}\n")
    (folder / "lane.spice").write_text(
        "* lane\n.subckt lane a b vdd vss\nXbias a b vdd vss bias\nCw_a a vss 5f\n.ends lane\n")


class CheckNetlist(unittest.TestCase):
    def setUp(self):
        self.scratch = tempfile.TemporaryDirectory()
        self.folder = pathlib.Path(self.scratch.name)
        write_good(self.folder)

    def tearDown(self):
        self.scratch.cleanup()

    def edit(self, name, old, new):
        path = self.folder / name
        text = path.read_text()
        self.assertIn(old, text)
        path.write_text(text.replace(old, new))

    def test_good_set_passes(self):
        self.assertEqual(check_netlist.check(self.folder), [])

    def test_core_wires_its_stages(self):
        self.edit("dualpath_core.spice", "Cw_out", "Xhyst in mid vdd vss hysteresis\nCw_out")
        self.assertEqual(check_netlist.check(self.folder), [])

    def test_core_with_other_block_fails(self):
        self.edit("dualpath_core.spice", "Cw_out", "Xring in mid vdd vss ring\nCw_out")
        self.assertTrue(check_netlist.check(self.folder))

    def test_stage_with_other_block_fails(self):
        self.edit("summer.spice", "Cw_out", "Xhyst in mid vdd vss hysteresis\nCw_out")
        self.assertTrue(check_netlist.check(self.folder))

    def test_behavioural_source_fails(self):
        self.edit("preamp.spice", "Cw_out", "Bgain out vss V=2*v(in)\nCw_out")
        self.assertTrue(check_netlist.check(self.folder))

    def test_controlled_source_fails(self):
        self.edit("summer.spice", "Cw_out", "Egain out vss in vss 4\nCw_out")
        self.assertTrue(check_netlist.check(self.folder))

    def test_switch_fails(self):
        self.edit("ring.spice", "Cw_out", "S1 out vss in vss sw\nCw_out")
        self.assertTrue(check_netlist.check(self.folder))

    def test_plain_resistor_fails(self):
        self.edit("bias.spice", "Cw_out", "R1 out vss 10k\nCw_out")
        self.assertTrue(check_netlist.check(self.folder))

    def test_missing_junctions_fail(self):
        self.edit("sampler.spice", " ad=0.29 as=0.29", "")
        faults = check_netlist.check(self.folder)
        self.assertTrue(any("ad, as" in fault for fault in faults))

    def test_continued_junctions_pass(self):
        self.edit("sampler.spice", " pd=2.58", "\n+ pd=2.58")
        self.assertEqual(check_netlist.check(self.folder), [])

    def test_wrong_subcircuit_name_fails(self):
        self.edit("divider.spice", ".subckt divider", ".subckt div")
        self.assertTrue(check_netlist.check(self.folder))

    def test_foreign_helper_fails(self):
        self.edit("demux.spice", "Cw_out", "Xff in out vdd vss bbpd_dff\nCw_out")
        self.assertTrue(check_netlist.check(self.folder))

    def test_missing_block_fails(self):
        (self.folder / "monitor.spice").unlink()
        self.assertTrue(check_netlist.check(self.folder))

    def test_device_in_lane_fails(self):
        self.edit("lane.spice", "Cw_a", NMOS + "\nCw_a")
        self.assertTrue(check_netlist.check(self.folder))

    def test_stand_in_in_lane_fails(self):
        self.edit("lane.spice", "Cw_a", "Edelay a b a vss 1\nCw_a")
        self.assertTrue(check_netlist.check(self.folder))


if __name__ == "__main__":
    result = unittest.main(exit=False, verbosity=1).result
    failed = len(result.failures) + len(result.errors)
    print(f"check_netlist: {result.testsRun - failed} passed, {failed} failed")
    sys.exit(1 if failed or not result.testsRun else 0)

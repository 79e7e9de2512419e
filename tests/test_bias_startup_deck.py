#!/usr/bin/env python3
# ============================================================================
# test_bias_startup_deck.py  bias start-up deck on behavioural bias cells
# ============================================================================
import math
import pathlib
import sys
import unittest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from test_front_decks import figure, run_deck, voided  # noqa: E402

DECK = "bias_startup.spice"
FAST_RAMP_NS = 10
SLOW_RAMP_NS = 1000
RUN_NS = 4000

# Row bounds
START_MAX_NS = 500
LEVEL_MAX_PCT = 2

# The deck steps at up to 5 ns and reads the last step that is still out.
START_TOLERANCE_NS = 6

# Output voltages for the design currents through the stand-in fets
# (10 uA/V per um of width): 75 uA on 15 um, 33 uA on 7.5 um
CML_V = 0.5
RING_V = 0.44

NFET = """
.subckt sky130_fd_pr__nfet_01v8 d g s b W=1 L=1 nf=1 ad=0 as=0 pd=0 ps=0
Bids d s i = {W * 1e-5} * v(g, s)
.ends
"""


def bias_cell(tau_ns=(50, 50, 50), volts=(CML_V, CML_V, RING_V), stays=None, shift=0.0):
    # Each output follows vdd / 1.8 through its own RC. stays: an output that
    # holds its operating point only at t = 0, so its transient stays dead.
    # shift: relative change of the ring output after 1 ns.
    lines = [".subckt bias vdd vss nbias_cml nbias_hys nbias_ring"]
    for name, tau, level in zip(("cml", "hys", "ring"), tau_ns, volts):
        lines += [f"Bt_{name} t_{name} vss v = {level} * v(vdd, vss) / 1.8",
                  f"Rt_{name} t_{name} n_{name} 1k",
                  f"Ct_{name} n_{name} vss {tau * 1e-12}"]
        gain = "1"
        if name == "ring" and shift:
            gain = f"(time > 1e-9 ? {1 + shift} : 1)"
        if stays == name:
            gain = "(time > 0 ? 0 : 1)"
        lines.append(f"Bo_{name} nbias_{name} vss v = v(n_{name}) * {gain}")
    lines.append(".ends")
    return "\n".join(lines) + "\n" + NFET


def after_ramp_ns(tau_ns, ramp_ns):
    # an RC behind a linear ramp is out by tau/ramp (1 - exp(-ramp/tau)) at
    # the ramp's end and decays from there
    error = tau_ns / ramp_ns * (1 - math.exp(-ramp_ns / tau_ns))
    return max(0.0, tau_ns * math.log(error / 0.01))


def expected_start(tau_ns):
    return max(after_ramp_ns(tau, ramp) for tau in tau_ns for ramp in (FAST_RAMP_NS, SLOW_RAMP_NS))


class StartTime(unittest.TestCase):
    def check(self, tau_ns):
        code, figures, log = run_deck(DECK, bias_cell(tau_ns))
        self.assertEqual(code, 0, log)
        self.assertAlmostEqual(figure(figures, "start_ns"), expected_start(tau_ns), delta=START_TOLERANCE_NS)
        return figures

    def test_equal_outputs(self):
        figures = self.check((50, 50, 50))
        self.assertEqual(figure(figures, "started"), 1)
        self.assertLess(figure(figures, "level_pct"), 0.01)
        self.assertAlmostEqual(figure(figures, "op_ratio"), 1.0, delta=1e-3)

    def test_slow_cml(self):
        # twice the time constant, about twice the start time
        figures = self.check((100, 50, 50))
        self.assertGreater(figure(figures, "start_ns"), 400)

    def test_slow_ring(self):
        self.check((50, 50, 100))

    def test_each_output_and_ramp(self):
        tau_ns = (50, 100, 25)
        figures = self.check(tau_ns)
        for name, tau in zip(("cml", "hys", "ring"), tau_ns):
            for copy, ramp in (("fast", FAST_RAMP_NS), ("slow", SLOW_RAMP_NS)):
                self.assertAlmostEqual(figure(figures, f"{copy}_{name}_start_ns"), after_ramp_ns(tau, ramp),
                                       delta=START_TOLERANCE_NS, msg=f"{copy} {name}")

    def test_too_slow(self):
        figures = self.check((50, 150, 50))
        self.assertGreater(figure(figures, "start_ns"), START_MAX_NS)


class Levels(unittest.TestCase):
    def test_ring_three_percent_high(self):
        code, figures, log = run_deck(DECK, bias_cell(shift=0.03))
        self.assertEqual(code, 0, log)
        self.assertAlmostEqual(figure(figures, "level_pct"), 3.0, delta=0.02)
        self.assertGreater(figure(figures, "start_ns"), START_MAX_NS)
        self.assertEqual(figure(figures, "started"), 0)

    def test_ring_three_percent_low(self):
        code, figures, log = run_deck(DECK, bias_cell(shift=-0.03))
        self.assertAlmostEqual(figure(figures, "level_pct"), 3.0, delta=0.02)
        self.assertEqual(figure(figures, "started"), 0)

    def test_dead_output(self):
        for name in ("cml", "ring"):
            code, figures, log = run_deck(DECK, bias_cell(stays=name))
            self.assertAlmostEqual(figure(figures, "level_pct"), 100.0, delta=0.01)
            self.assertGreater(figure(figures, "start_ns"), START_MAX_NS)
            self.assertEqual(figure(figures, "started"), 0)


class OperatingCurrent(unittest.TestCase):
    def test_low_cml(self):
        # 37.5 uA against 75, the ring at its design current
        code, figures, log = run_deck(DECK, bias_cell(volts=(0.25, CML_V, RING_V)))
        self.assertAlmostEqual(figure(figures, "op_ratio"), 0.5, delta=1e-3)

    def test_low_ring(self):
        # 16.5 uA against 33, the front-end outputs at 0.8 of theirs
        code, figures, log = run_deck(DECK, bias_cell(volts=(0.4, 0.4, 0.22)))
        self.assertAlmostEqual(figure(figures, "op_ratio"), 0.5, delta=1e-3)

    def test_dead_operating_point(self):
        code, figures, log = run_deck(DECK, bias_cell(volts=(0.0, 0.0, 0.0)))
        if voided(code, log) and "started" not in figures:
            return
        self.assertLess(figure(figures, "op_ratio"), 0.5)
        self.assertEqual(figure(figures, "started"), 0)


class BrokenCells(unittest.TestCase):
    def test_no_bias_cell(self):
        code, figures, log = run_deck(DECK, NFET)
        self.assertTrue(voided(code, log))
        self.assertNotIn("started", figures)

    def test_missing_output(self):
        cell = bias_cell().replace("nbias_ring vss v =", "ring_out vss v =")
        code, figures, log = run_deck(DECK, cell)
        if voided(code, log) and "started" not in figures:
            return
        self.assertEqual(figure(figures, "started"), 0)


if __name__ == "__main__":
    unittest.main()

#!/usr/bin/env python3
# ============================================================================
# test_sampler_offset_deck.py  sampler offset deck on behavioural cells
# ============================================================================
import pathlib
import sys
import unittest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from test_front_decks import figure, run_deck, voided  # noqa: E402

DECK = "sampler_offset.spice"
SAMPLERS = ("d0", "e0", "d1", "e1")

# Each clock's high level tells the stand-in sampler which one it is.
CLOCK_HIGH = {"ck0": 1.8, "ck90": 1.7, "ck180": 1.6, "ck270": 1.5}
SAMPLER_CLOCK = dict(zip(SAMPLERS, CLOCK_HIGH))

# The stand-in decides at once while its clock is high, so each threshold is
# read within half a ramp step (6 mV) either way.
STEP_MV = 6.0
TOLERANCE_MV = STEP_MV / 2 + 0.1

QUIET_CELLS = """
.subckt bias vdd vss nbias_cml nbias_hys nbias_ring
Vc nbias_cml vss 0.5
Vh nbias_hys vss 0.5
Vr nbias_ring vss 0.45
.ends
.subckt plate_bias plate_p plate_n vdd vss
Rp plate_p cm 10k
Rn plate_n cm 10k
Vcm cm vss 1.26
.ends
.subckt preamp in_p in_n out_p out_n nbias vdd vss
Bp out_p vss v = 1.4
Bn out_n vss v = 1.4
.ends
.subckt dualpath_core in_p in_n out_p out_n nbias_hys nbias_cml vdd vss
Bp out_p vss v = 1.56
Bn out_n vss v = 1.54
.ends
.subckt monitor in_p in_n clk code0 code1 code2 code3 code4 code5 q q_b vdd vss
Rq q vss 1k
Rb q_b vss 1k
.ends
"""


def clock_buffer(levels=CLOCK_HIGH):
    lines = [".subckt clock_buffer ph0 ph2 ph4 ph6 ck0 ck90 ck180 ck270 vdd vss"]
    for phase, (clock, high) in zip(("ph0", "ph2", "ph4", "ph6"), levels.items()):
        lines += [f"B{clock} {clock}_raw vss v = v({phase}) > 0.9 ? {high} : 0",
                  f"R{clock} {clock}_raw {clock} 1k",
                  f"C{clock} {clock} vss 5f"]
    lines.append(".ends")
    return "\n".join(lines)


def sampler(offsets_mv, memory_mv):
    # Decides while its clock is high and holds while it is low. The offset
    # is picked by the highest level that its clock has reached, and the last
    # decision moves the threshold by memory_mv against the next change.
    ordered = sorted(CLOCK_HIGH.items(), key=lambda item: -item[1])
    picks = [f"v(peak) > {(high + below) / 2:.3f} ? {offsets_mv[clock] * 1e-3}"
             for (clock, high), (_, below) in zip(ordered, ordered[1:])]
    choice = " : ".join(picks + [str(offsets_mv[ordered[-1][0]] * 1e-3)])
    return f"""
.subckt sampler in_p in_n clk q q_b vdd vss
Bpeak rising vss v = max(v(clk), v(peak))
Rpeak rising peak 1k
Cpeak peak vss 10f
Rhold peak vss 1t
Boff off vss v = {choice}
Bdecide next vss v = v(clk) > 1.45 ? (v(in_p, in_n) - v(off) + {memory_mv * 1e-3} * (2 * v(q) / 1.8 - 1) > 0 ? 1.8 : 0) : v(q)
Rq next q 1k
Cq q vss 50f
Rleak q vss 1g
Bb q_b vss v = 1.8 - v(q)
.ends
"""


def cells(offsets_mv, memory_mv=6.0, drop=None):
    by_clock = {SAMPLER_CLOCK[name]: value for name, value in offsets_mv.items()}
    parts = {"quiet": QUIET_CELLS, "clock_buffer": clock_buffer(), "sampler": sampler(by_clock, memory_mv)}
    return "\n".join(text for name, text in parts.items() if name != drop) + "\n"


class Offsets(unittest.TestCase):
    def check(self, offsets_mv, memory_mv=6.0):
        code, figures, log = run_deck(DECK, cells(offsets_mv, memory_mv))
        self.assertFalse(voided(code, log), log)
        for name, value in offsets_mv.items():
            self.assertAlmostEqual(figure(figures, f"offset_{name}_mv"), value,
                                   delta=TOLERANCE_MV, msg=name)
            memory = figure(figures, f"memory_{name}_mv")
            self.assertAlmostEqual(memory, memory_mv, delta=TOLERANCE_MV, msg=name)
            self.assertAlmostEqual(figure(figures, f"rising_{name}_mv") - figure(figures, f"falling_{name}_mv"),
                                   2 * memory, delta=1e-3)
        return figures

    def test_each_sampler_its_own_offset(self):
        self.check({"d0": 7.0, "e0": -9.0, "d1": 14.0, "e1": -5.0})

    def test_signs_swapped(self):
        self.check({"d0": -7.0, "e0": 9.0, "d1": -14.0, "e1": 5.0})

    def test_memory_stays_out_of_offset(self):
        # a wide memory moves both thresholds apart and not their mean
        self.check({"d0": 5.0, "e0": 5.0, "d1": -5.0, "e1": 0.0}, memory_mv=12.0)

    def test_no_memory(self):
        self.check({"d0": 30.0, "e0": -30.0, "d1": 1.0, "e1": -1.0}, memory_mv=0.0)


class BrokenCells(unittest.TestCase):
    def test_offset_past_the_ramp_fails(self):
        # d0 turns over neither way within the 60 mV ramps
        code, figures, log = run_deck(DECK, cells({"d0": 75.0, "e0": 0.0, "d1": 0.0, "e1": 0.0}))
        if voided(code, log):
            return
        self.assertGreaterEqual(abs(figure(figures, "offset_d0_mv")), 1e3)

    def test_offset_below_the_ramp_fails(self):
        code, figures, log = run_deck(DECK, cells({"d0": 0.0, "e0": 0.0, "d1": 0.0, "e1": -75.0}))
        if voided(code, log):
            return
        self.assertGreaterEqual(abs(figure(figures, "offset_e1_mv")), 1e3)

    def test_missing_cell_fails(self):
        for name in ("sampler", "clock_buffer"):
            code, figures, log = run_deck(DECK, cells({"d0": 0.0, "e0": 0.0, "d1": 0.0, "e1": 0.0}, drop=name))
            self.assertTrue(voided(code, log), name)


if __name__ == "__main__":
    unittest.main()

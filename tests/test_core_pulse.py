#!/usr/bin/env python3
# ============================================================================
# test_core_pulse.py  core deck pulse search on behavioural cores
# ============================================================================
import pathlib
import sys
import unittest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from test_front_decks import (CORE_PREAMP, QUIET_CELLS, core_cell, core_threshold, figure,  # noqa: E402
                              run_deck, voided)

PULSE_MAX_MV = 160

# The search halves 100 mV of plate pulse eight times, 0.8 mV at the core
# through the stand-in preamp's gain of 2, and the stand-in core's 10 ps lag
# adds a little on the pulse's crest.
PULSE_TOLERANCE_MV = 1.5


def pulse_figures(centre, half, internal=("hys_p", "hys_n")):
    code, figures, log = run_deck("core.spice", core_cell(centre, half, internal) + CORE_PREAMP + QUIET_CELLS)
    return code, figures, log


class PulseSearch(unittest.TestCase):
    def check(self, centre, half):
        code, figures, log = pulse_figures(centre, half)
        threshold = core_threshold(half)
        rise = (threshold + centre) * 1e3
        fall = (threshold - centre) * 1e3
        self.assertAlmostEqual(figure(figures, "pulse_rise_mv"), rise, delta=PULSE_TOLERANCE_MV)
        self.assertAlmostEqual(figure(figures, "pulse_fall_mv"), fall, delta=PULSE_TOLERANCE_MV)
        self.assertAlmostEqual(figure(figures, "pulse_mv"), max(rise, fall), delta=PULSE_TOLERANCE_MV)

    def test_centre_above_zero(self):
        # rising pulses need more, so the rising figure is the worst
        self.check(0.01, 0.04)

    def test_centre_below_zero(self):
        # falling pulses need more
        self.check(-0.01, 0.04)

    def test_half_the_window(self):
        self.check(0.0, 0.02)

    def test_core_that_never_flips(self):
        # the rising threshold at 300 mV lies beyond the 200 mV that the top reaches
        code, figures, log = pulse_figures(0.3, 0.04)
        self.assertGreater(figure(figures, "pulse_mv"), PULSE_MAX_MV)

    def test_latch_nets_swapped(self):
        # the set pulses read the wrong way round, so nothing is judged
        code, figures, log = pulse_figures(0.0, 0.04, ("hys_n", "hys_p"))
        self.assertGreater(figure(figures, "pulse_mv"), PULSE_MAX_MV)

    def test_missing_latch_nets(self):
        # ngspice reports the missing vectors, which voids the run
        code, figures, log = pulse_figures(0.0, 0.04, ("flip_p", "flip_n"))
        self.assertTrue(voided(code, log))
        for value in figures.get("pulse_mv", []):
            self.assertGreater(value, PULSE_MAX_MV)


if __name__ == "__main__":
    unittest.main()

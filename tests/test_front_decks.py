#!/usr/bin/env python3
# ============================================================================
# test_front_decks.py  front-end deck measurements on behavioural cells
# ============================================================================

import math
import pathlib
import re
import subprocess
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")

# Row bounds of the front-end figures
SETTLE_MAX_US = 5.6
BANDWIDTH_MIN_GHZ = 2
CORNER_MAX_MHZ = 1.18
WINDOW_MIN_MV = 50
CENTRE_MAX_MV = 20
LINEAR_GAIN_MIN = 0.7
LINEAR_BANDWIDTH_MIN_GHZ = 3

# Stand-in cell values
COMMON_MODE = 1.3
CORE_GAIN = 1e4
CORE_TAU = 10e-12
STEP_AT = 3e-6
STEP_RISE = 10e-9
LINEAR_GAIN = 1.4
LINEAR_POLE = 4e9
SUMMER_WEIGHT = 0.9
HYSTERESIS_WEIGHT = 0.5
HYSTERESIS_LEAK = 0.2
BIAS_ON = 0.2

# The decks step at up to 1 ns, so a flip this sharp can be read up to 1 mV
# late on either edge. The core deck steps finer.
WINDOW_TOLERANCE_MV = 1.5
CENTRE_TOLERANCE_MV = 1.0


# ----------------------------------------------------------------------------
# Behavioural cells
# ----------------------------------------------------------------------------
def core_cell(centre, half, internal=("hys_p", "hys_n"), linear=("lin_p", "lin_n"),
              linear_gain=LINEAR_GAIN, linear_pole=LINEAR_POLE, summer_weight=SUMMER_WEIGHT,
              follows_bias=True):
    # Schmitt stage with y = tanh(g (vin - centre + half y)), hys_p - hys_n at
    # y plus a small share of the input, all switched off with nbias_hys;
    # linear path with one pole, summed at the output
    high, low = internal
    linear_p, linear_n = linear
    enable = f"v(nbias_hys, vss) > {BIAS_ON} ? 1 : 0" if follows_bias else "1"
    return f"""
.subckt dualpath_core in_p in_n out_p out_n nbias_hys nbias_cml vdd vss
Bdrive drive vss v = tanh({CORE_GAIN} * (v(in_p, in_n) - ({centre}) + {half} * v(state, vss)))
Rstate drive state 1k
Cstate state vss {CORE_TAU / 1e3}
Benable enable vss v = {enable}
B{high} {high} vss v = {COMMON_MODE} + v(enable, vss) * (v(state, vss) + {HYSTERESIS_LEAK} * v(in_p, in_n)) / 2
B{low} {low} vss v = {COMMON_MODE} - v(enable, vss) * (v(state, vss) + {HYSTERESIS_LEAK} * v(in_p, in_n)) / 2
Blinear linear_drive vss v = {linear_gain} * v(in_p, in_n)
Rlinear linear_drive linear 1k
Clinear linear vss {1 / (2 * math.pi * 1e3 * linear_pole)}
B{linear_p} {linear_p} vss v = {COMMON_MODE} + v(linear, vss) / 2
B{linear_n} {linear_n} vss v = {COMMON_MODE} - v(linear, vss) / 2
Bout_p out_p vss v = {COMMON_MODE} + ({HYSTERESIS_WEIGHT} * v({high}, {low})
+                    + {summer_weight} * v({linear_p}, {linear_n})) / 2
Bout_n out_n vss v = {COMMON_MODE} - ({HYSTERESIS_WEIGHT} * v({high}, {low})
+                    + {summer_weight} * v({linear_p}, {linear_n})) / 2
.ends
"""


def preamp_cell(gain, pole_hz, loop_gain, filter_tau, offset, step=0.0):
    # gain and single pole, offset inside a first-order loop on fb_p/fb_n,
    # and an offset step at 3 us
    return f"""
.subckt preamp in_p in_n out_p out_n nbias vdd vss
Vstep  step  vss pwl(0 0 {STEP_AT} 0 {STEP_AT + STEP_RISE} {step})
Bdiff  diff  vss v = {gain} * v(in_p, in_n) + ({offset}) + v(step, vss)
+                    - {loop_gain} * v(fb_p, fb_n)
Rpole  diff  pole 1k
Cpole  pole  vss {1 / (2 * math.pi * 1e3 * pole_hz)}
Bout_p out_p vss v = {COMMON_MODE} + v(pole, vss) / 2
Bout_n out_n vss v = {COMMON_MODE} - v(pole, vss) / 2
Rfb_p  out_p fb_p 1meg
Rfb_n  out_n fb_n 1meg
Cfb_p  fb_p  vss {filter_tau / 1e6}
Cfb_n  fb_n  vss {filter_tau / 1e6}
.ends
"""


QUIET_CELLS = """
.subckt bias vdd vss nbias_cml nbias_hys nbias_ring
Rcml  nbias_cml  vss 10k
Vhys  hys_source vss 0.7
Rhys  hys_source nbias_hys 10k
Rring nbias_ring vss 10k
.ends

.subckt plate_bias plate_p plate_n vdd vss
Vcm  cm vss 1.26
Rp   plate_p cm 1.3k
Rn   plate_n cm 1.3k
.ends

.subckt sampler in_p in_n clk q q_b vdd vss
Rq   q   vss 1meg
Rqb  q_b vss 1meg
.ends

.subckt monitor in_p in_n clk code0 code1 code2 code3 code4 code5 q q_b vdd vss
Rq   q   vss 1meg
Rqb  q_b vss 1meg
.ends

.subckt sky130_fd_pr__nfet_01v8 d g s b W=1 L=1 nf=1 ad=0 as=0 pd=0 ps=0
Rds  d s 5k
.ends
"""


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------
def core_threshold(half):
    # fold of y = tanh(g (u + half y)), where the stage flips, u above centre
    fold = math.acosh(math.sqrt(CORE_GAIN * half))
    return half * math.tanh(fold) - fold / CORE_GAIN


def preamp_response(frequency, gain, pole_hz, loop_gain, filter_tau):
    s = 2j * math.pi * frequency
    return gain / (1 + s / (2 * math.pi * pole_hz) + loop_gain / (1 + s * filter_tau))


def linear_response(frequency, gain=LINEAR_GAIN, pole=LINEAR_POLE):
    return gain / (1 + 1j * frequency / pole)


def linear_bandwidth(gain=LINEAR_GAIN, pole=LINEAR_POLE):
    # -3 dB below the 100 MHz gain, one pole
    level = abs(linear_response(100e6, gain, pole)) * 10 ** (-3 / 20)
    return pole * math.sqrt((gain / level) ** 2 - 1)


def crossing_db(level_db, low, high, **preamp):
    # bisection in log frequency for the one crossing between low and high
    def above(frequency):
        return 20 * math.log10(abs(preamp_response(frequency, **preamp))) > level_db

    rising = not above(low)
    for _ in range(80):
        middle = math.sqrt(low * high)
        if above(middle) == rising:
            high = middle
        else:
            low = middle
    return math.sqrt(low * high)


# ----------------------------------------------------------------------------
# Deck runs
# ----------------------------------------------------------------------------
def run_deck(deck, cells):
    # The deck's own title line goes first, then the cells in place of the
    # signoff header, then the rest of the deck. Its includes of project
    # cells are dropped, since the stand-ins replace them.
    lines = (BENCHES / deck).read_text().splitlines(keepends=True)
    kept = [line for line in lines[1:] if not line.lower().startswith(".include $root/")]
    text = lines[0] + "\n.param vdd = 1.8\n" + cells + "\n" + "".join(kept)
    with tempfile.TemporaryDirectory() as scratch:
        path = pathlib.Path(scratch) / deck
        path.write_text(text)
        result = subprocess.run(["ngspice", "-b", path.name], cwd=scratch,
                                capture_output=True, text=True, timeout=300)
    log = result.stdout + result.stderr
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            figures.setdefault(match.group(1), []).append(float(match.group(2)))
    return result.returncode, figures, log


def figure(figures, name):
    values = figures.get(name)
    if not values or len(values) != 1:
        raise AssertionError(f"{name} printed {values}")
    return values[0]


def voided(code, log):
    return code != 0 or re.search(r"error|failed", log, re.IGNORECASE) is not None


def simulator_errors(log):
    # error lines and failed measures only; figure names such as first_error
    # would match a looser pattern
    return [line for line in log.splitlines()
            if re.match(r"\s*error\b", line, re.IGNORECASE) or line.rstrip().endswith("failed!")]


# ----------------------------------------------------------------------------
# Hysteresis deck
# ----------------------------------------------------------------------------
def hysteresis_cells(centre, half):
    return core_cell(centre, half) + preamp_cell(4, 3e9, 4, 2e-6, 0) + QUIET_CELLS


class WindowCases:
    """Known windows and centres, for a deck that reads the core's flips"""

    deck = ""

    def cells(self, centre, half):
        raise NotImplementedError

    def check(self, centre, half):
        code, figures, log = run_deck(self.deck, self.cells(centre, half))
        self.assertEqual(code, 0, log)
        window = 2 * core_threshold(half) * 1e3
        self.assertAlmostEqual(figure(figures, "window_mv"), window,
                               delta=WINDOW_TOLERANCE_MV)
        self.assertAlmostEqual(figure(figures, "centre_mv"), centre * 1e3,
                               delta=CENTRE_TOLERANCE_MV)

    def test_wide_window_above_zero(self):
        self.check(0.005, 0.04)

    def test_wide_window_below_zero(self):
        self.check(-0.005, 0.04)

    def test_narrow_window(self):
        self.check(0.005, 0.02)


class HysteresisDeck(WindowCases, unittest.TestCase):
    deck = "hysteresis.spice"

    def cells(self, centre, half):
        return hysteresis_cells(centre, half)

    def test_stage_that_never_flips(self):
        # centre far beyond the 150 mV ramp, so the stage stays low
        code, figures, log = run_deck("hysteresis.spice", hysteresis_cells(0.3, 0.04))
        if voided(code, log) and "window_mv" not in figures:
            return
        self.assertLess(figure(figures, "window_mv"), WINDOW_MIN_MV)
        self.assertGreater(abs(figure(figures, "centre_mv")), CENTRE_MAX_MV)

    def test_stage_held_high(self):
        code, figures, log = run_deck("hysteresis.spice", hysteresis_cells(-0.3, 0.04))
        if voided(code, log) and "window_mv" not in figures:
            return
        self.assertLess(figure(figures, "window_mv"), WINDOW_MIN_MV)
        self.assertGreater(abs(figure(figures, "centre_mv")), CENTRE_MAX_MV)

    def test_missing_stage_nets(self):
        cells = core_cell(0.005, 0.04, ("flip_p", "flip_n")) \
            + preamp_cell(4, 3e9, 4, 2e-6, 0) + QUIET_CELLS
        code, figures, log = run_deck("hysteresis.spice", cells)
        self.assertTrue(voided(code, log))
        for value in figures.get("window_mv", []):
            self.assertLess(value, WINDOW_MIN_MV)


# ----------------------------------------------------------------------------
# Core deck
# ----------------------------------------------------------------------------
CORE_PREAMP = preamp_cell(gain=2, pole_hz=5e9, loop_gain=5, filter_tau=1.8e-6, offset=0)


class CoreDeck(WindowCases, unittest.TestCase):
    deck = "core.spice"

    def cells(self, centre, half):
        return core_cell(centre, half) + CORE_PREAMP + QUIET_CELLS

    def test_stage_that_never_flips(self):
        code, figures, log = run_deck("core.spice", core_cell(0.3, 0.04) + CORE_PREAMP + QUIET_CELLS)
        self.assertTrue(voided(code, log))
        for value in figures.get("window_mv", []):
            self.assertLess(value, WINDOW_MIN_MV)

    def test_missing_source(self):
        # the core's source is the preamp, so a deck without it is void
        code, figures, log = run_deck("core.spice", core_cell(0.005, 0.04) + QUIET_CELLS)
        self.assertTrue(voided(code, log))
        self.assertNotIn("window_mv", figures)


# ----------------------------------------------------------------------------
# Front-end deck
# ----------------------------------------------------------------------------
NOMINAL = dict(gain=4.0, pole_hz=3e9, loop_gain=4.0, filter_tau=2e-6)


def frontend_run(centre=0.005, half=0.04, offset=0.0, step=0.0, core=None, **changes):
    preamp = dict(NOMINAL, **changes)
    cells = core_cell(centre, half, **(core or {})) \
        + preamp_cell(offset=offset, step=step, **preamp) + QUIET_CELLS
    return run_deck("frontend.spice", cells), preamp


class FrontendDeck(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        (cls.code, cls.figures, cls.log), cls.preamp = frontend_run()

    def test_runs(self):
        self.assertEqual(self.code, 0, self.log)

    def test_gain(self):
        expected = 20 * math.log10(abs(preamp_response(100e6, **self.preamp)))
        self.assertAlmostEqual(figure(self.figures, "preamp_gain_db"), expected, delta=0.05)

    def test_bandwidth(self):
        level = 20 * math.log10(abs(preamp_response(100e6, **self.preamp))) - 3
        expected = crossing_db(level, 100e6, 20e9, **self.preamp) / 1e9
        self.assertAlmostEqual(figure(self.figures, "preamp_bandwidth_ghz") / expected, 1,
                               delta=0.02)

    def test_half_bandwidth(self):
        (code, figures, log), preamp = frontend_run(pole_hz=1.5e9)
        level = 20 * math.log10(abs(preamp_response(100e6, **preamp))) - 3
        expected = crossing_db(level, 100e6, 20e9, **preamp) / 1e9
        self.assertAlmostEqual(figure(figures, "preamp_bandwidth_ghz") / expected, 1, delta=0.02)
        self.assertLess(figure(figures, "preamp_bandwidth_ghz"),
                        0.6 * figure(self.figures, "preamp_bandwidth_ghz"))

    def test_loop_corner(self):
        level = 20 * math.log10(abs(preamp_response(100e6, **self.preamp))) - 3
        expected = crossing_db(level, 1e3, 100e6, **self.preamp) / 1e6
        self.assertAlmostEqual(figure(self.figures, "loop_corner_mhz") / expected, 1, delta=0.02)

    def test_start_error(self):
        expected = self.preamp["loop_gain"] * 30
        self.assertAlmostEqual(figure(self.figures, "start_error_mv"), expected, delta=1)

    def test_settling(self):
        loop_tau = self.preamp["filter_tau"] / (1 + self.preamp["loop_gain"])
        expected = loop_tau * math.log(self.preamp["loop_gain"] * 30) * 1e6
        self.assertAlmostEqual(figure(self.figures, "settle_us") / expected, 1, delta=0.03)

    def test_slower_loop_settling(self):
        (code, figures, log), preamp = frontend_run(filter_tau=4e-6)
        loop_tau = preamp["filter_tau"] / (1 + preamp["loop_gain"])
        expected = loop_tau * math.log(preamp["loop_gain"] * 30) * 1e6
        self.assertAlmostEqual(figure(figures, "settle_us") / expected, 1, delta=0.03)

    def test_loop_that_does_not_pull_in(self):
        # 2.4 us loop, 11.5 us to reach 1 mV, beyond the 6 us run
        (code, figures, log), _ = frontend_run(filter_tau=12e-6)
        if voided(code, log) and "settle_us" not in figures:
            return
        self.assertGreater(figure(figures, "settle_us"), SETTLE_MAX_US)

    def test_settling_after_a_second_step(self):
        # A 2.5 mV step inside the loop at 3 us leaves 0.5 mV at the output,
        # so the error falls through 1 mV once near 1.9 us and again later.
        (code, figures, log), preamp = frontend_run(step=0.0025)
        loop_gain = preamp["loop_gain"]
        loop_tau = preamp["filter_tau"] / (1 + loop_gain)
        residue = 2.5 / (1 + loop_gain)
        jump = 2.5 - residue
        expected = (STEP_AT + STEP_RISE / 2 + loop_tau * math.log(jump / (1 - residue))) * 1e6
        self.assertAlmostEqual(figure(figures, "settle_us") / expected, 1, delta=0.03)

    def test_error_that_stays_above_1_mv(self):
        # a 10 mV step at 3 us leaves 2 mV, after the error has been under 1 mV
        (code, figures, log), _ = frontend_run(step=0.01)
        self.assertGreater(figure(figures, "settle_us"), SETTLE_MAX_US)

    def test_weak_loop_start(self):
        # 30 mV at the output, under the 50 mV that a valid start needs
        (code, figures, log), _ = frontend_run(loop_gain=1.0)
        self.assertAlmostEqual(figure(figures, "start_error_mv"), 30, delta=1)
        self.assertGreater(figure(figures, "settle_us"), SETTLE_MAX_US)

    def test_open_loop(self):
        (code, figures, log), _ = frontend_run(loop_gain=0.0)
        if voided(code, log) and "settle_us" not in figures:
            return
        self.assertGreater(figure(figures, "settle_us"), SETTLE_MAX_US)
        self.assertGreater(figure(figures, "loop_corner_mhz"), CORNER_MAX_MHZ)

    def test_bandwidth_beyond_the_sweep(self):
        # a 50 GHz pole leaves no -3 dB point below the 20 GHz end
        (code, figures, log), _ = frontend_run(pole_hz=50e9)
        if voided(code, log) and "preamp_bandwidth_ghz" not in figures:
            return
        self.assertLess(figure(figures, "preamp_bandwidth_ghz"), BANDWIDTH_MIN_GHZ)

    def test_centre_without_offset(self):
        self.assertAlmostEqual(figure(self.figures, "centre_mv"), 5.0, delta=CENTRE_TOLERANCE_MV)
        window = 2 * core_threshold(0.04) * 1e3
        self.assertAlmostEqual(figure(self.figures, "window_mv"), window,
                               delta=WINDOW_TOLERANCE_MV)

    def test_centre_with_output_offset(self):
        # 50 mV inside the loop leaves 10 mV at the output
        for centre, offset in ((0.005, 0.05), (-0.005, -0.05)):
            (code, figures, log), preamp = frontend_run(centre=centre, offset=offset)
            settled = offset / (1 + preamp["loop_gain"])
            self.assertAlmostEqual(figure(figures, "settled_mv"), settled * 1e3, delta=0.05)
            self.assertAlmostEqual(figure(figures, "centre_mv"), (centre - settled) * 1e3,
                                   delta=CENTRE_TOLERANCE_MV)

    def test_missing_loop_nets(self):
        preamp = preamp_cell(offset=0.0, **NOMINAL)
        preamp = preamp.replace("fb_p", "loop_p").replace("fb_n", "loop_n")
        cells = core_cell(0.005, 0.04) + preamp + QUIET_CELLS
        code, figures, log = run_deck("frontend.spice", cells)
        self.assertTrue(voided(code, log))
        self.assertNotIn("settle_us", figures)

    def test_stage_that_never_flips(self):
        (code, figures, log), _ = frontend_run(centre=0.3)
        if voided(code, log) and "centre_mv" not in figures:
            return
        self.assertGreater(abs(figure(figures, "centre_mv")), CENTRE_MAX_MV)


# ----------------------------------------------------------------------------
# Linear path on the front-end deck
# ----------------------------------------------------------------------------
class LinearPath(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        (cls.code, cls.figures, cls.log), _ = frontend_run()

    def test_runs_clean(self):
        self.assertEqual(self.code, 0, self.log)
        self.assertEqual(simulator_errors(self.log), [])

    def test_hysteresis_held(self):
        self.assertLess(figure(self.figures, "hysteresis_held_gain"), 1e-3)

    def test_gain(self):
        expected = linear_response(100e6).real
        self.assertAlmostEqual(figure(self.figures, "linear_gain") / expected, 1, delta=0.01)

    def test_summer_gain(self):
        expected = SUMMER_WEIGHT * linear_response(100e6).real
        self.assertAlmostEqual(figure(self.figures, "linear_summer_gain") / expected, 1,
                               delta=0.01)

    def test_bandwidth(self):
        expected = linear_bandwidth() / 1e9
        self.assertAlmostEqual(figure(self.figures, "linear_bandwidth_ghz") / expected, 1,
                               delta=0.02)

    def test_double_gain(self):
        (code, figures, log), _ = frontend_run(core=dict(linear_gain=2 * LINEAR_GAIN))
        expected = linear_response(100e6, 2 * LINEAR_GAIN).real
        self.assertAlmostEqual(figure(figures, "linear_gain") / expected, 1, delta=0.01)
        self.assertAlmostEqual(figure(figures, "linear_bandwidth_ghz") * 1e9 / linear_bandwidth(),
                               1, delta=0.02)

    def test_half_bandwidth(self):
        (code, figures, log), _ = frontend_run(core=dict(linear_pole=LINEAR_POLE / 2))
        expected = linear_bandwidth(pole=LINEAR_POLE / 2) / 1e9
        self.assertAlmostEqual(figure(figures, "linear_bandwidth_ghz") / expected, 1, delta=0.02)
        self.assertLess(figure(figures, "linear_bandwidth_ghz"), LINEAR_BANDWIDTH_MIN_GHZ)

    def test_reversed_stage(self):
        (code, figures, log), _ = frontend_run(core=dict(linear_gain=-LINEAR_GAIN))
        self.assertAlmostEqual(figure(figures, "linear_gain"),
                               -linear_response(100e6).real, delta=0.02)
        self.assertLess(figure(figures, "linear_gain"), LINEAR_GAIN_MIN)
        self.assertLess(figure(figures, "linear_summer_gain"), LINEAR_GAIN_MIN)

    def test_weak_stage(self):
        (code, figures, log), _ = frontend_run(core=dict(linear_gain=LINEAR_GAIN / 3))
        expected = linear_response(100e6, LINEAR_GAIN / 3).real
        self.assertAlmostEqual(figure(figures, "linear_gain") / expected, 1, delta=0.01)
        self.assertLess(figure(figures, "linear_gain"), LINEAR_GAIN_MIN)
        self.assertLess(figure(figures, "linear_summer_gain"), LINEAR_GAIN_MIN)

    def test_reversed_summer_pair(self):
        (code, figures, log), _ = frontend_run(core=dict(summer_weight=-SUMMER_WEIGHT))
        self.assertGreater(figure(figures, "linear_gain"), 1)
        self.assertLess(figure(figures, "linear_summer_gain"), LINEAR_GAIN_MIN)

    def test_hysteresis_not_held(self):
        # a stage that ignores its bias keeps the gain of its input share
        (code, figures, log), _ = frontend_run(core=dict(follows_bias=False))
        self.assertAlmostEqual(figure(figures, "hysteresis_held_gain"), HYSTERESIS_LEAK,
                               delta=0.01)
        self.assertLess(figure(figures, "linear_gain"), LINEAR_GAIN_MIN)
        self.assertLess(figure(figures, "linear_summer_gain"), LINEAR_GAIN_MIN)
        self.assertLess(figure(figures, "linear_bandwidth_ghz"), LINEAR_BANDWIDTH_MIN_GHZ)

    def test_missing_linear_nets(self):
        (code, figures, log), _ = frontend_run(core=dict(linear=("path_p", "path_n")))
        self.assertTrue(simulator_errors(log))
        for name in ("linear_gain", "linear_summer_gain"):
            for value in figures.get(name, []):
                self.assertLess(value, LINEAR_GAIN_MIN)
        for value in figures.get("linear_bandwidth_ghz", []):
            self.assertLess(value, LINEAR_BANDWIDTH_MIN_GHZ)


if __name__ == "__main__":
    unittest.main()

#!/usr/bin/env python3
# ============================================================================
# test_block_currents_deck.py  block current deck on behavioural cells
# ============================================================================
import pathlib
import sys
import unittest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from test_front_decks import figure, run_deck, voided  # noqa: E402

DECK = "block_currents.spice"
RING_HZ = 700e6

# Stand-in currents in mA, all different so that a swapped meter shows
STATIC_MA = {"bias": 0.37, "plate_bias": 0.045, "preamp": 2.2, "hysteresis": 0.71,
             "linear": 0.66, "summer": 0.93}
STEADY_MA = {"monitor": 0.27, "ring": 1.7, "bbpd": 0.45, "divider": 0.25}
CLOCK_BUFFER_MA = 1.3
SAMPLER_HIGH_MA = 0.2
DEMUX_MA = 5.0

# The clocks are smoothed over about 10 ps, and the deck steps at 10 ps.
TOLERANCE_MA = 2e-3


def draw(name, milliamps):
    return f"Bi_{name} vdd vss i = {milliamps * 1e-3}"


def phase(node, offset, duty, dead=False):
    # square of the given duty, high around offset of each period
    if dead:
        return f"Bp_{node} {node}_raw 0 v = 0\nRp_{node} {node}_raw {node} 1k\nCp_{node} {node} 0 5f"
    return (f"Bp_{node} {node}_raw 0 v = cos(2 * pi * ({RING_HZ} * time - {offset})) > cos(pi * {duty}) ? 1.8 : 0\n"
            f"Rp_{node} {node}_raw {node} 1k\nCp_{node} {node} 0 5f")


def cells(duty=(0.5, 0.6, 0.3, 0.4), dead_ring=False, drop=None):
    static = {name: draw(name, value) for name, value in STATIC_MA.items()}
    blocks = {
        "bias": f""".subckt bias vdd vss nbias_cml nbias_hys nbias_ring
{static['bias']}
Vc nbias_cml vss 0.5
Vh nbias_hys vss 0.5
Vr nbias_ring vss 0.45
.ends""",
        "plate_bias": f""".subckt plate_bias plate_p plate_n vdd vss
{static['plate_bias']}
Rp plate_p cm 10k
Rn plate_n cm 10k
Vcm cm vss 1.26
.ends""",
        "preamp": f""".subckt preamp in_p in_n out_p out_n nbias vdd vss
{static['preamp']}
Bp out_p vss v = 1.4 + v(in_p, in_n)
Bn out_n vss v = 1.4 - v(in_p, in_n)
.ends""",
        "hysteresis": f""".subckt hysteresis in_p in_n out_p out_n nbias vdd vss
{static['hysteresis']}
Bp out_p vss v = 1.5 + 0.05 * tanh(v(in_p, in_n) / 0.01)
Bn out_n vss v = 1.5 - 0.05 * tanh(v(in_p, in_n) / 0.01)
.ends""",
        "linear": f""".subckt linear in_p in_n out_p out_n nbias vdd vss
{static['linear']}
Bp out_p vss v = 1.5 + v(in_p, in_n)
Bn out_n vss v = 1.5 - v(in_p, in_n)
.ends""",
        "summer": f""".subckt summer hys_p hys_n lin_p lin_n out_p out_n nbias vdd vss
{static['summer']}
Bp out_p vss v = 1.55 + v(hys_p, hys_n) / 2
Bn out_n vss v = 1.55 - v(hys_p, hys_n) / 2
.ends""",
        "ring": f""".subckt ring band0 band1 band2 band3 band4 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7
+ integ0 integ1 integ2 integ3 integ4 integ5 up dn nbias
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd vss
{draw('ring', STEADY_MA['ring'])}
{phase('ph0', 0.0, duty[0], dead_ring)}
{phase('ph2', 0.25, duty[1], dead_ring)}
{phase('ph4', 0.5, duty[2], dead_ring)}
{phase('ph6', 0.75, duty[3], dead_ring)}
.ends""",
        # twice the mean while ck0 is high, so only whole periods read right
        "clock_buffer": f""".subckt clock_buffer ph0 ph2 ph4 ph6 ck0 ck90 ck180 ck270 vdd vss
Bi vdd vss i = v(ck0) > 0.9 ? {2 * CLOCK_BUFFER_MA * 1e-3} : 0
B0 ck0 vss v = v(ph0)
B1 ck90 vss v = v(ph2)
B2 ck180 vss v = v(ph4)
B3 ck270 vss v = v(ph6)
.ends""",
        "sampler": f""".subckt sampler in_p in_n clk q q_b vdd vss
Bi vdd vss i = v(clk) > 0.9 ? {SAMPLER_HIGH_MA * 1e-3} : 0
Bq q vss v = v(in_p, in_n) > 0 ? 1.8 : 0
Bb q_b vss v = 1.8 - v(q)
.ends""",
        "monitor": f""".subckt monitor in_p in_n clk code0 code1 code2 code3 code4 code5 q q_b vdd vss
{draw('monitor', STEADY_MA['monitor'])}
Bq q vss v = 0
Bb q_b vss v = 1.8
.ends""",
        "bbpd": f""".subckt bbpd d0 e0 d1 e1 clk pd_en up dn vdd vss
{draw('bbpd', STEADY_MA['bbpd'])}
Bu up vss v = 0
Bd dn vss v = 0
.ends""",
        "divider": f""".subckt divider clk div2 div4 word_clk vdd vss
{draw('divider', STEADY_MA['divider'])}
Bd2 div2 vss v = 0
Bd4 div4 vss v = 0
Bw word_clk vss v = 0
.ends""",
        "demux": f""".subckt demux d clk div2 div4 q0 q1 q2 q3 vdd vss
{draw('demux', DEMUX_MA)}
R0 q0 vss 1k
R1 q1 vss 1k
R2 q2 vss 1k
R3 q3 vss 1k
.ends""",
    }
    return "\n".join(text for name, text in blocks.items() if name != drop) + "\n"


class Currents(unittest.TestCase):
    def run_cells(self, **options):
        code, figures, log = run_deck(DECK, cells(**options))
        self.assertEqual(code, 0, log)
        self.assertFalse(voided(code, log), log)
        return figures

    def test_each_block_on_its_own_meter(self):
        figures = self.run_cells()
        for name, value in {**STATIC_MA, **STEADY_MA}.items():
            self.assertAlmostEqual(figure(figures, f"{name}_ma"), value, delta=TOLERANCE_MA, msg=name)
        self.assertAlmostEqual(figure(figures, "ring_mhz"), RING_HZ / 1e6, delta=1)

    def test_whole_periods(self):
        # The clock buffer draws twice its mean while ck0 is high. Its edges
        # land on the 10 ps steps, and half a period more in the window would
        # read 6% high.
        figures = self.run_cells()
        self.assertAlmostEqual(figure(figures, "clock_buffer_ma"), CLOCK_BUFFER_MA, delta=0.02)

    def test_each_sampler_and_worst_both_orders(self):
        for duty, worst in (((0.5, 0.6, 0.3, 0.4), "e0"), ((0.5, 0.4, 0.3, 0.6), "e1"),
                            ((0.3, 0.4, 0.7, 0.5), "d1"), ((0.7, 0.4, 0.3, 0.5), "d0")):
            figures = self.run_cells(duty=duty)
            for name, share in zip(("d0", "e0", "d1", "e1"), duty):
                self.assertAlmostEqual(figure(figures, f"{name}_ma"), SAMPLER_HIGH_MA * share,
                                       delta=TOLERANCE_MA, msg=f"{name} at {duty}")
            self.assertAlmostEqual(figure(figures, "sampler_ma"), figure(figures, f"{worst}_ma"), places=9)
            self.assertAlmostEqual(figure(figures, "sampler_ma"), SAMPLER_HIGH_MA * max(duty),
                                   delta=TOLERANCE_MA)


class BrokenCells(unittest.TestCase):
    def test_dead_ring_fails(self):
        code, figures, log = run_deck(DECK, cells(dead_ring=True))
        if voided(code, log):
            return
        for name in ("sampler", "ring", "clock_buffer", "bbpd", "divider", "monitor"):
            self.assertGreaterEqual(figure(figures, f"{name}_ma"), 1e3, name)

    def test_missing_cell_fails(self):
        for name in ("preamp", "sampler", "ring"):
            code, figures, log = run_deck(DECK, cells(drop=name))
            self.assertTrue(voided(code, log), name)


if __name__ == "__main__":
    unittest.main()

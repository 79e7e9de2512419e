#!/usr/bin/env python3
# ============================================================================
# test_bbpd_bench.py  phase detector bench readers and vote table
# ============================================================================
import pathlib
import sys
import tempfile
import unittest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import bbpd  # noqa: E402
from bench_env import BenchError  # noqa: E402

# A reader that rejects its input may raise either; the bench exits 1 on both.
REJECTED = (BenchError, ValueError)


def write_table(folder, names, rows):
    path = pathlib.Path(folder) / "waves"
    lines = [" ".join(names)] + [" ".join(str(value) for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def ramp_rows(count=200):
    # time in ns steps, one column rising at 1 V/ns, one falling
    return [(index * 1e-9, index * 1.0, -index * 2.0) for index in range(count)]


# ----------------------------------------------------------------------------
# Wave file
# ----------------------------------------------------------------------------
class ReadWaves(unittest.TestCase):
    def test_columns_by_name(self):
        with tempfile.TemporaryDirectory() as folder:
            path = write_table(folder, ["time", "v(up)", "v(dn)"], ramp_rows())
            waves = bbpd.read_waves(path)
        self.assertEqual(len(waves["time"]), 200)
        self.assertEqual(waves["v(up)"][10], 10.0)
        self.assertEqual(waves["v(dn)"][10], -20.0)

    def test_missing_file(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(BenchError):
                bbpd.read_waves(pathlib.Path(folder) / "waves")

    def test_header_without_time(self):
        with tempfile.TemporaryDirectory() as folder:
            path = write_table(folder, ["v(up)", "v(dn)", "v(clk)"], ramp_rows())
            with self.assertRaises(BenchError):
                bbpd.read_waves(path)

    def test_short_row(self):
        rows = ramp_rows()
        rows[50] = rows[50][:2]
        with tempfile.TemporaryDirectory() as folder:
            path = write_table(folder, ["time", "v(up)", "v(dn)"], rows)
            with self.assertRaises(BenchError):
                bbpd.read_waves(path)

    def test_text_in_a_field(self):
        rows = ramp_rows()
        rows[50] = (rows[50][0], "1.2.3", rows[50][2])
        with tempfile.TemporaryDirectory() as folder:
            path = write_table(folder, ["time", "v(up)", "v(dn)"], rows)
            with self.assertRaises(REJECTED):
                bbpd.read_waves(path)

    def test_too_few_points(self):
        with tempfile.TemporaryDirectory() as folder:
            path = write_table(folder, ["time", "v(up)", "v(dn)"], ramp_rows(20))
            with self.assertRaises(BenchError):
                bbpd.read_waves(path)

    def test_empty_file(self):
        with tempfile.TemporaryDirectory() as folder:
            path = pathlib.Path(folder) / "waves"
            path.write_text("")
            with self.assertRaises(BenchError):
                bbpd.read_waves(path)

    # every comparison with nan is false, so a diverged output would count
    # as neither wrong nor lost
    def test_nan_sample(self):
        rows = ramp_rows()
        rows[50] = (rows[50][0], "nan", rows[50][2])
        with tempfile.TemporaryDirectory() as folder:
            path = write_table(folder, ["time", "v(up)", "v(dn)"], rows)
            with self.assertRaises(REJECTED):
                bbpd.read_waves(path)

    # two analyses written into one file
    def test_time_backwards(self):
        rows = ramp_rows()
        rows = rows[:100] + [(row[0] - 50e-9,) + row[1:] for row in rows[100:]]
        with tempfile.TemporaryDirectory() as folder:
            path = write_table(folder, ["time", "v(up)", "v(dn)"], rows)
            with self.assertRaises(REJECTED):
                bbpd.read_waves(path)


# ----------------------------------------------------------------------------
# Crossings and values
# ----------------------------------------------------------------------------
class Crossings(unittest.TestCase):
    def setUp(self):
        # triangle 0 V at 0, 1 V at 1 ns, 0 V at 2 ns, 1 V at 3 ns
        self.time = [0.0, 1e-9, 2e-9, 3e-9]
        self.values = [0.0, 1.0, 0.0, 1.0]

    def test_rising_times(self):
        found = bbpd.crossings(self.time, self.values, 0.25, True)
        self.assertEqual(len(found), 2)
        self.assertAlmostEqual(found[0], 0.25e-9, delta=1e-15)
        self.assertAlmostEqual(found[1], 2.25e-9, delta=1e-15)

    def test_falling_apart_from_rising(self):
        found = bbpd.crossings(self.time, self.values, 0.25, False)
        self.assertEqual(len(found), 1)
        self.assertAlmostEqual(found[0], 1.75e-9, delta=1e-15)

    def test_level_sets_time(self):
        low = bbpd.crossings(self.time, self.values, 0.2, True)[0]
        high = bbpd.crossings(self.time, self.values, 0.4, True)[0]
        self.assertAlmostEqual(high - low, 0.2e-9, delta=1e-15)

    def test_no_crossing(self):
        self.assertEqual(bbpd.crossings(self.time, self.values, 1.5, True), [])

    def test_edges_of_counts(self):
        waves = {"time": self.time, "v(clk)": self.values}
        self.assertEqual(len(bbpd.edges_of(waves, "v(clk)", 0.5, 1)), 1)
        with self.assertRaises(BenchError):
            bbpd.edges_of(waves, "v(clk)", 0.5, 3)

    def test_edges_of_missing_signal(self):
        waves = {"time": self.time, "v(clk)": self.values}
        with self.assertRaises(KeyError):
            bbpd.edges_of(waves, "v(ck90d)", 0.5, 1)


class Values(unittest.TestCase):
    def setUp(self):
        self.time = [0.0, 1e-9, 2e-9, 4e-9]
        self.values = [0.0, 2.0, -1.0, 3.0]

    def test_value_at(self):
        self.assertAlmostEqual(bbpd.value_at(self.time, self.values, 0.5e-9), 1.0)
        self.assertAlmostEqual(bbpd.value_at(self.time, self.values, 1.5e-9), 0.5)
        self.assertAlmostEqual(bbpd.value_at(self.time, self.values, 3e-9), 1.0)

    def test_value_outside(self):
        for when in (-1e-12, 4.001e-9):
            with self.assertRaises(BenchError):
                bbpd.value_at(self.time, self.values, when)

    def test_extremes_inside(self):
        self.assertEqual(bbpd.extremes(self.time, self.values, 0.0, 4e-9), (-1.0, 3.0))

    def test_extremes_both_orders(self):
        # the larger value first, then the smaller first
        low, high = bbpd.extremes([0.0, 1.0, 2.0], [5.0, 1.0, 1.0], 0.0, 2.0)
        self.assertEqual((low, high), (1.0, 5.0))
        low, high = bbpd.extremes([0.0, 1.0, 2.0], [1.0, 1.0, 5.0], 0.0, 2.0)
        self.assertEqual((low, high), (1.0, 5.0))

    def test_extremes_window_ends(self):
        # a window between samples reads the interpolated ends
        low, high = bbpd.extremes(self.time, self.values, 0.25e-9, 0.75e-9)
        self.assertAlmostEqual(low, 0.5)
        self.assertAlmostEqual(high, 1.5)

    def test_average_square(self):
        # 1 V for a quarter of 4 ns, 0 V after
        time = [0.0, 1e-9, 1e-9 + 1e-15, 4e-9]
        values = [1.0, 1.0, 0.0, 0.0]
        self.assertAlmostEqual(bbpd.average(time, values, 0.0, 4e-9), 0.25, places=5)
        self.assertAlmostEqual(bbpd.average(time, values, 0.0, 2e-9), 0.5, places=5)

    def test_average_sign(self):
        time = [0.0, 1e-9]
        self.assertAlmostEqual(bbpd.average(time, [-2e-4, -2e-4], 0.0, 1e-9), -2e-4)


# ----------------------------------------------------------------------------
# Votes
# ----------------------------------------------------------------------------
class Votes(unittest.TestCase):
    def test_edge_with_new_bit_is_up(self):
        self.assertEqual(bbpd.vote(0, 1, 1), "up")
        self.assertEqual(bbpd.vote(1, 0, 0), "up")

    def test_edge_with_old_bit_is_dn(self):
        self.assertEqual(bbpd.vote(0, 0, 1), "dn")
        self.assertEqual(bbpd.vote(1, 1, 0), "dn")

    def test_no_transition(self):
        for before, edge in ((0, 0), (0, 1), (1, 0), (1, 1)):
            self.assertEqual(bbpd.vote(before, edge, before), "none")

    def test_combine(self):
        self.assertEqual(bbpd.combine("up", "none"), "up")
        self.assertEqual(bbpd.combine("none", "up"), "up")
        self.assertEqual(bbpd.combine("dn", "none"), "dn")
        self.assertEqual(bbpd.combine("none", "dn"), "dn")
        self.assertEqual(bbpd.combine("up", "up"), "up")
        self.assertEqual(bbpd.combine("dn", "dn"), "dn")
        self.assertEqual(bbpd.combine("up", "dn"), "none")
        self.assertEqual(bbpd.combine("dn", "up"), "none")
        self.assertEqual(bbpd.combine("none", "none"), "none")

    def test_enabled_window(self):
        first, count = bbpd.DISABLED_FROM, bbpd.DISABLED_CYCLES
        self.assertTrue(bbpd.enabled(first - 1))
        self.assertFalse(bbpd.enabled(first))
        self.assertFalse(bbpd.enabled(first + count - 1))
        self.assertTrue(bbpd.enabled(first + count))


class Pattern(unittest.TestCase):
    def test_edges_follow_kinds(self):
        bits, edges, kinds = bbpd.pattern()
        self.assertEqual(len(bits), 2 * bbpd.CYCLES + 2)
        for index in range(len(bits) - 1):
            if bits[index] == bits[index + 1]:
                self.assertEqual(edges[index], bits[index])
            elif kinds[index] == "up":
                self.assertEqual(edges[index], bits[index + 1])
            else:
                self.assertEqual(edges[index], bits[index])

    def test_repeatable(self):
        self.assertEqual(bbpd.pattern(), bbpd.pattern())

    def test_quiet_runs(self):
        bits, _, _ = bbpd.pattern()
        for start in (8, 21, 40, 58):
            self.assertEqual(len(set(bits[start:start + 5])), 1)

    def test_outputs_by_hand(self):
        # cycle 1 votes over bits 1 to 3, with edges 1 and 2
        count = 2 * bbpd.CYCLES + 2
        bits = [0] * count
        edges = [0] * (count - 1)
        bits[2] = bits[3] = 1
        outputs, pairs = bbpd.expected_outputs(bits, edges)
        self.assertEqual(pairs[1], ("dn", "none"))
        self.assertEqual(outputs[1], "dn")
        edges[1] = 1
        outputs, pairs = bbpd.expected_outputs(bits, edges)
        self.assertEqual(pairs[1], ("up", "none"))
        self.assertEqual(outputs[1], "up")

    def test_opposite_pair_cancels(self):
        count = 2 * bbpd.CYCLES + 2
        bits = [0] * count
        edges = [0] * (count - 1)
        # 0 1 0 across bits 1 to 3: first vote up (edge 1 = 1), second dn (edge 2 = 1)
        bits[2] = 1
        edges[1] = 1
        edges[2] = 1
        outputs, pairs = bbpd.expected_outputs(bits, edges)
        self.assertEqual(pairs[1], ("up", "dn"))
        self.assertEqual(outputs[1], "none")

    def test_swapped_edges_swap_votes(self):
        bits, edges, _ = bbpd.pattern()
        outputs, _ = bbpd.expected_outputs(bits, edges)
        flipped = [1 - edge if bits[index] != bits[index + 1] else edge
                   for index, edge in enumerate(edges)]
        swapped, _ = bbpd.expected_outputs(bits, flipped)
        other = {"up": "dn", "dn": "up", "none": "none"}
        self.assertEqual(swapped, {cycle: other[value] for cycle, value in outputs.items()})
        self.assertNotEqual(swapped, outputs)

    def test_pattern_votes_both_ways(self):
        bits, edges, _ = bbpd.pattern()
        outputs, _ = bbpd.expected_outputs(bits, edges)
        judged = [outputs[cycle] for cycle in range(bbpd.FIRST_JUDGED, bbpd.CYCLES) if bbpd.enabled(cycle)]
        self.assertGreater(judged.count("up"), 3)
        self.assertGreater(judged.count("dn"), 3)


if __name__ == "__main__":
    unittest.main()

#!/usr/bin/env python3
# ============================================================================
# test_model_readers.py  model bench vote and latency readers
# ============================================================================
import pathlib
import sys
import tempfile
import unittest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import model  # noqa: E402
from bench_env import BenchError  # noqa: E402

PERIOD = model.CLOCK_PERIOD
VDD = 1.8


def write_wave(folder, signals, name="wave"):
    # signals: name -> [(t, v)], written on the union of their times
    scale = sorted({t for rows in signals.values() for t, _ in rows})
    lines = [" ".join(["time"] + list(signals))]
    for t in scale:
        values = [model.interpolate([s for s, _ in rows], [v for _, v in rows], t) for rows in signals.values()]
        lines.append(" ".join(f"{value:.15g}" for value in [t] + values))
    path = pathlib.Path(folder) / name
    path.write_text("\n".join(lines) + "\n")
    return path


def pulses(times, width, end, edge=10e-12):
    rows = [(0.0, 0.0)]
    for t in sorted(times):
        rows += [(t - edge, 0.0), (t + edge, VDD), (t + width - edge, VDD), (t + width + edge, 0.0)]
    return rows + [(end, 0.0)]


def vote_times(e0_s, e1_s):
    clock = [model.clock_source_edge(cycle) + 25e-12 for cycle in range(model.VOTE_CYCLES + 1)]
    up, dn = [], []
    for half, cycle, kind in model.expected_votes():
        (up if kind == "up" else dn).append(clock[cycle] + (e0_s if half == "e0" else e1_s))
    return clock, up, dn


# ----------------------------------------------------------------------------
# Vote table
# ----------------------------------------------------------------------------
class HalfVote(unittest.TestCase):
    def test_edge_with_new_bit_is_up(self):
        self.assertEqual(model.half_vote(0, 1, 1), "up")
        self.assertEqual(model.half_vote(1, 0, 0), "up")

    def test_edge_with_old_bit_is_dn(self):
        self.assertEqual(model.half_vote(0, 0, 1), "dn")
        self.assertEqual(model.half_vote(1, 1, 0), "dn")

    def test_no_transition(self):
        self.assertIsNone(model.half_vote(0, 0, 0))
        self.assertIsNone(model.half_vote(1, 1, 1))

    def test_edge_unlike_both(self):
        for before, edge in ((0, 1), (1, 0)):
            with self.assertRaises(BenchError):
                model.half_vote(before, edge, before)

    def test_agrees_with_bbpd_bench(self):
        sys.path.insert(0, str(pathlib.Path(model.__file__).parent))
        import bbpd
        for before in (0, 1):
            for edge in (0, 1):
                for after in (0, 1):
                    if before == after and edge != before:
                        continue
                    self.assertEqual(model.half_vote(before, edge, after) or "none",
                                     bbpd.vote(before, edge, after))


class ExpectedVotes(unittest.TestCase):
    def test_table(self):
        self.assertEqual(model.expected_votes(),
                         [("e1", 4, "up"), ("e1", 8, "dn"), ("e0", 11, "up"), ("e0", 13, "dn")])

    def test_streams_in_quarters(self):
        streams = model.vote_streams()
        self.assertEqual({name: quarter for name, (quarter, _) in streams.items()},
                         {"d0": 0, "e0": 1, "d1": 2, "e1": 3})
        for _, bits in streams.values():
            self.assertEqual(len(bits), model.VOTE_CYCLES)

    def test_each_half_votes_both_ways(self):
        kinds = {(half, kind) for half, _, kind in model.expected_votes()}
        self.assertEqual(kinds, {("e0", "up"), ("e0", "dn"), ("e1", "up"), ("e1", "dn")})


# ----------------------------------------------------------------------------
# Latency
# ----------------------------------------------------------------------------
class DetectorLatency(unittest.TestCase):
    def test_known_latency(self):
        latency = model.detector_latency(*vote_times(0.9e-9, 1.8e-9))
        self.assertAlmostEqual(latency["e0_s"], 0.9e-9, delta=1e-15)
        self.assertAlmostEqual(latency["e1_s"], 1.8e-9, delta=1e-15)

    def test_halves_both_orders(self):
        latency = model.detector_latency(*vote_times(1.8e-9, 0.9e-9))
        self.assertAlmostEqual(latency["e0_s"], 1.8e-9, delta=1e-15)
        self.assertAlmostEqual(latency["e1_s"], 0.9e-9, delta=1e-15)

    def test_swapped_outputs(self):
        clock, up, dn = vote_times(0.9e-9, 1.8e-9)
        with self.assertRaises(BenchError):
            model.detector_latency(clock, dn, up)

    def test_no_votes(self):
        clock, _, _ = vote_times(0.9e-9, 1.8e-9)
        with self.assertRaises(BenchError):
            model.detector_latency(clock, [], [])

    def test_clock_half_a_period_off(self):
        # a clock taken from the wrong edge lies T/2 from every ck0 edge
        clock, up, dn = vote_times(0.9e-9, 1.8e-9)
        with self.assertRaises(BenchError):
            model.detector_latency([t + PERIOD / 2 for t in clock], up, dn)

    def test_negative_latency(self):
        clock, up, dn = vote_times(0.9e-9, 1.8e-9)
        early = [t - 2.0e-9 for t in up], [t - 2.0e-9 for t in dn]
        with self.assertRaises(BenchError):
            model.detector_latency(clock, *early)


class DetectorWave(unittest.TestCase):
    def signals(self, e0_s, e1_s):
        clock, up, dn = vote_times(e0_s, e1_s)
        end = max(clock + up + dn) + 1e-9
        return {"v(clk)": pulses(clock, PERIOD / 2, end), "v(up)": pulses(up, 300e-12, end),
                "v(dn)": pulses(dn, 300e-12, end)}

    def read(self, signals):
        stop = model.clock_source_edge(model.VOTE_CYCLES)
        with tempfile.TemporaryDirectory() as folder:
            wave = model.Wave(write_wave(folder, signals))
            return model.detector_latency(*model.detector_crossings(wave, VDD / 2, stop))

    def test_wave_latency(self):
        latency = self.read(self.signals(0.9e-9, 1.8e-9))
        self.assertAlmostEqual(latency["e0_s"], 0.9e-9, delta=1e-13)
        self.assertAlmostEqual(latency["e1_s"], 1.8e-9, delta=1e-13)

    def test_wave_swapped(self):
        signals = self.signals(0.9e-9, 1.8e-9)
        signals["v(up)"], signals["v(dn)"] = signals["v(dn)"], signals["v(up)"]
        with self.assertRaises(BenchError):
            self.read(signals)

    def test_wave_inverted_clock(self):
        signals = self.signals(0.9e-9, 1.8e-9)
        signals["v(clk)"] = [(t, VDD - v) for t, v in signals["v(clk)"]]
        with self.assertRaises(BenchError):
            self.read(signals)

    def test_wave_without_up(self):
        signals = self.signals(0.9e-9, 1.8e-9)
        del signals["v(up)"]
        with self.assertRaises(BenchError):
            self.read(signals)


# ----------------------------------------------------------------------------
# Lane vote counts
# ----------------------------------------------------------------------------
class VoteCounts(unittest.TestCase):
    CYCLES = 20
    START = 1e-9

    def signals(self, up_cycles, dn_cycles):
        edges = [self.START + cycle * PERIOD for cycle in range(self.CYCLES)]
        end = edges[-1] + 2 * PERIOD
        # each vote held for the period after the edge that registers it
        up = [edges[cycle] + 0.1 * PERIOD for cycle in up_cycles]
        dn = [edges[cycle] + 0.1 * PERIOD for cycle in dn_cycles]
        return {"v(xlane.ck0)": pulses(edges, PERIOD / 2, end),
                "v(xlane.up)": pulses(up, 0.8 * PERIOD, end),
                "v(xlane.dn)": pulses(dn, 0.8 * PERIOD, end)}

    def count(self, signals, start=0.0, stop=None):
        stop = stop if stop is not None else self.START + self.CYCLES * PERIOD
        with tempfile.TemporaryDirectory() as folder:
            wave = model.Wave(write_wave(folder, signals))
            return model.vote_counts(wave, VDD / 2, start, stop)

    def test_known_counts(self):
        counts, edges = self.count(self.signals([2, 3, 5, 7, 11], [4, 9]))
        self.assertEqual(counts, {"up": 5, "dn": 2})
        self.assertEqual(edges, self.CYCLES)

    def test_swapped_outputs_swap_counts(self):
        signals = self.signals([2, 3, 5, 7, 11], [4, 9])
        signals["v(xlane.up)"], signals["v(xlane.dn)"] = signals["v(xlane.dn)"], signals["v(xlane.up)"]
        counts, _ = self.count(signals)
        self.assertEqual(counts, {"up": 2, "dn": 5})

    def test_falling_clock_edge(self):
        # read from the falling edge, each vote has ended when it is sampled
        signals = self.signals([2, 3, 5, 7, 11], [4, 9])
        signals["v(xlane.ck0)"] = [(t, VDD - v) for t, v in signals["v(xlane.ck0)"]]
        counts, _ = self.count(signals)
        self.assertNotEqual(counts, {"up": 5, "dn": 2})

    def test_window(self):
        # cycles 0 to 9 only
        stop = self.START + 9.5 * PERIOD
        counts, edges = self.count(self.signals([2, 3, 5, 7, 11], [4, 9]), 0.0, stop)
        self.assertEqual(edges, 10)
        self.assertEqual(counts, {"up": 4, "dn": 2})

    def test_too_few_edges(self):
        with self.assertRaises(BenchError):
            self.count(self.signals([2], [4]), 0.0, self.START + 5 * PERIOD)

    def test_missing_column(self):
        signals = self.signals([2], [4])
        del signals["v(xlane.dn)"]
        with self.assertRaises(BenchError):
            self.count(signals)

    def test_garbled_row(self):
        with tempfile.TemporaryDirectory() as folder:
            path = write_wave(folder, self.signals([2], [4]))
            lines = path.read_text().split("\n")
            lines[30] = " ".join(lines[30].split()[:-1])
            path.write_text("\n".join(lines))
            with self.assertRaises(BenchError):
                model.Wave(path)

    # a vote read from nan is neither up nor dn
    def test_nan_sample(self):
        with tempfile.TemporaryDirectory() as folder:
            path = write_wave(folder, self.signals([2], [4]))
            lines = path.read_text().split("\n")
            fields = lines[30].split()
            fields[2] = "nan"
            lines[30] = " ".join(fields)
            path.write_text("\n".join(lines))
            with self.assertRaises(BenchError):
                model.Wave(path)

    # two analyses written into one file
    def test_time_backwards(self):
        with tempfile.TemporaryDirectory() as folder:
            path = write_wave(folder, self.signals([2], [4]))
            lines = path.read_text().split("\n")
            rows = [line for line in lines[1:] if line.strip()]
            half = len(rows) // 2
            shifted = []
            for line in rows[half:]:
                fields = line.split()
                fields[0] = repr(float(fields[0]) - 5e-9)
                shifted.append(" ".join(fields))
            path.write_text("\n".join([lines[0]] + rows[:half] + shifted) + "\n")
            with self.assertRaises(BenchError):
                model.Wave(path)


if __name__ == "__main__":
    unittest.main()

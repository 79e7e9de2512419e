#!/usr/bin/env python3
# ============================================================================
# test_demux_current.py  demux supply current averaging and reading
# ============================================================================
import pathlib
import sys
import tempfile
import unittest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import demux  # noqa: E402
from bench_env import BenchError  # noqa: E402

STREAMS = [stream for stream, _ in demux.STREAMS]
PERIOD = 5.333e-9


def square(high, low, duty, periods, edge=1e-15):
    # Square wave from t = 0, high for duty of each period, steep edges
    times, values = [], []
    for index in range(periods):
        start = index * PERIOD
        fall = start + duty * PERIOD
        times += [start, start + edge, fall, fall + edge]
        values += [low, high, high, low]
    times.append(periods * PERIOD)
    values.append(low)
    return times, values


def table(columns, names):
    lines = [" ".join(names)]
    for row in zip(*columns):
        lines.append(" ".join(f"{value:.9e}" for value in row))
    return "\n".join(lines) + "\n"


class MeanCurrent(unittest.TestCase):
    def test_constant(self):
        times = [0.0, 1e-9, 2.5e-9, 7e-9, 12e-9]
        mean = demux.mean_current(times, [150e-6] * len(times), 1.3e-9, 11.1e-9)
        self.assertAlmostEqual(mean / 150e-6, 1.0, places=12)

    def test_square_duty(self):
        for duty in (0.25, 0.75):
            times, values = square(400e-6, 20e-6, duty, 4)
            mean = demux.mean_current(times, values, PERIOD, 3 * PERIOD)
            expected = 20e-6 + duty * 380e-6
            self.assertAlmostEqual(mean / expected, 1.0, places=6)

    def test_square_tells_duty_from_complement(self):
        times, values = square(400e-6, 0.0, 0.25, 4)
        mean = demux.mean_current(times, values, 0.0, 4 * PERIOD)
        self.assertAlmostEqual(mean / 100e-6, 1.0, places=6)
        self.assertGreater(abs(mean - 300e-6), 100e-6)

    def test_window_between_samples(self):
        # ramp from 0 to 1 A over 1 s, mean over [0.2, 0.6] is 0.4 A
        mean = demux.mean_current([0.0, 1.0], [0.0, 1.0], 0.2, 0.6)
        self.assertAlmostEqual(mean, 0.4, places=12)

    def test_negative_current_keeps_sign(self):
        times = [0.0, 1e-9, 2e-9]
        mean = demux.mean_current(times, [-50e-6] * 3, 0.0, 2e-9)
        self.assertAlmostEqual(mean / -50e-6, 1.0, places=12)

    def test_bad_windows_fail(self):
        times, values = square(400e-6, 20e-6, 0.5, 2)
        for start, stop in ((PERIOD, PERIOD), (PERIOD, 0.5 * PERIOD), (-1e-12, PERIOD), (0.0, 3 * PERIOD)):
            with self.assertRaises(BenchError):
                demux.mean_current(times, values, start, stop)

    def test_bad_samples_fail(self):
        with self.assertRaises(BenchError):
            demux.mean_current([0.0, 1e-9, 2e-9], [1e-6, 1e-6], 0.0, 2e-9)
        with self.assertRaises(BenchError):
            demux.mean_current([0.0, 2e-9, 1e-9], [1e-6] * 3, 0.0, 1e-9)
        with self.assertRaises(BenchError):
            demux.mean_current([0.0, 1e-9, 2e-9], [1e-6, float("nan"), 1e-6], 0.0, 2e-9)


class ReadCurrents(unittest.TestCase):
    def setUp(self):
        self.scratch = tempfile.TemporaryDirectory()
        self.path = pathlib.Path(self.scratch.name) / demux.CURRENT_FILE
        self.times = [0.0, 1e-9, 2e-9, 3e-9]
        self.columns = [self.times] + [[(index + 1) * 1e-5] * 4 for index in range(len(STREAMS))]
        self.names = ["time"] + [f"i(vi_dmx_{stream})" for stream in STREAMS]

    def tearDown(self):
        self.scratch.cleanup()

    def test_reads_each_stream(self):
        self.path.write_text(table(self.columns, self.names))
        times, currents = demux.read_currents(self.path, STREAMS)
        self.assertEqual(times, self.times)
        for index, stream in enumerate(STREAMS):
            self.assertAlmostEqual(currents[stream][0], (index + 1) * 1e-5)

    def test_branch_names(self):
        names = ["time"] + [f"vi_dmx_{stream}#branch" for stream in STREAMS]
        self.path.write_text(table(self.columns, names))
        _, currents = demux.read_currents(self.path, STREAMS)
        self.assertAlmostEqual(currents[STREAMS[-1]][2], len(STREAMS) * 1e-5)

    def test_missing_vector_fails(self):
        self.path.write_text(table(self.columns[:-1], self.names[:-1]))
        with self.assertRaises(BenchError):
            demux.read_currents(self.path, STREAMS)

    def test_missing_file_fails(self):
        with self.assertRaises(BenchError):
            demux.read_currents(self.path, STREAMS)

    def test_garbled_row_fails(self):
        text = table(self.columns, self.names).replace("1.000000000e-09", "1.0e-09x", 1)
        self.path.write_text(text)
        with self.assertRaises(BenchError):
            demux.read_currents(self.path, STREAMS)

    def test_short_row_fails(self):
        lines = table(self.columns, self.names).splitlines()
        lines[2] = " ".join(lines[2].split()[:-1])
        self.path.write_text("\n".join(lines) + "\n")
        with self.assertRaises(BenchError):
            demux.read_currents(self.path, STREAMS)

    def test_no_names_fails(self):
        lines = table(self.columns, self.names).splitlines()[1:]
        self.path.write_text("\n".join(lines) + "\n")
        with self.assertRaises(BenchError):
            demux.read_currents(self.path, STREAMS)


class MeteredStreams(unittest.TestCase):
    def test_every_demux_metered(self):
        text = (demux.DECKS / "streams.spice").read_text()
        metered = demux.metered_streams(text)
        for stream in STREAMS:
            self.assertIn(f"Vi_dmx_{stream} vdd vdd_dmx_{stream} 0", metered)
            self.assertRegex(metered, rf"(?m)^Xdmx_{stream} .* vdd_dmx_{stream} 0 demux$")

    def test_missing_demux_fails(self):
        text = (demux.DECKS / "streams.spice").read_text()
        lines = [line for line in text.splitlines() if not line.startswith("Xdmx_e1")]
        with self.assertRaises(BenchError):
            demux.metered_streams("\n".join(lines))

    def test_unknown_pins_fail(self):
        text = (demux.DECKS / "streams.spice").read_text().replace("d0q3 vdd 0 demux", "d0q3 vdd vss demux")
        with self.assertRaises(BenchError):
            demux.metered_streams(text)


class WorstStream(unittest.TestCase):
    def test_worst_in_both_orders(self):
        for values in ((0.12, 0.17), (0.17, 0.12)):
            currents = dict(zip(("d0", "e1"), values))
            self.assertEqual(demux.worst_current(currents), ("e1" if values[1] > values[0] else "d0", 0.17))

    def test_empty_fails(self):
        with self.assertRaises(BenchError):
            demux.worst_current({})


if __name__ == "__main__":
    unittest.main()

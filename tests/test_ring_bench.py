#!/usr/bin/env python3
# ============================================================================
# test_ring_bench.py  readers and lock search of the ring bench
# ============================================================================

import math
import pathlib
import sys
import tempfile
import traceback

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests"))
import ring  # noqa: E402
import ring_runs  # noqa: E402
from bench_env import BenchError  # noqa: E402
from test_ring_runs import clock_file  # noqa: E402

TARGET = ring.TARGET_HZ


def near(value, expected, tolerance, label):
    if abs(value - expected) > tolerance:
        raise AssertionError(f"{label} is {value!r}, expected {expected!r} within {tolerance}")


def equal(value, expected, label):
    if value != expected:
        raise AssertionError(f"{label} is {value!r}, expected {expected!r}")


def raises(error, action, label):
    try:
        action()
    except error:
        return
    raise AssertionError(f"{label} did not raise {error.__name__}")


# ----------------------------------------------------------------------------
# Ring stand-in
# ----------------------------------------------------------------------------
class FakeRuns:
    # Frequencies from a function of temperature and code, with the bench's
    # store, so the searches run as they do on ngspice points.
    def __init__(self, law):
        self.law = law
        self.figures = {}
        self.batches = 0

    def batch(self, wanted, clocks=False):
        self.batches += 1
        for temp, codes in wanted.items():
            for code in codes:
                self.figures[(temp, ring.key(code))] = {"freq_hz": self.law(temp, code)}

    def freq(self, temp, code):
        return self.figures[(temp, ring.key(code))]["freq_hz"]


def geometric(base_hz, band_step, fine_step):
    # band and fine each multiply the frequency by a fixed step
    def law(temp, code):
        return base_hz * (1 + band_step) ** code["band"] * (1 + fine_step) ** (code["fine"] - 100)
    return law


# ----------------------------------------------------------------------------
# Hold code
# ----------------------------------------------------------------------------
def logic_file(folder, text):
    path = folder / "datcor_logic.sv"
    path.write_text(f"module datcor_logic;\n{text}\nendmodule\n")
    return path


def test_hold_code_read(folder):
    path = logic_file(folder, "  localparam logic [7:0] FINE_HOLD = 8'd100;")
    equal(ring.hold_code(path), 100, "hold code")
    path = logic_file(folder, "  localparam logic [7:0] FINE_HOLD = 8'd37;")
    equal(ring.hold_code(path), 37, "moved hold code")


def test_hold_code_of_the_logic():
    equal(ring.check_hold(ring.hold_code()), ring.SIZED_HOLD, "the logic's hold code")


def test_hold_code_moved_fails(folder):
    raises(BenchError, lambda: ring.check_hold(101), "a hold code one above the sizing")
    raises(BenchError, lambda: ring.check_hold(99), "a hold code one below the sizing")
    equal(ring.check_hold(ring.SIZED_HOLD), ring.SIZED_HOLD, "the sizing code")


def test_hold_code_garbled(folder):
    raises(BenchError, lambda: ring.hold_code(folder / "absent.sv"), "a missing logic file")
    for text in ("  localparam logic [7:0] FINE_HOLD = 8'h64;",
                 "  localparam logic [7:0] FINE_HOLD = 8'd300;",
                 "  localparam logic [7:0] FINE_HOLD = HOLD;",
                 "  localparam logic [7:0] FINE_STEP = 8'd100;",
                 "  localparam logic [7:0] FINE_HOLD = 8'd100;\n  localparam logic [7:0] FINE_HOLD = 8'd90;"):
        raises(BenchError, lambda: ring.hold_code(logic_file(folder, text)), f"logic with {text.strip()!r}")


# ----------------------------------------------------------------------------
# Band and fine steps
# ----------------------------------------------------------------------------
def test_band_steps_known():
    freqs = {band: 500e6 * 1.02 ** band for band in ring.STEP_BANDS}
    for band in (24, 25, 30, 31):
        freqs[band] *= 1.045 / 1.02
    steps = ring.band_steps(freqs)
    pairs = [(low, high) for low, high, _ in steps]
    equal(pairs, [(0, 1), (7, 8), (8, 9), (15, 16), (16, 17), (23, 24), (24, 25), (30, 31)], "pairs read")
    near(dict(((low, high), step) for low, high, step in steps)[(23, 24)], 4.5, 1e-9, "step 23 to 24")
    near(dict(((low, high), step) for low, high, step in steps)[(0, 1)], 2.0, 1e-9, "step 0 to 1")


def test_band_step_not_positive_fails():
    freqs = {band: 500e6 * 1.02 ** band for band in ring.STEP_BANDS}
    freqs[16] = freqs[15] * 0.999
    raises(BenchError, lambda: ring.band_steps(freqs), "a falling step at band 16")
    freqs[16] = freqs[15]
    raises(BenchError, lambda: ring.band_steps(freqs), "a flat step at band 16")


def test_band_steps_missing_band():
    freqs = {band: 500e6 * 1.02 ** band for band in ring.STEP_BANDS if band != 24}
    raises(BenchError, lambda: ring.band_steps(freqs), "band 24 not run")
    raises(BenchError, lambda: ring.band_steps({0: 1.0, 2: 2.0}, bands=(0, 2)), "no adjacent bands")


def test_fine_steps_known():
    bottom = 700e6
    middle = bottom * 1.0005 ** 128
    top = middle * 1.001 ** 127
    lower, upper = ring.fine_steps(bottom, middle, top)
    near(lower, 0.05, 1e-9, "lower half")
    near(upper, 0.1, 1e-9, "upper half")
    raises(BenchError, lambda: ring.fine_steps(top, middle, bottom), "fine falling")
    raises(BenchError, lambda: ring.fine_steps(bottom, top, middle), "upper half falling")


def test_worst_both_orders():
    entries = [(-40.0, 24, 0.101), (105.0, 31, 0.052)]
    for order in (entries, entries[::-1]):
        equal(ring.worst(order), (-40.0, 24, 0.101), "largest")
        equal(ring.worst(order, largest=False), (105.0, 31, 0.052), "smallest")
    raises(BenchError, lambda: ring.worst([]), "nothing to pick from")


# ----------------------------------------------------------------------------
# Counts and trim
# ----------------------------------------------------------------------------
def test_window_count():
    equal(ring.window_count(TARGET, 128), 128, "target over 128 cycles")
    equal(ring.window_count(TARGET / 2, 128), 64, "half the target")
    equal(ring.window_count(TARGET * 127.4 / 128, 128), 127, "0.6 count below")
    equal(ring.window_count(TARGET * 127.6 / 128, 128), 128, "0.4 count below")
    equal(ring.window_count(TARGET * 1.01, 1024), 1034, "1% fast over 1024 cycles")
    raises(BenchError, lambda: ring.window_count(float("nan"), 128), "no frequency")
    raises(BenchError, lambda: ring.window_count(-1.0, 128), "negative frequency")


def test_trim_delta():
    # error times 83 / 64, rounded, at least one code, halved by each shift
    equal(ring.trim_delta(2, 0), 3, "2 counts slow")
    equal(ring.trim_delta(-2, 0), -3, "2 counts fast")
    equal(ring.trim_delta(10, 0), 13, "10 counts slow")
    equal(ring.trim_delta(10, 1), 6, "10 counts slow, one reversal")
    equal(ring.trim_delta(1, 3), 1, "smallest step slow")
    equal(ring.trim_delta(-1, 3), -1, "smallest step fast")
    equal(ring.trim_delta(500, 0), ring.trim_delta(127, 0), "error clamped")


def test_trim_path():
    # 0.1% a code: 1.024 counts a code, target between codes 120 and 121
    def counts(code):
        return int(math.floor(1024 * 1.001 ** (code - 120.4) + 0.5))
    visited, settled = ring.trim_path(counts, 110)
    equal(settled, True, "settled")
    if abs(1024 - counts(visited[-1])) > ring.TRIM_SPAN:
        raise AssertionError(f"trim ended at {visited} off target")
    if not visited[1] > visited[0]:
        raise AssertionError(f"a slow ring trimmed fine down: {visited}")
    visited, _ = ring.trim_path(counts, 130)
    if not visited[1] < visited[0]:
        raise AssertionError(f"a fast ring trimmed fine up: {visited}")
    visited, settled = ring.trim_path(lambda code: None if code != 110 else counts(code), 110)
    equal((visited, settled), ([110, 124], False), "stop at a code not run")


def test_trim_never_settles():
    raises(BenchError, lambda: ring.trim_path(lambda code: 1024 + (5 if code % 2 else -5), 100),
           "a ring that never comes within a count")


# ----------------------------------------------------------------------------
# Searches
# ----------------------------------------------------------------------------
def test_band_search_known():
    # 3% a band: band b runs at 600 * 1.03^b MHz at the hold code
    runs = FakeRuns(geometric(600e6, 0.03, 0.0007))
    bands = ring.band_search(runs, [27.0], 100)
    expected = max(band for band in range(32)
                   if ring.window_count(600e6 * 1.03 ** band, 128) < 128)
    equal(bands[27.0], expected, "band found")
    equal(expected, 7, "band below the target")
    equal(runs.batches, 5, "one window a bit")


def test_band_search_reversed_band():
    # a ring that slows with band leaves the search at the top
    runs = FakeRuns(lambda temp, code: 900e6 * 0.97 ** code["band"])
    equal(ring.band_search(runs, [27.0], 100)[27.0], 31, "band of a reversed ring")


def test_fine_search_known():
    law = geometric(600e6, 0.03, 0.0007)
    runs = FakeRuns(law)
    runs.batch({27.0: [ring.point(7, 100)]})
    lsbs = {27.0: [(0, 0.07), (31, 0.07)]}
    fines = ring.fine_search(runs, {27.0: 7}, lsbs, 100)
    fine = fines[27.0]
    error = 1024 - ring.window_count(law(27.0, ring.point(7, fine)), 1024)
    if abs(error) > ring.TRIM_SPAN:
        raise AssertionError(f"fine {fine} leaves {error} counts")

    # the binary search's code is the highest that counts below 256
    binary = max(code for code in range(256)
                 if ring.window_count(law(27.0, ring.point(7, code)), 256) < 256)
    if abs(fine - binary) > 3:
        raise AssertionError(f"trim moved from {binary} to {fine}")


def test_fine_search_falling_fine_fails():
    runs = FakeRuns(lambda temp, code: 750e6 * 0.9993 ** (code["fine"] - 100))
    runs.batch({27.0: [ring.point(7, 100)]})
    raises(BenchError, lambda: ring.fine_search(runs, {27.0: 7}, {27.0: [(7, 0.07)]}, 100),
           "fine that lowers the frequency")


# ----------------------------------------------------------------------------
# dn toggled
# ----------------------------------------------------------------------------
def test_toggle_share_known():
    near(ring.toggle_share(750e6, {"freq_hz": 746.25e6, "periods": 16}), -0.5, 1e-9, "half of -1%")
    near(ring.toggle_share(750e6, {"freq_hz": 753.75e6, "periods": 16}), 0.5, 1e-9, "sign kept")


def test_toggle_share_garbled():
    raises(BenchError, lambda: ring.toggle_share(750e6, {"freq_hz": 746e6}), "no period count")
    raises(BenchError, lambda: ring.toggle_share(750e6, {"periods": 12}), "no frequency")
    raises(BenchError, lambda: ring.toggle_share(750e6, {"freq_hz": 746e6, "periods": 17}), "odd periods")
    raises(BenchError, lambda: ring.toggle_share(750e6, {"freq_hz": 746e6, "periods": 4}), "too few periods")
    raises(BenchError, lambda: ring.toggle_share(0.0, {"freq_hz": 746e6, "periods": 16}), "no lock frequency")


def test_toggled_frequency_read(folder):
    # a 750 MHz clock to the end of the toggled run gives an even count of
    # whole periods
    path = clock_file(folder, "toggled", stop=ring_runs.TOGGLE_STOP_S, columns=("ck0",))
    figures = ring_runs.toggled_frequency(ring_runs.read_wave(path), 1.8, ring_runs.TOGGLE_FROM_S)
    near(figures["freq_hz"], 750e6, 750e6 * 1e-7, "toggled frequency")
    if figures["periods"] % 2 or figures["periods"] < ring_runs.TOGGLE_PERIODS:
        raise AssertionError(f"read over {figures['periods']} periods")

    # a run that ends too soon has too few periods
    short = clock_file(folder, "toggled_short", stop=ring_runs.TOGGLE_FROM_S + 14e-9, columns=("ck0",))
    raises(ring_runs.RingRunError,
           lambda: ring_runs.toggled_frequency(ring_runs.read_wave(short), 1.8, ring_runs.TOGGLE_FROM_S),
           "a run shorter than the toggled periods")


def test_toggled_deck():
    code = ring.point(15, 127)
    text = ring_runs.deck_text("h", "n", 1.8, [code], 27, ring_runs.TOGGLE_STOP_S, nbias=0.7,
                              toggle=2 / 750e6)
    pulses = [line for line in text.splitlines() if line.startswith("Vdn ")]
    equal(len(pulses), 1, "one dn source")
    fields = pulses[0].replace("(", " ").replace(")", " ").split()
    width, period = float(fields[-2]), float(fields[-1])
    near(period, 2 / 750e6, 1e-15, "toggling period")
    near(width + float(fields[-3]), period / 2, 1e-15, "dn high for half the period")
    if "alter vdn" in text:
        raise AssertionError("the toggled dn is altered to a level")
    raises(ring_runs.RingRunError,
           lambda: ring_runs.deck_text("h", "n", 1.8, [code, code], 27, 32e-9, nbias=0.7, toggle=2 / 750e6),
           "two points in a toggled session")
    raises(ring_runs.RingRunError, lambda: ring_runs.toggle_source(1.8, 1e-10), "a period too short")


# ----------------------------------------------------------------------------
# Runner
# ----------------------------------------------------------------------------
def main():
    cases = [value for name, value in sorted(globals().items()) if name.startswith("test_")]
    failed = []
    with tempfile.TemporaryDirectory() as scratch:
        for case in cases:
            folder = pathlib.Path(scratch) / case.__name__
            folder.mkdir()
            try:
                if case.__code__.co_argcount:
                    case(folder)
                else:
                    case()
                print(f"pass  {case.__name__}")
            except Exception:
                failed.append(case.__name__)
                print(f"FAIL  {case.__name__}")
                traceback.print_exc()
    print(f"{len(cases) - len(failed)} of {len(cases)} passed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
# ============================================================================
# test_summer_fit.py  summer step fit and preamp impedance reader
# ============================================================================
import math
import pathlib
import sys
import tempfile
import unittest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import model  # noqa: E402
from bench_env import BenchError  # noqa: E402

DT = 2e-12
COUNT = 400
EDGE_AT = 50


def flip_drive():
    # linear path moving first, then a slower hysteresis flip, as in the core
    values = []
    for index in range(COUNT):
        t = (index - EDGE_AT) * DT
        linear = 0.1 * min(max(t / 40e-12, 0.0), 1.0)
        hysteresis = 0.25 * (1 + math.tanh((t - 150e-12) / 40e-12))
        values.append(linear + hysteresis)
    return [value - values[0] for value in values]


def through_poles(drive, tau_slow, tau_fast, scale=1.0):
    filtered = model.low_pass(model.low_pass(drive, tau_slow, DT), tau_fast, DT)
    return [scale * value for value in filtered]


def impedance_wave(folder, resistance, capacitance, frequencies=(10e6, 755e6, 1.5e9)):
    lines = ["frequency z_real z_imag"]
    for frequency in frequencies:
        z = resistance / (1 + 2j * math.pi * frequency * resistance * capacitance)
        lines.append(f"{frequency:.9g} {z.real:.12g} {z.imag:.12g}")
    path = pathlib.Path(folder) / "preamp_z"
    path.write_text("\n".join(lines) + "\n")
    return model.Wave(path)


class SummerFit(unittest.TestCase):
    def check(self, tau_slow, tau_fast, scale):
        drive = flip_drive()
        fit = model.fit_summer_step(drive, through_poles(drive, tau_slow, tau_fast, scale), DT)
        self.assertAlmostEqual(fit["tau_slow_s"] * 1e12, tau_slow * 1e12, delta=0.5)
        self.assertAlmostEqual(fit["tau_fast_s"] * 1e12, tau_fast * 1e12, delta=0.5)
        self.assertAlmostEqual(fit["scale"], scale, delta=0.01)
        self.assertLess(fit["error_pct"], 0.5)

    def test_two_close_poles(self):
        self.check(16e-12, 16e-12, 1.03)

    def test_unequal_poles(self):
        # a factor of 2 in either pole must show
        self.check(30e-12, 8e-12, 0.95)

    def test_one_pole(self):
        self.check(20e-12, 0.0, 1.0)

    def test_reversed_output(self):
        # the scale keeps the sign, which summer() bounds
        drive = flip_drive()
        fit = model.fit_summer_step(drive, through_poles(drive, 16e-12, 10e-12, -1.0), DT)
        self.assertLess(fit["scale"], model.SUMMER_SCALE_RANGE[0])

    def test_output_late_by_half_a_nanosecond(self):
        # no pair of poles within the search explains a late output
        drive = flip_drive()
        late = [0.0] * 250 + drive[:-250]
        try:
            fit = model.fit_summer_step(drive, late, DT)
        except BenchError:
            return
        self.assertGreater(fit["error_pct"], model.SUMMER_FIT_LIMIT_PCT)

    def test_flat_output(self):
        with self.assertRaises(BenchError):
            model.fit_summer_step(flip_drive(), [1e-4] * COUNT, DT)

    def test_traces_of_unequal_length(self):
        drive = flip_drive()
        with self.assertRaises(BenchError):
            model.fit_summer_step(drive, drive[:-1], DT)

    def test_step_settles_to_one(self):
        for tau_slow, tau_fast in ((16e-12, 16e-12), (30e-12, 8e-12), (20e-12, 0.0)):
            self.assertAlmostEqual(model.two_pole_step(tau_fast, tau_slow, 0.0), 0.0, places=9)
            self.assertAlmostEqual(model.two_pole_step(tau_fast, tau_slow, 1e-9), 1.0, places=6)


def input_wave(folder, tau):
    # the core's input after a small step at SMALL_TIME_S through one pole
    lines = ["time v(in)"]
    for index in range(1200):
        t = model.SMALL_TIME_S - 0.2e-9 + index * 5e-12
        elapsed = t - model.SMALL_TIME_S
        value = 0.0 if elapsed <= 0 else (1.0 if tau == 0 else 1 - math.exp(-elapsed / tau))
        lines.append(f"{t:.12g} {0.01 * value:.12g}")
    path = pathlib.Path(folder) / "input"
    path.write_text("\n".join(lines) + "\n")
    return model.Wave(path)


class InputDelay(unittest.TestCase):
    def lag(self, tau):
        with tempfile.TemporaryDirectory() as folder:
            wave = input_wave(folder, tau)
            vin = wave.column("v(in)")
            return model.input_delay(wave, vin, model.SMALL_TIME_S - 0.1e-9, wave.scale[-1])

    def test_one_pole(self):
        self.assertAlmostEqual(self.lag(20e-12) * 1e12, 20, delta=1.5)

    def test_double_pole(self):
        self.assertAlmostEqual(self.lag(40e-12) * 1e12, 40, delta=1.5)

    def test_clean_step(self):
        self.assertLess(self.lag(0) * 1e12, 3)

    def test_input_that_never_settles(self):
        with self.assertRaises(BenchError):
            self.lag(2e-9)


class OutputImpedance(unittest.TestCase):
    def test_known_source(self):
        with tempfile.TemporaryDirectory() as folder:
            resistance, capacitance = model.output_impedance(impedance_wave(folder, 390.0, 30e-15))
        self.assertAlmostEqual(resistance / 390.0, 1, delta=0.01)
        self.assertAlmostEqual(capacitance / 30e-15, 1, delta=0.01)

    def test_double_capacitance(self):
        with tempfile.TemporaryDirectory() as folder:
            _, capacitance = model.output_impedance(impedance_wave(folder, 390.0, 60e-15))
        self.assertAlmostEqual(capacitance / 60e-15, 1, delta=0.01)

    def test_missing_frequency(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(BenchError):
                model.output_impedance(impedance_wave(folder, 390.0, 30e-15, (10e6, 1.5e9)))

    def test_open_output(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(BenchError):
                model.output_impedance(impedance_wave(folder, 1e6, 30e-15))

    def test_garbled_file(self):
        with tempfile.TemporaryDirectory() as folder:
            path = pathlib.Path(folder) / "preamp_z"
            path.write_text("frequency z_real\n1e7 390\n1.5e9 380 -20\n")
            with self.assertRaises(BenchError):
                model.output_impedance(model.Wave(path))


if __name__ == "__main__":
    unittest.main()

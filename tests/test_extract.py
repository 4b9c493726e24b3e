import math
import os
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "model"))
import extract  # noqa: E402


def write_spectrum(folder, points_per_decade, density):
    frequency = np.logspace(4, 6, 2 * points_per_decade + 1)
    with open(folder / "noise_spectrum.txt", "w") as handle:
        handle.write("frequency inoise_spectrum\n")
        for f in frequency:
            handle.write(f"{f:.12e} {density(f):.12e}\n")


class Noise(unittest.TestCase):
    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())
        # a first-order spectrum: 50 nV/rtHz, falling above a pole at 300 kHz
        self.corner = 300e3

    def density(self, f):
        return 50e-9 * math.sqrt(1 / (1 + (f / self.corner) ** 2))

    def exact_rms(self):
        return 50e-9 * math.sqrt(self.corner * (math.atan(1e6 / self.corner) - math.atan(1e4 / self.corner)))

    def test_first_order_spectrum(self):
        write_spectrum(self.folder, 200, self.density)
        measured = extract.noise_parameters(self.folder)["noise_density"] * math.sqrt(990e3)
        self.assertAlmostEqual(measured / self.exact_rms(), 1, delta=1e-3)

    def test_white_noise_density_comes_back(self):
        write_spectrum(self.folder, 200, lambda f: 40e-9)
        self.assertAlmostEqual(extract.noise_parameters(self.folder)["noise_density"] / 40e-9, 1, delta=1e-9)

    def test_coarse_spectrum_fails(self):
        write_spectrum(self.folder, 20, self.density)
        with self.assertRaises(extract.ExtractionError):
            extract.noise_parameters(self.folder)

    def test_missing_spectrum_fails(self):
        with self.assertRaises(extract.ExtractionError):
            extract.noise_parameters(self.folder)

    def test_garbled_spectrum_fails(self):
        with open(self.folder / "noise_spectrum.txt", "w") as handle:
            handle.write("frequency inoise_spectrum\n1e4 5e-8\n2e4 nan\n1e6 x\n")
        with self.assertRaises(extract.ExtractionError):
            extract.noise_parameters(self.folder)


class Latch(unittest.TestCase):
    printed = {"missed_preconditions": 0, "span": 0.02, "resolution": 1e-5}

    def test_offset_and_hysteresis(self):
        result = extract.latch_parameters(dict(self.printed, rising_threshold=3e-3, falling_threshold=1e-3))
        self.assertAlmostEqual(result["latch_offset"], 2e-3)
        self.assertAlmostEqual(result["latch_hysteresis"], 2e-3)

    def test_hysteresis_keeps_its_sign(self):
        result = extract.latch_parameters(dict(self.printed, rising_threshold=1e-3, falling_threshold=3e-3))
        self.assertAlmostEqual(result["latch_hysteresis"], -2e-3)

    def test_threshold_at_the_end_of_the_span_fails(self):
        with self.assertRaises(extract.ExtractionError):
            extract.latch_parameters(dict(self.printed, rising_threshold=0.02, falling_threshold=0))


class Swing(unittest.TestCase):
    def sweeps(self, limit_positive, limit_negative):
        """An OTA whose gain gm / g_o is 100 inside the window and 1 outside it."""
        output = np.round(np.arange(-0.6, 0.6001, 0.01), 6)
        conductance = np.where((output < limit_positive) & (output > -limit_negative), 1e-5, 1e-3)
        current = -np.concatenate([[0], np.cumsum(conductance[1:] * np.diff(output))])
        current -= np.interp(0, output, current)
        low = np.column_stack([output, current])
        high = np.column_stack([output, current + 1e-3 * 1e-3])
        return low, high

    def test_nearer_side_is_taken(self):
        low, high = self.sweeps(0.4, 0.3)
        self.assertAlmostEqual(extract.swing(low, high, 1e-3, "toy"), 0.3, delta=0.011)

    def test_other_order(self):
        low, high = self.sweeps(0.3, 0.4)
        self.assertAlmostEqual(extract.swing(low, high, 1e-3, "toy"), 0.3, delta=0.011)

    def test_gain_that_never_falls_fails(self):
        low, high = self.sweeps(1.0, 1.0)
        with self.assertRaises(extract.ExtractionError):
            extract.swing(low, high, 1e-3, "toy")


if __name__ == "__main__":
    unittest.main()


def loop_waves(delay, areas, period=15.625e-9, vdd=1.2, step=20e-12):
    """A clock with its first rising edge at T/2, and RZ pulses of the given signed areas, each
    a trapezoid that fills the clock's low half shifted by delay, with 100 ps edges."""
    time = np.arange(0, (len(areas) + 0.9) * period, step)
    phase = np.mod(time - period / 2, period)
    clock = np.clip(np.minimum(phase, period / 2 - phase) / 50e-12 + 0.5, 0, 1) * vdd
    clock[time < period / 2 - 50e-12] = 0
    difference = np.zeros_like(time)
    width = period / 2
    for index, area in enumerate(areas):
        start = period / 2 + index * period + period / 2 + delay
        rising = np.clip((time - start) / 100e-12 + 0.5, 0, 1)
        falling = np.clip((start + width - time) / 100e-12 + 0.5, 0, 1)
        difference += area / width * np.minimum(rising, falling)
    return time, clock, difference


class PulseTiming(unittest.TestCase):
    def setUp(self):
        generator = np.random.default_rng(5)
        self.signs = np.where(generator.random(60) > 0.5, 1.0, -1.0)
        self.errors = generator.normal(0, 1, 60)
        self.errors /= np.std(self.errors)

    def test_delay_and_spread_come_back(self):
        areas = self.signs * 6.3e-9 * (1 + 0.002 * self.errors)
        time, clock, difference = loop_waves(0.8e-9, areas)
        delay, spread = extract.pulse_timing(time, clock, difference, 1.2, 15.625e-9, 0)
        self.assertAlmostEqual(delay / 0.8e-9, 1, delta=0.01)
        self.assertAlmostEqual(spread / 0.002, 1, delta=0.1)

    def test_early_pulse_reads_negative(self):
        areas = self.signs * 6.3e-9
        time, clock, difference = loop_waves(-0.3e-9, areas)
        delay, spread = extract.pulse_timing(time, clock, difference, 1.2, 15.625e-9, 0)
        self.assertAlmostEqual(delay / -0.3e-9, 1, delta=0.02)
        self.assertLess(spread, 1e-4)

    def test_bits_of_unequal_size_are_not_spread(self):
        # a pulse of one sign 2 % larger than the other is an offset, not a spread
        areas = np.where(self.signs > 0, 6.3e-9 * 1.02, -6.3e-9)
        time, clock, difference = loop_waves(0.5e-9, areas)
        _, spread = extract.pulse_timing(time, clock, difference, 1.2, 15.625e-9, 0)
        self.assertLess(spread, 1e-4)
        time, clock, difference = loop_waves(0.5e-9, -areas)
        _, spread = extract.pulse_timing(time, clock, difference, 1.2, 15.625e-9, 0)
        self.assertLess(spread, 1e-4)

    def test_missing_pulse_fails(self):
        areas = self.signs * 6.3e-9
        areas[20] = 0
        time, clock, difference = loop_waves(0.5e-9, areas)
        with self.assertRaises(extract.ExtractionError):
            extract.pulse_timing(time, clock, difference, 1.2, 15.625e-9, 0)

    def test_wrong_period_fails(self):
        time, clock, difference = loop_waves(0.5e-9, self.signs * 6.3e-9)
        with self.assertRaises(extract.ExtractionError):
            extract.pulse_timing(time, clock, difference, 1.2, 10e-9, 0)

    def test_garbled_file_fails(self):
        folder = Path(tempfile.mkdtemp())
        with open(folder / "loop_tran.txt", "w") as handle:
            handle.write("time clk dacp dacn dzp dzn\n0 0 0.5 0.5 0.5\n1e-9 x 0.5 0.5 0.5 0.5\n")
        with self.assertRaises(extract.ExtractionError):
            extract.loop_parameters(folder, {"period": 15.625e-9}, 0.1e-9, 1.2)

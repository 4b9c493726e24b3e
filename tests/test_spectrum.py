import os
import sys
import tempfile
import unittest

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "model"))
import spectrum  # noqa: E402

COUNT = 65536
RATE = 64e6


def coherent(bin_index, amplitude):
    return amplitude * np.sin(2 * np.pi * bin_index * np.arange(COUNT) / COUNT)


def as_bits(signal):
    """The measurement maps a bit b to 2b - 1, so a real signal x goes in as (x + 1) / 2."""
    return (np.asarray(signal) + 1) / 2


class ToneLevel(unittest.TestCase):
    def test_half_scale_tone_reads_minus_6_dbfs(self):
        level = spectrum.tone_dbfs(as_bits(coherent(307, 0.5)), 307 * RATE / COUNT)
        self.assertAlmostEqual(level, -6.02, delta=0.01)

    def test_quarter_scale_is_6_db_lower(self):
        half = spectrum.tone_dbfs(as_bits(coherent(10241, 0.5)), 10241 * RATE / COUNT)
        quarter = spectrum.tone_dbfs(as_bits(coherent(10241, 0.25)), 10241 * RATE / COUNT)
        self.assertAlmostEqual(half - quarter, 6.02, delta=0.01)

    def test_tone_off_the_grid_is_refused(self):
        with self.assertRaises(spectrum.MeasureError):
            spectrum.tone_dbfs(as_bits(coherent(307, 0.5)), 300e3)


def comb(first, last, amplitude=1e-3):
    """Equal tones every ten bins, far enough apart that their windowed lobes never overlap."""
    return sum(coherent(index, amplitude) for index in range(first, last + 1, 10))


class NoiseAndSndr(unittest.TestCase):
    tone = 307 * RATE / COUNT

    def test_band_noise_of_a_tone_comb(self):
        # 100 tones of 1 mV in the band carry 5e-5, or -40 dB against a full-scale sine
        measured = spectrum.band_noise_dbfs(as_bits(comb(10, 1000)), [self.tone])
        self.assertAlmostEqual(measured, -40.0, delta=0.02)

    def test_band_noise_of_white_noise(self):
        # white noise of variance 1e-4 over 0 to 32 MHz: 1/32 of it lies in the 1 MHz band
        noise = np.random.default_rng(7).normal(0, 0.01, COUNT)
        expected = 10 * np.log10(1e-4 / 32 / 0.5)
        self.assertAlmostEqual(spectrum.band_noise_dbfs(as_bits(noise), [self.tone]), expected, delta=0.5)

    def test_sndr_of_tone_beside_a_comb(self):
        signal = coherent(307, 0.5) + comb(10, 1000)
        self.assertAlmostEqual(spectrum.sndr_db(as_bits(signal), self.tone), 40.0 - 6.02, delta=0.02)

    def test_sndr_falls_with_the_tone(self):
        loud = spectrum.sndr_db(as_bits(coherent(307, 0.5) + comb(10, 1000)), self.tone)
        quiet = spectrum.sndr_db(as_bits(coherent(307, 0.25) + comb(10, 1000)), self.tone)
        self.assertAlmostEqual(loud - quiet, 6.02, delta=0.02)

    def test_noise_outside_the_band_is_not_counted(self):
        floor = 1e-6 * np.random.default_rng(3).normal(0, 1, COUNT)
        quiet = spectrum.band_noise_dbfs(as_bits(floor), [self.tone])
        loud = spectrum.band_noise_dbfs(as_bits(floor + comb(5121, 15121)), [self.tone])
        self.assertAlmostEqual(loud, quiet, delta=0.1)

    def test_tone_outside_the_band_is_refused(self):
        with self.assertRaises(spectrum.MeasureError):
            spectrum.sndr_db(as_bits(coherent(10241, 0.5) + comb(10, 1000)), 10241 * RATE / COUNT)


class ToneMargin(unittest.TestCase):
    def test_tone_above_white_noise(self):
        noise = np.random.default_rng(5).normal(0, 0.01, COUNT)
        # the tone sums to 0.75 * 0.01 over its bins, a noise bin averages 3 * 1e-4 / 65536 with the
        # Hann window and its median is ln 2 of that: 63.7 dB
        margin = spectrum.tone_margin_db(as_bits(coherent(10241, 0.1) + noise), 10241 * RATE / COUNT)
        self.assertAlmostEqual(margin, 63.7, delta=0.5)

    def test_locked_pattern_has_no_tone(self):
        pattern = np.tile([1, 1, 1, 1, 1, 1, 0, 0, 0, 0, 0, 0], COUNT // 12 + 1)[:COUNT]
        self.assertLess(spectrum.tone_margin_db(pattern, 10241 * RATE / COUNT), 10)


class FloorDrop(unittest.TestCase):
    def setUp(self):
        self.frequency = 10241 * RATE / COUNT
        self.converting = as_bits(coherent(307, 0.5) + np.random.default_rng(7).normal(0, 0.3, COUNT))

    def test_locked_pattern_floor_is_far_down(self):
        pattern = np.tile([1, 0, 0, 1, 1, 0, 1, 0], COUNT // 8)
        self.assertGreater(spectrum.floor_drop_db(pattern, self.converting, self.frequency), 40)

    def test_converting_records_agree(self):
        other = as_bits(coherent(10241, 0.3) + np.random.default_rng(8).normal(0, 0.3, COUNT))
        self.assertLess(abs(spectrum.floor_drop_db(other, self.converting, self.frequency)), 3)

    def test_quieter_record_reads_lower_by_its_noise(self):
        # noise a tenth of the reference's, in values before the sign, gives a floor 20 dB down
        quiet = coherent(307, 0.5) + np.random.default_rng(9).normal(0, 0.03, COUNT)
        loud = coherent(307, 0.5) + np.random.default_rng(9).normal(0, 0.3, COUNT)
        drop = spectrum.floor_drop_db(quiet, loud, self.frequency)
        self.assertAlmostEqual(drop, 20.0, delta=1.0)
        self.assertAlmostEqual(spectrum.floor_drop_db(loud, quiet, self.frequency), -drop, delta=0.01)

    def test_records_of_other_lengths_fail(self):
        with self.assertRaises(spectrum.MeasureError):
            spectrum.floor_drop_db(self.converting[:COUNT // 2], self.converting, self.frequency)


class Density(unittest.TestCase):
    def test_density(self):
        self.assertEqual(spectrum.density(np.array([1, 1, 0, 1])), 0.75)

    def test_no_bits(self):
        with self.assertRaises(spectrum.MeasureError):
            spectrum.density(np.array([]))


class BitFiles(unittest.TestCase):
    def write(self, text):
        handle = tempfile.NamedTemporaryFile("w", suffix=".bits", delete=False)
        handle.write(text)
        handle.close()
        self.addCleanup(os.unlink, handle.name)
        return handle.name

    def test_reads_bits(self):
        self.assertEqual(list(spectrum.read_bits(self.write("1\n0\n1\n"))), [1, 0, 1])

    def test_missing_file_fails(self):
        with self.assertRaises(spectrum.MeasureError):
            spectrum.read_bits("/nonexistent/model.bits")

    def test_empty_file_fails(self):
        with self.assertRaises(spectrum.MeasureError):
            spectrum.read_bits(self.write(""))

    def test_garbled_file_fails(self):
        path = os.path.join(HERE, "cases", "garbled_bits.txt")
        with self.assertRaises(spectrum.MeasureError):
            spectrum.read_bits(path)


if __name__ == "__main__":
    unittest.main()

import argparse
import contextlib
import io
import math
import os
import re
import shutil
import stat
import sys
import tempfile
import unittest
from unittest import mock

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
import record  # noqa: E402

RATE = 64e6
PERIOD = 1 / RATE
VDD = 1.2
COUNT = 1536
TONE = 7 * RATE / COUNT


def sine(amplitude, bin_index=7, count=COUNT, phase=0.0):
    return amplitude * np.sin(2 * np.pi * bin_index * np.arange(count) / count + phase)


def noisy_records(amplitude, sigma, records, seed):
    generator = np.random.default_rng(seed)
    return [sine(amplitude, phase=2 * np.pi * index / records) + generator.normal(0, sigma, COUNT)
            for index in range(records)]


def waves(settle, count, frequency, phase_deg, points=16, amplitude=None):
    """A record as ngspice writes it: clock rising at (k + 1/2) T, BIT high, the tone on INP and INN."""
    amplitude = record.AMPLITUDE if amplitude is None else amplitude
    time = np.arange((settle + count + 2) * points) * PERIOD / points
    clock = np.where((time / PERIOD) % 1 >= 0.5, VDD, 0.0)
    tone = amplitude / 2 * np.sin(2 * np.pi * frequency * time + math.radians(phase_deg))
    return {"time": time, "v(clk)": clock, "v(bit)": np.full_like(time, VDD),
            "v(inp)": 0.5 + tone, "v(inn)": 0.5 - tone}


def write_waves(path, columns):
    with open(path, "w") as handle:
        handle.write(" ".join(columns) + "\n")
        np.savetxt(handle, np.column_stack(list(columns.values())), fmt="%.12e")


class KnownAnswer(unittest.TestCase):
    def test_sine_in_white_noise(self):
        # A sine of 0.5 holds 0.125. White noise of variance s^2 puts 2 s^2 / N in each bin, and the
        # band is 24 bins wide: bins 1 to 23 whole, half of bin 0 and half of bin 24, whose centre is
        # the band edge, with the DC and tone bins filled with the mean of the rest.
        sigma = 0.01
        pooled = record.pool(noisy_records(0.5, sigma, 256, seed=11), TONE)
        noise = sigma ** 2 * 2 / COUNT * 24
        self.assertAlmostEqual(pooled.signal_dbfs, 20 * math.log10(0.5), delta=0.01)
        self.assertAlmostEqual(pooled.noise_dbfs, 10 * math.log10(noise / 0.5), delta=0.25)
        self.assertAlmostEqual(pooled.sndr_db, 10 * math.log10(0.125 / noise), delta=0.25)
        self.assertEqual(pooled.records, 256)

    def test_standard_error_shrinks_with_records(self):
        few = record.pool(noisy_records(0.5, 0.01, 8, seed=3), TONE)
        many = record.pool(noisy_records(0.5, 0.01, 128, seed=3), TONE)
        self.assertGreater(few.stderr_db, 2 * many.stderr_db)
        self.assertLess(many.stderr_db, 0.15)

    def test_one_record_has_no_standard_error(self):
        self.assertIsNone(record.pool(noisy_records(0.5, 0.01, 1, seed=3), TONE).stderr_db)

    def test_bitstream_of_a_first_order_loop(self):
        state, bits = 0.0, []
        for value in 0.5 * np.sin(2 * np.pi * 7 * np.arange(COUNT * 4) / COUNT):
            bits.append(1 if state >= 0 else 0)
            state += value - (2 * bits[-1] - 1)
        records = [record.bipolar(bits[start:start + COUNT]) for start in range(0, 4 * COUNT, COUNT)]
        pooled = record.pool(records, TONE)
        self.assertAlmostEqual(pooled.signal_dbfs, -6.02, delta=0.1)
        self.assertGreater(pooled.sndr_db, 30)


class Fill(unittest.TestCase):
    def test_dc_and_tone_bins_take_the_mean_of_the_rest(self):
        power = np.arange(100, dtype=float) + 1
        power[:2] = 1e6
        power[6:9] = 1e4
        tone_bins, noise_bins, last = record.band_bins(COUNT, TONE)
        self.assertEqual(list(tone_bins), [6, 7, 8])
        self.assertEqual(list(noise_bins), [2, 3, 4, 5] + list(range(9, 25)))
        self.assertEqual(last, 24)
        band = record.filled_band(power, tone_bins, noise_bins, last)
        expected = power[noise_bins].mean()
        self.assertEqual(len(band), 25)
        np.testing.assert_allclose(band[[0, 1, 6, 7, 8]], expected)
        np.testing.assert_allclose(band[noise_bins], power[noise_bins])

    def test_band_edges_count_half_a_bin(self):
        weights = record.band_weights(COUNT, 24)
        self.assertEqual(weights.sum(), 24)
        self.assertEqual((weights[0], weights[24]), (0.5, 0.5))
        # 1600 cycles put the edge at bin 25.0 as well; 1650 at 25.78, so bin 25 counts whole
        self.assertEqual(record.band_weights(1650, 25)[25], 1.0)

    def test_dc_offset_and_tone_leave_the_noise_alone(self):
        noise = noisy_records(0, 0.01, 16, seed=5)
        quiet = record.pool([values + sine(1e-6) for values in noise], TONE)
        loud = record.pool([values + 0.3 + sine(0.5) for values in noise], TONE)
        self.assertAlmostEqual(loud.noise_dbfs, quiet.noise_dbfs, delta=0.05)


class Pooling(unittest.TestCase):
    def setUp(self):
        self.quiet = noisy_records(0.5, 0.01, 5, seed=1)
        self.loud = noisy_records(0.4, 0.05, 3, seed=2)

    def test_either_order_gives_the_same_answer(self):
        forward = record.pool(self.quiet + self.loud, TONE)
        backward = record.pool(self.loud + self.quiet, TONE)
        self.assertAlmostEqual(forward.sndr_db, backward.sndr_db, places=9)
        self.assertAlmostEqual(forward.stderr_db, backward.stderr_db, places=9)

    def test_pooled_noise_is_the_mean_over_records(self):
        every = self.quiet + self.loud
        noises = [10 ** (record.pool([values], TONE).noise_dbfs / 10) for values in every]
        pooled = record.pool(every, TONE)
        self.assertAlmostEqual(10 ** (pooled.noise_dbfs / 10), np.mean(noises), delta=1e-9 * np.mean(noises))

    def test_records_of_other_lengths_are_refused_in_either_order(self):
        short = [values[:1024] for values in self.loud]
        for records in (self.quiet + short, short + self.quiet):
            with self.assertRaises(record.MeasureError):
                record.pool(records, TONE)


class Refusals(unittest.TestCase):
    def test_tone_off_the_bins(self):
        with self.assertRaises(record.MeasureError):
            record.pool(noisy_records(0.5, 0.01, 2, seed=1), 300e3)

    def test_tone_on_the_dc_bins_or_past_the_band(self):
        for bin_index in (1, 2, 24, 100):
            with self.assertRaises(record.MeasureError):
                record.band_bins(COUNT, bin_index * RATE / COUNT)

    def test_record_too_short_for_the_band(self):
        with self.assertRaises(record.MeasureError):
            record.band_bins(256, 3 * RATE / 256)

    def test_no_records(self):
        with self.assertRaises(record.MeasureError):
            record.pool([], TONE)

    def test_empty_record(self):
        with self.assertRaises(record.MeasureError):
            record.pool([np.array([])], TONE)
        with self.assertRaises(record.MeasureError):
            record.bipolar([])

    def test_value_that_is_not_a_bit(self):
        with self.assertRaises(record.MeasureError):
            record.bipolar([0, 1, 2])

    def test_value_that_is_not_a_number(self):
        values = sine(0.5)
        values[10] = np.nan
        with self.assertRaises(record.MeasureError):
            record.pool([values], TONE)


class Waves(unittest.TestCase):
    settle, count = 8, 512
    frequency = 3 * RATE / 512

    def path(self, name="waves.txt"):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        return os.path.join(folder.name, name)

    def test_reads_the_bits_of_a_record(self):
        path = self.path()
        write_waves(path, waves(self.settle, self.count, self.frequency, 135))
        bits = record.read_record(path, self.settle, self.count, self.frequency, 135)
        self.assertEqual(len(bits), self.count)
        self.assertTrue(np.all(bits == 1))

    def test_input_at_another_phase_is_refused(self):
        path = self.path()
        write_waves(path, waves(self.settle, self.count, self.frequency, 135))
        with self.assertRaises(record.MeasureError):
            record.read_record(path, self.settle, self.count, self.frequency, 145)

    def test_input_at_another_level_is_refused(self):
        path = self.path()
        write_waves(path, waves(self.settle, self.count, self.frequency, 0, amplitude=record.AMPLITUDE / 2))
        with self.assertRaises(record.MeasureError):
            record.read_record(path, self.settle, self.count, self.frequency, 0)

    def test_missing_file(self):
        with self.assertRaises(record.MeasureError):
            record.read_record("/nonexistent/waves.txt", self.settle, self.count, self.frequency, 0)

    def test_empty_file(self):
        path = self.path()
        open(path, "w").close()
        with self.assertRaises(record.MeasureError):
            record.read_record(path, self.settle, self.count, self.frequency, 0)

    def test_garbled_line(self):
        path = self.path()
        write_waves(path, waves(self.settle, self.count, self.frequency, 0))
        with open(path) as handle:
            lines = handle.readlines()
        lines[500] = "1.0e-9 0.0 garbled\n"
        with open(path, "w") as handle:
            handle.writelines(lines)
        with self.assertRaises(record.MeasureError):
            record.read_record(path, self.settle, self.count, self.frequency, 0)

    def test_record_cut_short(self):
        path = self.path()
        write_waves(path, waves(self.settle, self.count // 2, self.frequency, 0))
        with self.assertRaises(record.MeasureError):
            record.read_record(path, self.settle, self.count, self.frequency, 0)


FAKE_NGSPICE = """#!{python}
import os, re, sys
sys.path.insert(0, {tests!r})
import test_record
deck = open(sys.argv[-1]).read()
mode = os.environ["FAKE_NGSPICE"]
if mode == "fail":
    print("Error: unknown subckt: xdut")
    sys.exit(1)
if mode == "stall" and "method=gear" not in deck or mode == "stall_gear" and "reltol" not in deck \
        or mode == "always":
    print("doAnalyses: TRAN:  Timestep too small; time = 1e-07, timestep = 1e-20: trouble with node")
    sys.exit(0)
side, frequency, phase = map(float, re.search(r"Vip inp_src 0 sin\\(\\{{input_cm\\}} (\\S+) (\\S+) 0 0 (\\S+)\\)", deck).groups())
path = re.search(r"wrdata (\\S+)", deck).group(1)
test_record.write_waves(path, test_record.waves({settle}, {count}, frequency, phase, amplitude=2 * side))
"""


class Runs(unittest.TestCase):
    """The retry and failure paths of the transistor records, with a stand-in for ngspice."""

    def setUp(self):
        self.work = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, self.work)
        folder = os.path.join(self.work, "bin")
        os.makedirs(folder)
        fake = os.path.join(folder, "ngspice")
        with open(fake, "w") as handle:
            handle.write(FAKE_NGSPICE.format(python=sys.executable, tests=HERE, settle=8, count=512))
        os.chmod(fake, os.stat(fake).st_mode | stat.S_IEXEC)
        self.args = argparse.Namespace(records=2, workers=2, count=512, settle=8, header="header.spice",
                                       netlist="cells.spice")
        self.frequency = 3 * RATE / 512
        self.environment = mock.patch.dict(os.environ, {"PATH": folder + os.pathsep + os.environ["PATH"]})
        self.environment.start()
        self.addCleanup(self.environment.stop)

    def run_records(self, mode):
        with mock.patch.dict(os.environ, {"FAKE_NGSPICE": mode}):
            return record.transistor_records(self.work, self.args, self.frequency)

    def test_records_in_phase_order(self):
        results = self.run_records("pass")
        self.assertEqual([method for _, method in results], ["trapezoidal", "trapezoidal"])
        with open(os.path.join(self.work, "record_01", "record_trapezoidal.sp")) as handle:
            self.assertRegex(handle.read(), r"Vin inn_src 0 sin\(\{input_cm\} -\S+ \S+ 0 0 180\)")

    def test_stalled_record_runs_again_with_gear(self):
        results = self.run_records("stall")
        self.assertEqual([method for _, method in results], ["gear", "gear"])
        with open(os.path.join(self.work, "record_00", "record_gear.sp")) as handle:
            self.assertIn(".option method=gear\n", handle.read())

    def test_stalled_gear_record_runs_again_with_tight_gear(self):
        results = self.run_records("stall_gear")
        self.assertEqual([method for _, method in results], ["gear_tight", "gear_tight"])
        with open(os.path.join(self.work, "record_01", "record_gear_tight.sp")) as handle:
            self.assertIn(".option method=gear reltol=1e-4\n", handle.read())

    def test_stalled_gear_record_fails(self):
        with self.assertRaisesRegex(record.RunError, "gear too"):
            self.run_records("always")

    def test_failed_record_fails(self):
        with self.assertRaisesRegex(record.RunError, "failed"):
            self.run_records("fail")


class Bench(unittest.TestCase):
    def run_main(self, argv, environment):
        error = io.StringIO()
        with mock.patch.dict(os.environ, environment), contextlib.redirect_stderr(error), \
                contextlib.redirect_stdout(io.StringIO()) as output:
            code = record.main(argv)
        return code, output.getvalue(), error.getvalue()

    def test_outside_signoff_it_fails_with_one_line(self):
        with mock.patch.dict(os.environ):
            os.environ.pop("SIGNOFF_DIR", None)
            code, output, error = self.run_main([], {})
        self.assertEqual(code, 1)
        self.assertEqual(output, "")
        self.assertEqual(len(error.strip().splitlines()), 1)

    def test_setting_that_is_not_a_number_fails(self):
        code, output, error = self.run_main([], {"VOUQA_RECORDS": "twelve"})
        self.assertEqual((code, output), (1, ""))
        self.assertIn("VOUQA_RECORDS", error)

    def test_a_single_record_is_refused(self):
        code, output, _ = self.run_main(["--records", "1"], {})
        self.assertEqual((code, output), (1, ""))

    def test_phases_spread_over_a_period(self):
        self.assertEqual(record.phases(4), [0.0, 90.0, 180.0, 270.0])

    def test_deck(self):
        text = record.deck_text("h.spice", "n.spice", TONE, 30, 25e-6, "w.txt", ".option method=gear\n")
        self.assertTrue(re.search(r"^\.include h\.spice\n\.include n\.spice\n\.option method=gear", text, re.M))
        self.assertRegex(text, r"Vip inp_src 0 sin\(\{input_cm\} 0\.1002\d* 291666\.66\d* 0 0 30\)")
        self.assertIn(".include benches/closed_loop.inc", text)
        self.assertIn("tran 0.5n 2.5e-05", text)
        self.assertIn("wrdata w.txt v(clk) v(bit) v(inp) v(inn)", text)


if __name__ == "__main__":
    unittest.main()

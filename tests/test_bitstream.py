import os
import subprocess
import sys
import tempfile
import unittest

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
import bitstream  # noqa: E402

PERIOD = 15.625e-9
VDD = 1.2


def ramp(time, edges, levels, start, width=100e-12):
    """A signal stepping to levels[k] at edges[k], with linear edges."""
    value = np.full_like(time, start)
    previous = start
    for edge, level in zip(edges, levels):
        share = np.clip((time - edge) / width, 0, 1)
        value = np.where(time >= edge, previous + share * (level - previous), value)
        previous = level
    return value


def record(bits, launch="fall", inputs=None, points=64):
    """Clock starting low, rising at (k + 0.5) T; each bit launched on the chosen edge after its cycle."""
    cycles = len(bits) + 2
    time = np.arange(cycles * points) * PERIOD / points
    rise = (np.arange(cycles) + 0.5) * PERIOD
    clock = ramp(time, np.sort(np.r_[rise, rise + PERIOD / 2]), [VDD, 0] * cycles, 0)
    shift = PERIOD / 2 if launch == "fall" else PERIOD
    bit = ramp(time, rise[:len(bits)] + shift, [VDD * b for b in bits], 0)
    waves = {"time": time, "v(clk)": clock, "v(bit)": bit,
             "v(inp)": np.full_like(time, 0.7), "v(inn)": np.full_like(time, 0.7)}
    if inputs is not None:
        sampled = np.interp(time, rise[:len(inputs)], inputs)
        waves["v(inp)"] = 0.7 + sampled / 2
        waves["v(inn)"] = 0.7 - sampled / 2
    return waves


def write(waves, path):
    names = list(waves)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, np.column_stack([waves[name] for name in names]), fmt="%.9e")


def first_order_modulator(signal):
    state, bits = 0.0, []
    for value in signal:
        bit = 1 if state >= 0 else 0
        state += value - (2 * bit - 1)
        bits.append(bit)
    return bits


class Density(unittest.TestCase):
    def test_known_density(self):
        pattern = [1] * 13 + [0] * 7
        bits, _ = bitstream.decisions(record(pattern * 14), 0, 260)
        self.assertAlmostEqual(bits.mean(), 0.65)

    def test_skip_drops_the_first_cycles(self):
        bits, _ = bitstream.decisions(record([0] * 10 + [1] * 30), 10, 30)
        self.assertEqual(bits.sum(), 30)

    def test_inverted_stream_reads_low(self):
        pattern = [0] * 13 + [1] * 7
        bits, _ = bitstream.decisions(record(pattern * 14), 0, 260)
        self.assertAlmostEqual(bits.mean(), 0.35)

    def test_bit_moving_on_the_reading_edge_fails(self):
        with self.assertRaises(bitstream.MeasureError):
            bitstream.decisions(record([1, 0] * 40, launch="rise"), 0, 70)

    def test_too_few_edges_fails(self):
        with self.assertRaises(bitstream.MeasureError):
            bitstream.decisions(record([1, 0] * 10), 0, 64)


class Tone(unittest.TestCase):
    def tone(self, amplitude, count=426, periods=2):
        phase = 2 * np.pi * periods * np.arange(count) / count + 0.3
        return amplitude * np.sin(phase)

    def test_ideal_loop_has_unity_gain(self):
        signal = self.tone(0.5)
        gain = bitstream.tone_gain_db(first_order_modulator(signal), 0.4 * signal, 2, 0.4)
        self.assertAlmostEqual(gain, 0.0, delta=0.3)

    def test_half_scale_input_reads_six_db_up(self):
        signal = self.tone(0.5)
        gain = bitstream.tone_gain_db(first_order_modulator(signal), 0.2 * signal, 2, 0.4)
        self.assertAlmostEqual(gain, 6.02, delta=0.3)

    def test_other_bin_does_not_leak_in(self):
        signal = self.tone(0.5)
        inputs = 0.4 * signal + 0.2 * self.tone(1, periods=5)
        gain = bitstream.tone_gain_db(first_order_modulator(signal), inputs, 2, 0.4)
        self.assertAlmostEqual(gain, 0.0, delta=0.3)

    def test_silent_input_fails(self):
        with self.assertRaises(bitstream.MeasureError):
            bitstream.tone_gain_db([1, 0] * 213, np.zeros(426), 2, 0.4)


class Supply(unittest.TestCase):
    def test_known_tones(self):
        count = 4096
        index = np.arange(count)
        stream = 0.5 * np.sin(2 * np.pi * 19 * index / count) + 1e-3 * np.cos(2 * np.pi * 45 * index / count)
        stream += 2e-4 * np.sin(2 * np.pi * 64 * index / count + 1.0)
        bits = (stream + 1) / 2
        figures = bitstream.supply_products(bits, 19, 64, 0.05, 0.4)
        self.assertAlmostEqual(figures["signal_dbfs"], -6.02, delta=0.01)
        self.assertAlmostEqual(figures["supply_uv"], 80.0, delta=0.01)
        self.assertAlmostEqual(figures["product_low_uv"], 400.0, delta=0.01)
        self.assertAlmostEqual(figures["product_high_uv"], 0.0, delta=0.01)
        self.assertAlmostEqual(figures["supply_rejection_db"], 20 * np.log10(0.05 / 80e-6), delta=0.01)

    def test_bins_are_not_swapped(self):
        count = 1024
        stream = 0.3 * np.sin(2 * np.pi * 7 * np.arange(count) / count)
        low, high = bitstream.bin_amplitudes(stream, [7, 9])
        self.assertAlmostEqual(low, 0.3, places=6)
        self.assertAlmostEqual(high, 0.0, places=6)

    def test_bin_past_the_record_fails(self):
        with self.assertRaises(bitstream.MeasureError):
            bitstream.bin_amplitudes(np.zeros(64), [40])

    def test_missing_ripple_fails(self):
        with self.assertRaises(bitstream.MeasureError):
            bitstream.supply_products([1, 0] * 64, 3, 10, 0.0, 0.4)


class SupplyFiles(unittest.TestCase):
    def run_supply(self, ripple):
        count = 64
        waves = record(([1, 0, 1, 1, 0, 0, 1, 0]) * (count // 8))
        waves["v(vdd_src)"] = VDD + ripple * np.sin(2 * np.pi * (waves["time"] / PERIOD - 0.5) * 8 / count)
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "waves.txt")
            write(waves, path)
            return subprocess.run([sys.executable, os.path.join(HERE, "..", "benches", "bitstream.py"), "supply",
                                   "--waves", path, "--skip", "0", "--count", str(count), "--signal-bin", "3",
                                   "--supply-bin", "8", "--ripple", "0.05"], capture_output=True, text=True)

    def test_applied_ripple_is_read(self):
        result = self.run_supply(0.05)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("applied_ripple_mv = 49.99", result.stdout)

    def test_missing_ripple_fails(self):
        result = self.run_supply(0.0)
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("supply_uv", result.stdout)


class Files(unittest.TestCase):
    def run_main(self, path, *extra):
        return subprocess.run([sys.executable, os.path.join(HERE, "..", "benches", "bitstream.py"),
                               "density", "--waves", path, "--skip", "0", "--count", "40", *extra],
                              capture_output=True, text=True)

    def test_whole_run_prints_figures(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "waves.txt")
            write(record(([1] * 13 + [0] * 7) * 3), path)
            result = self.run_main(path)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("ones_density = 0.650000", result.stdout)
        self.assertIn("density_error = 0.000000", result.stdout)

    def test_missing_file_fails(self):
        result = self.run_main(os.path.join(HERE, "cases", "no_such_waves.txt"))
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("density", result.stdout)

    def test_garbled_file_fails(self):
        result = self.run_main(os.path.join(HERE, "cases", "garbled_waves.txt"))
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("density", result.stdout)

    def test_truncated_file_fails(self):
        result = self.run_main(os.path.join(HERE, "cases", "truncated_waves.txt"))
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("density", result.stdout)


if __name__ == "__main__":
    unittest.main()

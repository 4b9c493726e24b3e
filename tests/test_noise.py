import os
import re
import subprocess
import sys
import tempfile
import unittest

import numpy as np

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, os.path.join(ROOT, "benches"))
import noise_split  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")

# 4kT R2 (1 + (f/fc)^2) from 10 kHz to 1 MHz, fc = 100 kHz, R2 = 10 kOhm, 27 C
FOUR_KT = 4 * 1.380649e-23 * 300.15
CORNER = 1 / (2 * np.pi * 1e3 * 1.5915494e-9)
KNOWN = np.sqrt(FOUR_KT * 10e3 * ((1e6 - 1e4) + (1e6 ** 3 - 1e4 ** 3) / (3 * CORNER ** 2)))
TOLERANCE = 0.005


def bench_points():
    """Points a decade of the noise bench's own analysis."""
    with open(os.path.join(ROOT, "benches", "noise.sp")) as handle:
        return int(re.search(r"^noise \S+ \S+ dec (\d+) ", handle.read(), re.M).group(1))


def run_known(points):
    with open(os.path.join(CASES, "noise_known.sp")) as handle:
        deck = handle.read().replace("{points}", str(points))
    with tempfile.TemporaryDirectory() as folder:
        with open(os.path.join(folder, "case.sp"), "w") as handle:
            handle.write(deck)
        result = subprocess.run(["ngspice", "-b", "case.sp"], cwd=folder, capture_output=True, text=True,
                                timeout=120)
        ngspice_total = float(re.search(r"^ngspice_total = (\S+)", result.stdout, re.M).group(1))
        spectra = noise_split.read_spectra(os.path.join(folder, "noise_spectra.raw"))
    return noise_split.band_rms(spectra["frequency"], spectra["inoise_spectrum"]), ngspice_total


class Integration(unittest.TestCase):
    def test_bench_grid_gives_the_known_answer(self):
        ours, _ = run_known(bench_points())
        self.assertAlmostEqual(ours / KNOWN, 1, delta=TOLERANCE)

    def test_tolerance_catches_the_integral_at_twenty_points(self):
        # ngspice's own integral reads about 5 % high at 20 points a decade on this network
        _, ngspice_total = run_known(20)
        self.assertGreater(abs(ngspice_total / KNOWN - 1), TOLERANCE)

    def test_flat_density(self):
        frequency = np.geomspace(1e4, 1e6, 101)
        self.assertAlmostEqual(noise_split.band_rms(frequency, np.full(101, 1e-8)), 1e-8 * np.sqrt(990e3))


class Split(unittest.TestCase):
    def setUp(self):
        self.spectra = noise_split.read_spectra(os.path.join(CASES, "noise_blocks_raw.txt"))

    def test_parts_are_not_counted(self):
        self.assertEqual(noise_split.device_totals(self.spectra),
                         ["n.xcore.xota1.xm1.nsg13_lv_nmos", "n.xgmc.x1.xrsyp.nr1"])

    def test_shares_are_referred_by_the_gain(self):
        total, shares = noise_split.split(self.spectra)
        band = np.sqrt(990e3)
        self.assertAlmostEqual(total, 2.5e-8 * band)
        self.assertAlmostEqual(shares["ota1"], 1.5e-8 * band)
        self.assertAlmostEqual(shares["gmc"], 2e-8 * band)
        self.assertEqual(shares["input"], 0)
        self.assertAlmostEqual(sum(value ** 2 for value in shares.values()), total ** 2)

    def test_devices_that_miss_the_total_fail(self):
        self.spectra["onoise_spectrum"] = self.spectra["onoise_spectrum"] * 1.1
        with self.assertRaises(noise_split.MeasureError):
            noise_split.split(self.spectra)

    def test_unknown_device_fails(self):
        with self.assertRaises(noise_split.MeasureError):
            noise_split.block_of("n.xspare.xm1.nsg13_lv_nmos")

    def test_blocks(self):
        for device, block in (("n.xcore.xrc.xrinp1.nr1", "input"), ("n.xcore.xrc.xrfbp2.nr1", "input"),
                              ("n.xcore.xrc.xrfbcp2.nr1", "ota2"), ("n.xcore.xrc.xrlpn1.nr1", "rlp"),
                              ("n.xcore.xota2.xm7.nsg13_lv_pmos", "ota2"), ("n.xdac.xpdp.nsg13_lv_pmos", "dac"),
                              ("n.xcore.xbias.xmr7.nsg13_lv_pmos", "bias")):
            self.assertEqual(noise_split.block_of(device), block)

    def test_truncated_file_fails(self):
        with self.assertRaises(noise_split.MeasureError):
            noise_split.read_spectra(os.path.join(CASES, "truncated_noise_raw.txt"))

    def test_missing_file_fails(self):
        with self.assertRaises(noise_split.MeasureError):
            noise_split.read_spectra(os.path.join(CASES, "no_such_file_raw.txt"))

    def test_garbled_file_fails(self):
        with self.assertRaises(noise_split.MeasureError):
            noise_split.read_spectra(os.path.join(CASES, "garbled_waves.txt"))


if __name__ == "__main__":
    unittest.main()

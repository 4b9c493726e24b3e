import contextlib
import io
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


def state_raw(ota1, gmc, frequencies=(1e4, 1e5, 1e6)):
    """Spectral plot of one OTA1 device and one gm-C resistor at flat densities (in 1e-8 V/rtHz at
    the output) and an output-to-input gain of 2."""
    output = np.hypot(ota1, gmc) * 1e-8
    names = ["frequency", "inoise_spectrum", "onoise_n.xcore.xota1.xm1.nsg13_lv_nmos",
             "onoise_n.xgmc.x1.xrsyp.nr1", "onoise_spectrum"]
    lines = ["Title: noise weighting case", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(frequencies)}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    lines.append("Values:")
    for index, frequency in enumerate(frequencies):
        values = [frequency, output / 2, ota1 * 1e-8, gmc * 1e-8, output]
        lines.append(f" {index}\t{values[0]:.15e}")
        lines += [f"\t{value:.15e}" for value in values[1:]] + [""]
    return "\n".join(lines) + "\n"


# between pulses, pulse of a one, pulse of a zero: (OTA1, gm-C) output densities in 1e-8 V/rtHz
STATES = {"between": (3, 4), "one": (12, 4), "zero": (6, 8)}


def run_split(states, frequencies=None):
    with tempfile.TemporaryDirectory() as folder:
        paths = []
        for name, (ota1, gmc) in states:
            path = os.path.join(folder, f"{name}.raw")
            with open(path, "w") as handle:
                handle.write(state_raw(ota1, gmc, **({"frequencies": frequencies[name]} if frequencies else {})))
            paths.append(path)
        printed = io.StringIO()
        with contextlib.redirect_stdout(printed), contextlib.redirect_stderr(io.StringIO()):
            status = noise_split.main(["--netlist", os.path.join(folder, "none.spice")] + paths)
    return status, {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", printed.getvalue(), re.M)}


def band_uv(power):
    """uVrms of an input-referred power density (in 1e-16 V2/Hz) over 10 kHz to 1 MHz."""
    return np.sqrt(power * 1e-16 * 990e3) * 1e6


class Weighting(unittest.TestCase):
    def setUp(self):
        self.status, self.figures = run_split(list(STATES.items()))
        self.assertEqual(self.status, 0)

    def test_total_is_the_duty_weighted_power(self):
        # input-referred powers 6.25, 40 and 25, weighted by 1/2, 1/4 and 1/4
        self.assertAlmostEqual(self.figures["noise_uvrms"] / band_uv(19.375), 1, delta=1e-4)

    def test_each_state_is_printed(self):
        for name, power in (("between", 6.25), ("one", 40), ("zero", 25)):
            self.assertAlmostEqual(self.figures[f"noise_{name}_uvrms"] / band_uv(power), 1, delta=1e-4)

    def test_shares_are_weighted_like_the_total(self):
        self.assertAlmostEqual(self.figures["noise_ota1_uv"] / band_uv(12.375), 1, delta=1e-4)
        self.assertAlmostEqual(self.figures["noise_gmc_uv"] / band_uv(7.0), 1, delta=1e-4)
        self.assertAlmostEqual(self.figures["noise_ota1_one_uv"] / band_uv(36), 1, delta=1e-4)
        self.assertAlmostEqual(self.figures["noise_gmc_between_uv"] / band_uv(4), 1, delta=1e-4)

    def test_known_answer_catches_wrong_weights(self):
        # a state swapped, or the pulse states counted at twice their duty, moves the answer by
        # far more than the known-answer tolerance
        right = band_uv(19.375)
        for wrong in (0.5 * 40 + 0.25 * 6.25 + 0.25 * 25, 0.5 * 6.25 + 0.5 * 40 + 0.5 * 25,
                      1.0 * 6.25 + 0.25 * 40 + 0.25 * 25, (6.25 + 40 + 25) / 3):
            self.assertGreater(abs(band_uv(wrong) / right - 1), 0.03)

    def test_order_of_the_files_is_the_order_of_the_states(self):
        _, swapped = run_split([("between", STATES["one"]), ("one", STATES["between"]), ("zero", STATES["zero"])])
        self.assertGreater(abs(swapped["noise_uvrms"] / self.figures["noise_uvrms"] - 1), 0.1)

    def test_two_states_fail(self):
        status, figures = run_split(list(STATES.items())[:2])
        self.assertNotEqual(status, 0)
        self.assertNotIn("noise_uvrms", figures)

    def test_states_on_different_grids_fail(self):
        grids = {"between": (1e4, 1e5, 1e6), "one": (1e4, 2e5, 1e6), "zero": (1e4, 1e5, 1e6)}
        status, figures = run_split(list(STATES.items()), grids)
        self.assertNotEqual(status, 0)
        self.assertNotIn("noise_uvrms", figures)

    def test_weighting_needs_every_state(self):
        with self.assertRaises(noise_split.MeasureError):
            noise_split.weighted({"between": (1.0, {}), "one": (1.0, {})})


if __name__ == "__main__":
    unittest.main()

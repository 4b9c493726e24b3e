import os
import sys
import tempfile
import unittest

import numpy as np

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, os.path.join(ROOT, "model"))
import run  # noqa: E402


class Linearised(unittest.TestCase):
    def write(self, folder, lines):
        path = os.path.join(folder, "params.txt")
        with open(path, "w") as handle:
            handle.write("\n".join(lines) + "\n")
        return path

    def test_curve_becomes_its_slope_at_zero(self):
        points = np.linspace(-0.3, 0.3, 11)
        lines = ["gm_1 0.002"] + [f"ota1_curve {x:.6g} {2e-3 * 0.05 * np.tanh(x / 0.05):.9g}" for x in points]
        lines += [f"gma_curve {x:.6g} {-x:.6g}" for x in points]
        with tempfile.TemporaryDirectory() as folder:
            path = run.linearised(self.write(folder, lines), ["ota1_curve"], os.path.join(folder, "out.txt"))
            with open(path) as handle:
                rows = [line.split() for line in handle.read().splitlines()]
        curve = np.array([[float(x), float(y)] for name, x, y in (row for row in rows if row[0] == "ota1_curve")])
        slope = (2e-3 * 0.05 * (np.tanh(0.06 / 0.05) - np.tanh(-0.06 / 0.05))) / 0.12
        self.assertTrue(np.allclose(curve[:, 1], slope * curve[:, 0]))
        self.assertIn(["gm_1", "0.002"], rows)
        self.assertEqual(sum(row[0] == "gma_curve" for row in rows), 11)
        self.assertAlmostEqual(float([row for row in rows if row[0] == "gma_curve"][0][2]), 0.3)

    def test_missing_curve_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(run.RunError):
                run.linearised(self.write(folder, ["gm_1 0.002"]), ["ota1_curve"], os.path.join(folder, "out.txt"))


if __name__ == "__main__":
    unittest.main()

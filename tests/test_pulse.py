import os
import re
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, os.path.join(ROOT, "benches"))
import pulse  # noqa: E402
from netlist import core_devices  # noqa: E402

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
CASE = os.path.join(ROOT, "tests", "cases", "pulse_toy.sp")


def toy_devices():
    """The toy core's transistors only: pulse.py reads the core through netlist.core_devices,
    which takes the voltage sources of the case apart as it does no element of a real core."""
    with open(CASE) as handle:
        text = "\n".join(line for line in handle.read().splitlines() if not re.match(r"^(VB|RSP)", line))
    with tempfile.TemporaryDirectory() as folder:
        path = os.path.join(folder, "core.sp")
        with open(path, "w") as handle:
            handle.write(text)
        return core_devices(path)[1]


def run_toy(expressions):
    """Hold the toy's outputs with sources and print each expression against the sources' currents."""
    lines = [f".lib {KIT}/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt", f".include {CASE}",
             "Vdd vdd 0 1.2", "Vx1p x1p 0 0.55", "Vx1n x1n 0 0.65", "Vzp zp 0 0.7", "Vzn zn 0 0.5",
             "xcore vdd 0 x1p x1n zp zn vouqa_core", ".control", "op"]
    for ota, (expression, _) in expressions.items():
        lines += [f"let {ota}_out = {expression}", f'echo "{ota}_out = $&{ota}_out"']
    lines += ["let ota1_sources = 0.5 * (i(vx1p) - i(vx1n))", "let ota2_sources = 0.5 * (i(vzp) - i(vzn))",
              'echo "ota1_sources = $&ota1_sources"', 'echo "ota2_sources = $&ota2_sources"', ".endc", ".end"]
    with tempfile.TemporaryDirectory() as folder:
        with open(os.path.join(folder, ".spiceinit"), "w") as handle:
            handle.write(f"osdi '{KIT}/libs.tech/ngspice/osdi/psp103.osdi'\n")
        with open(os.path.join(folder, "case.sp"), "w") as handle:
            handle.write("output current case\n" + "\n".join(lines) + "\n")
        result = subprocess.run(["ngspice", "-b", "case.sp"], cwd=folder, capture_output=True, text=True,
                                timeout=120)
    figures = {key: float(value) for key, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M)}
    if len(figures) != 4:
        raise AssertionError("the toy run printed no figures:\n" + result.stdout[-2000:] + result.stderr[-2000:])
    return figures


class OutputCurrent(unittest.TestCase):
    def test_drain_currents_add_up_to_what_the_outputs_take(self):
        # a source's current flows in at its + node, so what the devices drive into x1p leaves
        # through Vx1p as i(vx1p)
        figures = run_toy(pulse.current_sums(toy_devices()))
        for ota in ("ota1", "ota2"):
            self.assertGreater(abs(figures[f"{ota}_sources"]), 1e-6)
            self.assertAlmostEqual(figures[f"{ota}_out"] / figures[f"{ota}_sources"], 1, delta=1e-6)

    def test_devices_off_the_outputs_are_left_out(self):
        sums = pulse.current_sums(toy_devices())
        self.assertNotIn("xm9", " ".join(sums["ota1"][1] + sums["ota2"][1]))
        self.assertEqual(len(sums["ota1"][1]), 4)

    def test_schematic_and_flat_paths(self):
        devices = [["xota1_xm3", "x1p", "vbnc", "xota1_dn", "vss", "sg13_lv_nmos"],
                   ["xota1_xm4", "x1n", "vbnc", "xota1_dp", "vss", "sg13_lv_nmos"]]
        self.assertEqual(pulse.output_terms(devices, ("x1p", "x1n"))[0][0], "n.xcore.xota1.xm3.nsg13_lv_nmos")
        self.assertEqual(pulse.output_terms(devices, ("x1p", "x1n"), flat=True)[0][0],
                         "n.xcore.xota1_xm3.nsg13_lv_nmos")

    def test_one_sided_output_fails(self):
        devices = [["xf1", "x1p", "vbnc", "dn", "vss", "sg13_lv_nmos"],
                   ["xf2", "zp", "vbnc", "dn", "vss", "sg13_lv_nmos"],
                   ["xf3", "zn", "vbnc", "dn", "vss", "sg13_lv_nmos"]]
        with self.assertRaises(pulse.BenchError):
            pulse.current_sums(devices)


class Forcing(unittest.TestCase):
    def test_steps_are_bounded_and_checked(self):
        text = pulse.force_steps({"ota1": ("a", []), "ota2": ("b", [])}, steps=3)
        self.assertEqual(text.count(".include benches/null.ctl"), 5)
        self.assertEqual(text.count("let limit = 3 * abs($ota2_target)"), 3)
        self.assertIn("if abs(ota2_now / $ota2_target - 1) > 0.03", text)
        self.assertTrue(text.rstrip().endswith(".endc"))

    def test_settled_steps_run_no_null(self):
        # each step empties the knob list unless OTA2 is still off its target, so a settled
        # search moves neither Iota2 nor the z knob again
        text = pulse.force_steps({"ota1": ("a", []), "ota2": ("b", [])}, steps=2)
        steps = text.split(".include benches/null.ctl")[2:4]
        for step in steps:
            self.assertIn("set nullindex = ( )", step)
            block = step.split(f"if abs(ota2_now / $ota2_target - 1) > {pulse.SETTLED}")[1].split("\nend\n")[0]
            self.assertIn("alter iota2 dc = $force_next", block)
            self.assertIn("set nullindex = ( 1 )", block)
        self.assertLess(pulse.SETTLED, 0.03 / 10)

    def test_first_step_may_start_from_a_mirrored_state(self):
        text = pulse.force_steps({"ota1": ("a", []), "ota2": ("b", [])})
        first_null, first_step = text.split(".include benches/null.ctl")[:2]
        self.assertIn("alter iota2 dc = 0", first_null)
        self.assertIn("let force_next = $force_start", first_step)


if __name__ == "__main__":
    unittest.main()

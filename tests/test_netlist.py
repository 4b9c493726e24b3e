import os
import sys
import tempfile
import unittest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "layout"))

import reduce_pex  # noqa: E402
import netlist  # noqa: E402
import noise_split  # noqa: E402
import stability  # noqa: E402

CASE = os.path.join(ROOT, "tests", "cases", "netlist_toy.sp")


def toy():
    with open(CASE) as handle:
        library = netlist.subcircuits(handle.read())
    return library


class Flatten(unittest.TestCase):
    def test_inner_nets_and_devices_take_the_instance_prefix(self):
        devices = netlist.flat("toy_core", toy())
        names = {words[0]: words[1:5] for words in devices}
        self.assertEqual(names["xamp_xm1"], ["xamp_d", "s1", "xamp_tail", "vss"])
        self.assertEqual(names["xnet_xr1"][:2], ["inp", "xnet_r_1"])


class Matching(unittest.TestCase):
    def test_extracted_devices_find_their_schematic_device(self):
        library = toy()
        ports = set(library["toy_core"][0])
        found = netlist.matches(netlist.flat("toy_flat", library), netlist.flat("toy_core", library), ports)
        # the two bars of one resistor, joined through a node of the layout's own
        self.assertEqual(sorted(found["x7"]), ["xnet_xr1", "xnet_xr2"])
        self.assertEqual(sorted(found["x8"]), ["xnet_xr1", "xnet_xr2"])
        # a finger of the input transistor, drain and source exchanged
        self.assertEqual(found["x3"], ["xamp_xm1"])
        self.assertEqual(found["x9"], ["xnet_xc1"])
        # a shorted dummy bar stands for nothing
        self.assertEqual(found["x10"], [])

    def test_a_port_between_two_resistors_keeps_them_apart(self):
        library = toy()
        ports = set(library["toy_core"][0])
        keys = netlist.keys(netlist.flat("toy_core", library), ports)
        self.assertNotEqual(keys["xnet_xr1"], keys["xnet_xr3"])

    def test_noise_sources_of_a_flat_core_go_to_the_blocks_of_their_schematic_devices(self):
        cells = os.path.join(ROOT, "tests", "cases", "netlist_flat_core.sp")
        blocks = noise_split.flat_core_blocks(cells)
        self.assertEqual(noise_split.block_of("n.xcore.xf0.nsg13_lv_nmos", blocks), "ota1")
        self.assertEqual(noise_split.block_of("n.xcore.x1.nr1", blocks), "input")
        self.assertEqual(noise_split.block_of("n.xcore.x2.nr1", blocks), "layout")
        self.assertEqual(noise_split.block_of("r.xcore.rfloat0", blocks), "layout")


class Cuts(unittest.TestCase):
    """The loop cuts of the stability bench on the core's schematic."""

    @classmethod
    def setUpClass(cls):
        _, devices = netlist.core_devices(os.path.join(ROOT, "cells", "vouqa_core.spice"))
        cls.devices, cls.moved = stability.opened(devices)

    def test_each_cut_moves_the_terminals_of_its_transistors(self):
        # input pairs' gates; cascode drains of OTA1 and OTA2 and OTA2's feed drains; the feed gates
        self.assertEqual(self.moved, {"g1": 2, "g2": 2, "o1": 4, "o2": 6, "vblo": 2, "vblr": 1})

    def test_headroom_classes_hold_both_otas_devices(self):
        classes = stability.classes(self.devices)
        expected = {"input": ["xm1", "xm2"], "ncascode": ["xm3", "xm4"], "pcascode": ["xm5", "xm6"],
                    "psource": ["xm7", "xm8"], "tail": ["xm9"]}
        for name, devices in expected.items():
            paths = sorted(f"n.xcore.{ota}_{device}" for ota in ("xota1", "xota2") for device in devices)
            self.assertEqual(sorted(path.rsplit(".", 1)[0] for path in classes[name]), paths)


class Fingers(unittest.TestCase):
    def test_parallel_fingers_merge_and_others_stay(self):
        lines = [
            ".subckt c A B VSS VDD",
            "X1 A g B VSS sg13_lv_nmos ad=1p pd=5u as=1p ps=5u w=4u l=1u pre_layout=0",
            "X2 B g A VSS sg13_lv_nmos ad=1p pd=5u as=1p ps=5u w=4u l=1u pre_layout=0",
            "X3 A g B VSS sg13_lv_nmos ad=2p pd=9u as=1p ps=5u w=4u l=1u pre_layout=0",
            "X4 A h B VSS sg13_lv_nmos ad=1p pd=5u as=1p ps=5u w=4u l=1u pre_layout=0",
            "X5 A B VSS rppd l=9.4u w=2u b=0",
            "Cw0 A B 1f",
            ".ends c",
        ]
        text, fingers, devices = reduce_pex.merged(lines)
        self.assertEqual((fingers, devices), (4, 3))
        merged = [line for line in text if line.startswith("XF")]
        self.assertIn("m=2", merged[0])
        self.assertTrue(all("m=1" in line for line in merged[1:]))
        self.assertIn("X5 A B VSS rppd l=9.4u w=2u b=0", text)
        self.assertIn("Cw0 A B 1f", text)

    def test_small_couplings_go_to_ground_at_both_nets(self):
        lines = [".subckt c A B VSS", "Cw0 A B 3e-16", "Cw1 A B 2e-15", "Cw2 A VSS 4e-16", "Cw3 B C 1e-16",
                 ".ends c"]
        text, count = reduce_pex.grounded(lines)
        self.assertEqual(count, 2)
        self.assertIn("Cw1 A B 2e-15", text)
        self.assertIn("Cw2 A VSS 4e-16", text)
        lumped = {line.split()[1]: float(line.split()[3]) for line in text if line.startswith("Cg")}
        self.assertEqual(set(lumped), {"A", "B", "C"})
        self.assertAlmostEqual(lumped["A"], 3e-16)
        self.assertAlmostEqual(lumped["B"], 4e-16)
        self.assertAlmostEqual(lumped["C"], 1e-16)
        self.assertEqual(text[-1], ".ends c")

    def test_a_finger_with_m_is_refused(self):
        with tempfile.TemporaryDirectory() as folder:
            source = os.path.join(folder, "in.spice")
            with open(source, "w") as handle:
                handle.write(".subckt c A B\nX1 A g B B sg13_lv_nmos w=1u l=1u ad=1p as=1p pd=1u ps=1u m=2\n.ends c\n")
            sys.argv = ["reduce_pex.py", source, os.path.join(folder, "out.spice")]
            with self.assertRaises(SystemExit) as stop:
                reduce_pex.main()
            self.assertIn("already has m", str(stop.exception))


if __name__ == "__main__":
    unittest.main()

import os
import re
import subprocess
import tempfile
import unittest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")

CLASSES = [("xm1", "xm2"), ("xm3", "xm4"), ("xm5", "xm6"), ("xm7", "xm8"), ("xm9",)]
KINDS = {"xm1": "nmos", "xm2": "nmos", "xm3": "nmos", "xm4": "nmos", "xm5": "pmos", "xm6": "pmos",
         "xm7": "pmos", "xm8": "pmos", "xm9": "nmos"}


def sources(drains):
    """Drain sources for both OTAs; drains maps (ota, device) to |Vds|."""
    lines = []
    for (ota, device), vds in drains.items():
        node = ("a" if ota == "xota1" else "b") + device[2:]
        level = 1.2 - vds if KINDS[device] == "pmos" else vds
        lines.append(f"V{ota}{device} {node} 0 {level:.4f}")
    return "\n".join(lines)


def lists():
    """headroom.ctl's class lists: both toy OTAs' devices of each class, as device paths."""
    names = ["input", "ncascode", "pcascode", "psource", "tail"]
    lines = [".control"]
    for name, devices in zip(names, CLASSES):
        paths = [f"n.{ota}.{device}.nsg13_lv_{KINDS[device]}" for ota in ("xota1", "xota2") for device in devices]
        lines.append(f"set headroom_{name} = ( {' '.join(paths)} )")
    return "\n".join(lines + [".endc"])


def run(first, second):
    """Run headroom.ctl after two operating points; return each device's margin at each and the kept worst."""
    margins = "\n".join(
        f"let m = abs(@n.{ota}.{device}.nsg13_lv_{KINDS[device]}[vds]) - abs(@n.{ota}.{device}.nsg13_lv_{KINDS[device]}[vdss])\n"
        f"echo \"margin_{ota}_{device} = $&m\"" for ota in ("xota1", "xota2") for device in KINDS)
    alters = "\n".join(f"alter v{ota}{device} dc = {1.2 - vds if KINDS[device] == 'pmos' else vds:.4f}"
                       for (ota, device), vds in second.items())
    results = "\n".join(f"let h = const.headroom[{index}]\necho \"headroom_{index} = $&h\"" for index in range(5))
    with open(os.path.join(ROOT, "tests", "cases", "headroom_toy.sp")) as handle:
        deck = handle.read()
    deck = deck.replace("{sources}", sources(first)).replace("{lists}", lists()).replace("{margins}", margins)
    deck = deck.replace("{second}", alters).replace("{results}", results)
    deck = deck.replace(".include benches/", ".include " + os.path.join(ROOT, "benches") + "/")
    deck = deck.replace("Vdd vdd 0 1.2", f".lib {KIT}/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt\nVdd vdd 0 1.2")
    with tempfile.TemporaryDirectory() as folder:
        with open(os.path.join(folder, ".spiceinit"), "w") as handle:
            handle.write(f"osdi '{KIT}/libs.tech/ngspice/osdi/psp103.osdi'\n")
        with open(os.path.join(folder, "case.sp"), "w") as handle:
            handle.write(deck)
        result = subprocess.run(["ngspice", "-b", "case.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    margins = re.findall(r"^margin_(\w+?)_(xm\d) = (\S+)", result.stdout, re.M)
    kept = dict(re.findall(r"^headroom_(\d) = (\S+)", result.stdout, re.M))
    if len(margins) != 36 or len(kept) != 5:
        raise AssertionError("the toy run printed no figures:\n" + result.stdout[-2000:] + result.stderr[-2000:])
    calls = [{}, {}]
    for index, (ota, device, value) in enumerate(margins):
        calls[index // 18][(ota, device)] = float(value)
    return calls, [float(kept[str(index)]) for index in range(5)]


def plan(low_ota, low_call):
    """Drain voltages of two calls where every class has its least margin on low_ota at low_call."""
    calls = []
    for call in range(2):
        drains = {}
        for ota in ("xota1", "xota2"):
            for position, device in enumerate(KINDS):
                vds = 0.45 + 0.02 * position + (0.1 if ota == "xota2" else 0.0)
                if ota == low_ota and call == low_call:
                    vds -= 0.3
                drains[(ota, device)] = vds
        calls.append(drains)
    return calls


class HeadroomPick(unittest.TestCase):
    def check(self, low_ota, low_call):
        first, second = plan(low_ota, low_call)
        margins, kept = run(first, second)
        for index, devices in enumerate(CLASSES):
            expected = min(call[(ota, device)] for call in margins for ota in ("xota1", "xota2") for device in devices)
            self.assertAlmostEqual(kept[index], expected, delta=1e-6)
            worst = min((call[(ota, device)], ota, number) for number, call in enumerate(margins)
                        for ota in ("xota1", "xota2") for device in devices)
            self.assertEqual((worst[1], worst[2]), (low_ota, low_call))

    def test_worst_in_the_first_ota_at_the_first_call(self):
        self.check("xota1", 0)

    def test_worst_in_the_second_ota_at_the_second_call(self):
        self.check("xota2", 1)

    def test_worst_in_the_second_ota_at_the_first_call(self):
        self.check("xota2", 0)


if __name__ == "__main__":
    unittest.main()

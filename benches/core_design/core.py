#!/usr/bin/env python3
"""Design figures of the core as signoff gives it (schematic or extracted): each OTA's branch and
peak output current, the loop gain of each integrator at 100 kHz, the supply current by block and
the first integrator's supply rejection in the pulse state.

The core's loops are cut as in the stability bench, so that Tian's probes fit, and the OTA devices
are found by connection, which holds for the extracted core too. Run by signoff as a command bench.
"""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
from netlist import MOS, NetlistError, core_devices  # noqa: E402
from stability import FAILED_RUN, PROBED, opened  # noqa: E402

DECK = ROOT / "benches" / "core_design" / "core.sp"
NULL = ROOT / "benches" / "null.ctl"
FIGURE = re.compile(r"^\s*[A-Za-z_]\w*\s*=\s*\S+\s*$")
STATES = [("rest", 0), ("plus", 1), ("minus", -1)]


def fail(message):
    print(f"error: {message}")
    sys.exit(1)


def devices_of(devices):
    """Device paths for the deck: each OTA's input pair and the devices that carry its supply current."""
    mos = [(words[0].lower(), [w.lower() for w in words[1:5]], MOS[words[5].lower()])
           for words in devices if len(words) > 5 and words[5].lower() in MOS]

    def path(device):
        return f"n.xcore.{device[0]}.nsg13_lv_{device[2]}"

    found = {}
    for ota, gates, outputs in (("ota1", ("g1p", "g1n"), {"o1p", "o1n"}), ("ota2", ("g2p", "g2n"), {"o2p", "o2n"})):
        # the extracted core keeps a matched pair's pieces as devices of their own
        pair = [[d for d in mos if d[2] == "nmos" and d[1][1] == gate] for gate in gates]
        if not all(pair) or len(pair[0]) != len(pair[1]):
            fail(f"{ota}: input devices on {gates}: {[len(side) for side in pair]}, expected equal and nonzero")
        cascodes = [d for d in mos if d[2] == "pmos" and {d[1][0], d[1][2]} & outputs]
        middle = {net for d in cascodes for net in (d[1][0], d[1][2])} - outputs - {"vdd"}
        top = [d for d in mos if d[2] == "pmos" and "vdd" in (d[1][0], d[1][2])
               and ({d[1][0], d[1][2]} & (middle | outputs))]
        if len(top) < 2:
            fail(f"{ota}: no supply devices found above its cascodes")
        found[ota] = {"input": [[path(d) for d in side] for side in pair], "top": [path(d) for d in top]}
    return found


def deck_text(found):
    lines = DECK.read_text().splitlines()
    body = "\n".join(lines[1:])
    saved = []
    for ota in ("ota1", "ota2"):
        for side, names in zip("PN", found[ota]["input"]):
            body = body.replace(f"@{ota.upper()}_{side}@", "(" + " + ".join(f"@{name}[ids]" for name in names) + ")")
            saved += [f"@{name}[ids]" for name in names]
        body = body.replace(f"@{ota.upper()}_TOP@", " ".join(found[ota]["top"]))
    body = body.replace("@INPUT_SAVE@", " ".join(saved))
    state_template = body[body.index("@STATE_BEGIN@"):body.index("@STATE_END@") + len("@STATE_END@")]
    inner = state_template[len("@STATE_BEGIN@"):-len("@STATE_END@")]
    null = NULL.read_text()
    states = []
    for name, sign in STATES:
        states.append(inner.replace("@STATE@", name).replace("@SIGN@", str(sign)).replace("@NULL@", null))
    return lines[0], body.replace(state_template, "\n".join(states))


def main():
    told = {}
    for name in ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"]:
        if not os.environ.get(name):
            fail(f"{name} is not set; run this from a signoff command bench")
        told[name] = os.environ[name]
    if shutil.which("ngspice") is None:
        fail("ngspice is not on the path")
    try:
        ports, devices = core_devices(told["SIGNOFF_NETLIST"])
    except (OSError, NetlistError) as error:
        fail(str(error))
    devices, moved = opened(devices)
    for cut, count in moved.items():
        if count == 0:
            fail(f"the cut {cut} moved no transistor terminal: the core's nets are not as this bench expects")
    found = devices_of(devices)

    work = Path(told["SIGNOFF_DIR"])
    extra = ["g1p", "g1n", "o1p", "o1n", "g2p", "g2n", "o2p", "o2n", "vblr", "vblo"] + PROBED
    core = ["* vouqa_core with its loops cut, written by benches/core_design/core.py",
            ".subckt vouqa_core_open " + " ".join(ports + extra)]
    core += [" ".join(words) for words in devices]
    core.append(".ends vouqa_core_open")
    (work / "core_open.spice").write_text("\n".join(core) + "\n")
    title, body = deck_text(found)
    includes = [f".include {Path(told['SIGNOFF_HEADER']).resolve()}", f".include {Path(told['SIGNOFF_NETLIST']).resolve()}",
                ".include core_open.spice"]
    (work / "run.sp").write_text("\n".join([title] + includes + [body]) + "\n")
    status = subprocess.run(["ngspice", "-b", "run.sp", "-o", "run.log"], cwd=work, stdin=subprocess.DEVNULL,
                            stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT,
                            env=dict(os.environ, OMP_NUM_THREADS="1")).returncode
    log_path = work / "run.log"
    if not log_path.is_file():
        fail(f"ngspice wrote no log (exit status {status})")
    log = log_path.read_text(errors="replace").splitlines()
    problems = [line.strip() for line in log if FAILED_RUN.search(line)]
    for line in log:
        if FIGURE.match(line):
            print(line.strip())
    if status != 0 or problems:
        fail(f"ngspice exit status {status}: {problems[0][:160] if problems else 'no message'} (see {log_path})")


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""Loop stability and OTA headroom of the core as signoff gives it (extracted layout or schematic).

The loops inside the core (each OTA's differential and common-mode loops, and the leak-replica
loop) are opened by cutting nets of the core's own netlist: the core is flattened if it is the
schematic, and each cut moves the terminals of one set of transistors to a new port of a copy of
the core, vouqa_core_open. benches/stability.sp then puts Tian's probes across each cut.

  g1p g1n, g2p g2n   gates on S1 and S2 (the OTA input pairs): differential loops opened at the inputs
  o1p o1n, o2p o2n   drains on X1 and Z (the OTAs' output devices): common-mode loops opened at the
                     outputs, so that the sense gates and C1, C_c and R_leak stay inside the loop
  vblo               gates on VBL whose drains are on Z (OTA2's feed devices)
  vblr               every other gate on VBL (the leak replica's feed device)

The headroom classes are found from the same netlist by how each transistor is connected, and
written as lists of device paths for benches/headroom.ctl.

Run by signoff as a command bench: reads $SIGNOFF_HEADER and $SIGNOFF_NETLIST, works in
$SIGNOFF_DIR, prints the deck's figures, and exits non-zero when a step fails.
"""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pulse
from netlist import MOS, NetlistError, core_devices

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
from extract import FAILED_RUN  # noqa: E402  the ngspice log lines that void a run, as in the model's block runs

DECK = ROOT / "benches" / "stability.sp"
PROBED = ["x1p", "x1n", "s1p", "s1n", "s2p", "s2n", "vbl"]
# the cuts: gate net -> (cut, new net) for the input pairs, drain or source net -> (cut, new net) for the outputs
INPUT_CUTS = {"s1p": ("g1", "g1p"), "s1n": ("g1", "g1n"), "s2p": ("g2", "g2p"), "s2n": ("g2", "g2n")}
OUTPUT_CUTS = {"x1p": ("o1", "o1p"), "x1n": ("o1", "o1n"), "zp": ("o2", "o2p"), "zn": ("o2", "o2n")}
FIGURE = re.compile(r"^\s*[A-Za-z_]\w*\s*=\s*\S+\s*$")


def fail(message):
    print(f"error: {message}")
    sys.exit(1)


def opened(devices):
    """Cut the loops: returns the devices with moved terminals and the count moved by each cut."""
    moved = {cut: 0 for cut in ["g1", "g2", "o1", "o2", "vblo", "vblr"]}
    result = []
    for words in devices:
        if len(words) < 6 or words[5].lower() not in MOS:
            result.append(words)
            continue
        words = list(words)
        drain, gate, source = words[1].lower(), words[2].lower(), words[3].lower()
        if gate in INPUT_CUTS:
            moved[INPUT_CUTS[gate][0]] += 1
            words[2] = INPUT_CUTS[gate][1]
        if gate == "vbl":
            to = "vblo" if {drain, source} & {"zp", "zn"} else "vblr"
            moved[to] += 1
            words[2] = to
        for position in (1, 3):
            if words[position].lower() in OUTPUT_CUTS:
                cut_name, net = OUTPUT_CUTS[words[position].lower()]
                moved[cut_name] += 1
                words[position] = net
        result.append(words)
    return result, moved


def classes(devices):
    """Device paths in xcore for each headroom class, by connection."""
    mos = [(words[0].lower(), [w.lower() for w in words[1:5]], MOS[words[5].lower()])
           for words in devices if len(words) > 5 and words[5].lower() in MOS]
    outputs = {"o1p", "o1n", "o2p", "o2n"}
    inputs = [d for d in mos if d[2] == "nmos" and d[1][1] in {"g1p", "g1n", "g2p", "g2n"}]
    ncascodes = [d for d in mos if d[2] == "nmos" and {d[1][0], d[1][2]} & outputs]
    pcascodes = [d for d in mos if d[2] == "pmos" and d[1][1] == "vbpc" and {d[1][0], d[1][2]} & outputs]
    sources_nets = {net for d in pcascodes for net in (d[1][0], d[1][2])} - outputs
    psources = [d for d in mos if d[2] == "pmos" and d[1][1] == "vbp" and {d[1][0], d[1][2]} & sources_nets]
    tail_nets = {net for d in inputs for net in (d[1][0], d[1][2])} - {"g1p", "g1n", "g2p", "g2n"}
    tail_nets -= {net for d in ncascodes for net in (d[1][0], d[1][2])}
    tails = [d for d in mos if d[2] == "nmos" and d[1][1] == "ibias" and {d[1][0], d[1][2]} & tail_nets]
    found = {"input": inputs, "ncascode": ncascodes, "pcascode": pcascodes, "psource": psources, "tail": tails}
    for name, members in found.items():
        if not members:
            fail(f"no transistor of the {name} class found in the core")
    paths = {name: [f"n.xcore.{d[0]}.nsg13_lv_{d[2]}" for d in members] for name, members in found.items()}
    for ota, gates in (("ota1", {"g1p", "g1n"}), ("ota2", {"g2p", "g2n"})):
        paths[f"{ota}_inputs"] = [f"n.xcore.{d[0]}.nsg13_lv_{d[2]}" for d in inputs if d[1][1] in gates]
    return paths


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
    work = Path(told["SIGNOFF_DIR"])
    header, netlist = str(Path(told["SIGNOFF_HEADER"]).resolve()), str(Path(told["SIGNOFF_NETLIST"]).resolve())
    try:
        peaks = pulse.peak_currents(work, header, netlist, devices)
    except pulse.BenchError as error:
        fail(str(error))
    devices, moved = opened(devices)
    for cut, count in moved.items():
        if count == 0:
            fail(f"the cut {cut} moved no transistor terminal: the core's nets are not as this bench expects")
    print("cuts: " + ", ".join(f"{cut} {count}" for cut, count in moved.items()))
    extra = ["g1p", "g1n", "o1p", "o1n", "g2p", "g2n", "o2p", "o2n", "vblr", "vblo"] + PROBED
    nets = {w.lower() for words in devices for w in words[1:] if "=" not in w}
    for net in extra:
        if net not in nets:
            fail(f"the core has no net {net}")

    core = [f"* vouqa_core with its loops cut, written by benches/stability.py",
            ".subckt vouqa_core_open " + " ".join(ports + extra)]
    core += [" ".join(words) for words in devices]
    core.append(".ends vouqa_core_open")
    lists = ["* headroom classes, written by benches/stability.py", ".control"]
    for name, paths in classes(devices).items():
        lists.append(f"set {name} = ( {' '.join(paths)} )" if name.startswith("ota")
                     else f"set headroom_{name} = ( {' '.join(paths)} )")
    lists.append(".endc")
    (work / "core_open.spice").write_text("\n".join(core) + "\n")
    (work / "headroom_devices.inc").write_text("\n".join(lists) + "\n")
    try:
        cut_outputs = {"ota1": ("o1p", "o1n"), "ota2": ("o2p", "o2n")}
        (work / "pulse_force.inc").write_text(pulse.force_steps(pulse.current_sums(devices, cut_outputs, flat=True)))
    except pulse.BenchError as error:
        fail(str(error))
    deck = DECK.read_text().splitlines()
    includes = [f".include {Path(told['SIGNOFF_HEADER']).resolve()}", f".include {Path(told['SIGNOFF_NETLIST']).resolve()}",
                ".include core_open.spice", ".include headroom_devices.inc", ".include pulse_peaks.inc"]
    (work / "run.sp").write_text("\n".join(deck[:1] + includes + deck[1:]) + "\n")
    status = subprocess.run(["ngspice", "-b", "run.sp", "-o", "run.log"], cwd=work, stdin=subprocess.DEVNULL,
                            stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT,
                            env=dict(os.environ, OMP_NUM_THREADS="1")).returncode
    log_path = work / "run.log"
    if not log_path.is_file():
        fail(f"ngspice wrote no log (exit status {status})")
    log = log_path.read_text(errors="replace").splitlines()
    marker = next((index for index, line in enumerate(log) if line.startswith("marker: pulse-state headroom")),
                  len(log))
    problems = [line.strip() for line in log[:marker] if FAILED_RUN.search(line)]
    pulse_problems = [line.strip() for line in log[marker:] if FAILED_RUN.search(line)]
    figures = {}
    for line in log:
        if FIGURE.match(line):
            print(line.strip())
            name, value = (part.strip() for part in line.split("=", 1))
            figures[name] = value
    if problems or (status != 0 and not pulse_problems):
        fail(f"ngspice exit status {status}: {problems[0][:160] if problems else 'no message'} (see {log_path})")
    if pulse_problems:
        print(f"no headroom figures, a pulse state was not reached: {pulse_problems[-1][:200]}")
    derived(figures, peaks, headroom=not pulse_problems)


def derived(figures, peaks, headroom=True):
    """Figures made from the deck's: each class's worse headroom of the two states, OTA1's loop
    gain T at 100 kHz, and each OTA's branch current over its peak output current."""
    try:
        values = {name: float(value) for name, value in figures.items()}
        for ota in ("ota1", "ota2"):
            print(f"{ota}_peak_ua = {peaks[f'{ota}_peak_ua']:.3f}")
            print(f"{ota}_branch_ratio = {values[f'{ota}_branch_ua'] / peaks[f'{ota}_peak_ua']:.4f}")
        print(f"ota1_loop_gain = {10 ** (values['ota1_dm_gain_100khz_db'] / 20):.4f}")
        for name in ["input", "ncascode", "pcascode", "psource", "tail"] if headroom else []:
            worst = min(values[f"{name}_headroom_between_mv"], values[f"{name}_headroom_pulse_mv"])
            print(f"{name}_headroom_mv = {worst:.3f}")
    except (KeyError, ValueError) as error:
        fail(f"the deck printed no usable figure {error}")


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""Peak OTA output currents in a DAC pulse, and the noise and psrr benches that force them as a quasi-static pulse state."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from netlist import MOS, NetlistError, block_name, core_devices

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
from extract import FAILED_RUN  # noqa: E402  the ngspice log lines that void a run, as in the model's block runs

OUTPUTS = {"ota1": ("x1p", "x1n"), "ota2": ("zp", "zn")}
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
SETTLED = 0.001


class BenchError(Exception):
    pass


def device_path(name, model, flat=False):
    """ngspice's path of the PSP instance inside a core transistor of the bench's xcore; flat for a
    core written out flat (the stability bench's), where the schematic's names stay as they are."""
    return f"n.xcore.{name if flat else block_name(name)}.n{model}"


def transistors(devices):
    for words in devices:
        if len(words) > 5 and words[5].lower() in MOS:
            yield words[0], [net.lower() for net in words[1:5]], words[5].lower()


def output_terms(devices, nets, flat=False):
    """(device path, weight) pairs whose weighted drain currents add up to the OTA's differential
    output current: half of what it drives into nets[0] less what it drives into nets[1].
    PSP reports ids as the device conducts, whichever end the netlist calls its drain, and every
    device on an OTA output has its other end towards its own rail, so a PMOS's current always
    enters the output and an NMOS's always leaves it."""
    terms = []
    for name, (drain, _, source, _), model in transistors(devices):
        into = 1 if MOS[model] == "pmos" else -1
        for side, net in zip((1, -1), nets):
            if net in (drain, source):
                terms.append((device_path(name, model, flat), 0.5 * side * into))
    return terms


def current_sums(devices, outputs=None, flat=False):
    """ngspice expressions of each OTA's differential output current from its devices' drain currents."""
    sums = {}
    for ota, nets in (outputs or OUTPUTS).items():
        terms = output_terms(devices, nets, flat)
        if {weight > 0 for _, weight in terms} != {True, False}:
            raise BenchError(f"no transistor drives both of {ota}'s outputs {nets[0]} and {nets[1]}")
        parts = [f"{'-' if weight < 0 else '+'} {abs(weight):g} * @{path}[ids]" for path, weight in terms]
        sums[ota] = (" ".join(parts).lstrip("+ "), [f"@{path}[ids]" for path, _ in terms])
    return sums


def force_steps(sums, steps=2):
    """Control lines that bring OTA2's output current to ota2_target by secant steps on Iota2. At DC
    R_leak joins z to the summing nodes, so OTA2 also feeds R_leak the current that its steered
    inputs draw, and Iota2 alone would count that current twice. OTA2's current rises at least as
    fast as Iota2, so a flatter secant is replaced by a unit slope, and every step is bounded to
    three times the target. OTA1 has no DC path at its outputs but Iota1, so its current read from
    the drain currents must equal Iota1's, which checks the device sums in every run. The first
    null takes every knob of the deck's lists with Iota2 at zero; the steps take only the z knob
    (zknob, zspan, zplus, zminus, ztarget), because Iota2 barely moves x1 or x2 once z is held.
    Note that x1 ends where the first null left it, so that null must keep Iota2 at zero.
    A deck may set force_start to a mirrored state's result, and the first step then goes there
    instead of halfway. Once OTA2 is within SETTLED of its target, the steps left run no null,
    because each null costs several operating points and would move OTA2 by less than that."""
    expression = sums["ota2"][0]
    z_only = ["set fullindex = ( $nullindex )", "set fullsources = ( $nullsources )",
              "set fullspans = ( $nullspans )", "set fullplus = ( $nullplus )",
              "set fullminus = ( $nullminus )", "set fulltargets = ( $nulltargets )",
              "set nullindex = ( 1 )", "set nullsources = ( $zknob )", "set nullspans = ( $zspan )",
              "set nullplus = ( $zplus )", "set nullminus = ( $zminus )", "set nulltargets = ( $ztarget )"]
    lines = ["* OTA2 held at its peak output current, written by benches/pulse.py", ".control",
             "alter iota2 dc = 0", "set nulled = 1", ".endc", ".include benches/null.ctl", ".control",
             f"let ota2_now = {expression}",
             "set force_last = 0", 'set out_last = "$&ota2_now"',
             "let force_next = 0.5 * ($ota2_target - ota2_now)",
             "if $?force_start", "  if abs($force_start) > 0", "    let force_next = $force_start", "  end", "end",
             'set force_next = "$&force_next"', "alter iota2 dc = $force_next"] + z_only + [
             ".endc", ".include benches/null.ctl"]
    for _ in range(steps):
        step = ["let slope = (ota2_now - $out_last) / ($force_next - $force_last)",
                "if slope < 0.5", "  let slope = 1", "end",
                "let step = ($ota2_target - ota2_now) / slope",
                "set force_last = $force_next", 'set out_last = "$&ota2_now"',
                "let force_next = $force_next + step",
                "let limit = 3 * abs($ota2_target)",
                "if force_next > limit", "  let force_next = limit", "end",
                "if force_next < -limit", "  let force_next = -limit", "end",
                'set force_next = "$&force_next"',
                "alter iota2 dc = $force_next", "set nullindex = ( 1 )", "set nulled = 1"]
        lines += [".control", f"let ota2_now = {expression}", "set nullindex = ( )",
                  f"if abs(ota2_now / $ota2_target - 1) > {SETTLED}"] + [f"  {line}" for line in step] + [
                  "end", ".endc", ".include benches/null.ctl"]
    lines += [".control", f"let ota1_now = {sums['ota1'][0]}", f"let ota2_now = {expression}",
              "let ota1_now_ua = 1e6 * ota1_now", "let ota2_now_ua = 1e6 * ota2_now",
              'echo "{$state}_ota1_ua = $&ota1_now_ua"', 'echo "{$state}_ota2_ua = $&ota2_now_ua"',
              "let ota1_forced = @iota1[dc]",
              "if abs(ota1_now / ota1_forced - 1) > 0.01",
              '  echo "error: the drain currents give OTA1 $&ota1_now_ua uA where the bench forces $&ota1_forced A"',
              "  set nulled = 0", "end",
              "if abs(ota2_now / $ota2_target - 1) > 0.03",
              '  echo "error: OTA2 carries $&ota2_now_ua uA in the pulse state $state, not $ota2_target A"',
              "  set nulled = 0", "end",
              "set nullindex = ( $fullindex )", "set nullsources = ( $fullsources )",
              "set nullspans = ( $fullspans )", "set nullplus = ( $fullplus )",
              "set nullminus = ( $fullminus )", "set nulltargets = ( $fulltargets )", ".endc"]
    return "\n".join(lines) + "\n"


def write_current_includes(work, devices):
    """pulse_devices.inc (what the transient saves), pulse_sums.inc (each OTA's output current
    from the saved drain currents) and pulse_force.inc (OTA2's forcing)."""
    sums = current_sums(devices)
    saves = [name for ota in sums for name in sums[ota][1]]
    lines = ["* OTA output devices, written by benches/pulse.py", ".control",
             f"set pulse_saves = ( {' '.join(saves)} )"]
    (work / "pulse_devices.inc").write_text("\n".join(lines + [".endc"]) + "\n")
    (work / "pulse_sums.inc").write_text("\n".join(["* written by benches/pulse.py", ".control"]
                                                   + [f"let {ota}_out = {sums[ota][0]}" for ota in sums]
                                                   + [".endc"]) + "\n")
    (work / "pulse_force.inc").write_text(force_steps(sums))


def run_deck(work, deck, includes, name):
    """Run a bench deck with includes after its title line; its printed figures."""
    lines = Path(deck).read_text().splitlines()
    text = lines[:1] + [f".include {include}" for include in includes] + lines[1:]
    # make noise_power scales IBIAS; the last definition of a parameter wins in ngspice
    if os.environ.get("VOUQA_BIAS_CURRENT"):
        ends = [index for index, line in enumerate(text) if line.strip().lower() == ".end"] or [len(text)]
        text.insert(ends[-1], f".param bias_current={float(os.environ['VOUQA_BIAS_CURRENT']):.6g}")
    (work / f"{name}.sp").write_text("\n".join(text) + "\n")
    status = subprocess.run(["ngspice", "-b", f"{name}.sp", "-o", f"{name}.log"], cwd=work,
                            stdin=subprocess.DEVNULL, stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT,
                            env=dict(os.environ, OMP_NUM_THREADS="1")).returncode
    log_path = work / f"{name}.log"
    if not log_path.is_file():
        raise BenchError(f"ngspice wrote no log for {name} (exit status {status})")
    log = log_path.read_text(errors="replace").splitlines()
    problems = [line.strip() for line in log if FAILED_RUN.search(line)]
    if status != 0 or problems:
        raise BenchError(f"{name}: ngspice exit status {status}: "
                         f"{problems[0][:160] if problems else 'no message'} (see {log_path})")
    figures = {}
    for line in log:
        found = FIGURE.match(line)
        if found:
            try:
                figures[found.group(1)] = float(found.group(2))
            except ValueError:
                raise BenchError(f"{name}: unreadable figure line: {line.strip()}")
    return figures


def peak_currents(work, header, netlist, devices):
    """Run the transient; write pulse_peaks.inc with the current forced in each pulse state, and
    return the transient's figures."""
    write_current_includes(work, devices)
    figures = run_deck(work, ROOT / "benches" / "peak.sp", [header, netlist, "pulse_devices.inc"], "peak")
    lines = ["* forced OTA output current in each pulse state, written by benches/pulse.py", ".control"]
    for ota in OUTPUTS:
        try:
            peak, one, zero = (figures[f"{ota}_{part}_ua"] for part in ("peak", "one", "zero"))
        except KeyError as missing:
            raise BenchError(f"the peak transient printed no {missing.args[0]}")
        if peak <= 0 or one * zero >= 0:
            raise BenchError(f"{ota}: the currents in the pulses of a one ({one:.1f} uA) and a zero "
                             f"({zero:.1f} uA) do not have opposite signs")
        lines.append(f"set {ota}_one = {1e-6 * peak if one > 0 else -1e-6 * peak:.6e}")
        lines.append(f"set {ota}_zero = {1e-6 * peak if zero > 0 else -1e-6 * peak:.6e}")
    (work / "pulse_peaks.inc").write_text("\n".join(lines + [".endc"]) + "\n")
    return figures


def environment():
    told = {}
    for name in ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"]:
        if not os.environ.get(name):
            raise BenchError(f"{name} is not set; run this from a signoff command bench")
        told[name] = os.environ[name]
    if shutil.which("ngspice") is None:
        raise BenchError("ngspice is not on the path")
    return (str(Path(told["SIGNOFF_HEADER"]).resolve()), str(Path(told["SIGNOFF_NETLIST"]).resolve()),
            Path(told["SIGNOFF_DIR"]))


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in ("noise", "psrr"):
        print("usage: pulse.py noise|psrr", file=sys.stderr)
        return 2
    bench = argv[0]
    try:
        header, netlist, work = environment()
        _, devices = core_devices(netlist)
        figures = peak_currents(work, header, netlist, devices)
        for ota in OUTPUTS:
            print(f"{ota}_peak_ua = {figures[f'{ota}_peak_ua']:.3f}")
        includes = [header, netlist, "pulse_peaks.inc"]
        for name, value in run_deck(work, ROOT / "benches" / f"{bench}.sp", includes, "run").items():
            print(f"{name} = {value:.6g}")
        if bench == "noise":
            import noise_split
            status = noise_split.main(["--netlist", netlist, str(work / "noise_between.raw"),
                                       str(work / "noise_one.raw"), str(work / "noise_zero.raw")])
            if status:
                return status
    except (OSError, NetlistError, BenchError) as error:
        print(f"error: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

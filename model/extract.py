#!/usr/bin/env python3
"""Block runs at the sign-off corner that give the real-number model its parameters."""

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
BLOCKS = ROOT / "model" / "blocks"
WORKERS = 2

# deck: decks whose results it needs first
NEEDS = {
    "loop": [],
    "ota": [],
    "noise": [],
    "gmc": ["ota"],
    "latch": ["ota"],
    "rc": ["ota"],
    "dac": ["ota", "gmc"],
}

# values each deck must print
PRINTED = {
    "loop": ["period"],
    "ota": ["x1_cm", "y_cm", "z_cm", "x2_cm", "s1_cm", "s2_cm", "ota1_null", "ota2_null"],
    "noise": ["x1_op", "x2_op"],
    "gmc": ["gmc_null"],
    "latch": ["rising_threshold", "falling_threshold", "resolution", "span", "missed_preconditions",
              "sampling_delay"],
    "rc": [],
    "dac": ["free_null", "half_period"],
}

LEVELS = ["x1_cm", "y_cm", "z_cm", "x2_cm", "s1_cm", "s2_cm"]

FAILED_RUN = re.compile(
    r"^\s*(error|fatal)\b|\berror:|timestep too small|simulation\(s\) aborted|no such (vector|variable|plot)"
    r"|could not find|cannot open|unable to open|undefined parameter|unknown subckt|too (few|many) parameters",
    re.IGNORECASE)
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$", re.MULTILINE)

# sanity ranges, wide enough for every corner and for resizing; they catch
# units, signs and broken runs, and are never used as values
RANGES = {
    "r_in": (2e3, 12e3), "c_in": (3e-12, 40e-12), "r_fb": (2e3, 12e3), "r_g": (50e3, 3e6),
    "c_1": (8e-12, 80e-12), "r_lp": (1e3, 30e3), "c_lp": (3e-12, 60e-12), "r_fbc": (3e3, 50e3),
    "c_c": (2e-12, 40e-12), "r_leak": (2e3, 40e3), "r_dummy_in": (4e3, 80e3),
    "r_dummy_out": (4e3, 80e3), "c_dummy_out": (0.5e-12, 20e-12),
    "gm_1": (0.5e-3, 10e-3), "gm_2": (0.1e-3, 5e-3), "g_o1": (1e-8, 2e-4), "g_o2": (1e-8, 2e-4),
    "c_s1": (30e-15, 5e-12), "c_s2": (10e-15, 3e-12), "c_x1": (30e-15, 5e-12), "c_z": (10e-15, 3e-12),
    "gm_1_delay": (0, 3e-9), "gm_2_delay": (0, 3e-9),
    "x1_swing": (0.08, 0.75), "z_swing": (0.08, 0.75), "x2_swing": (0.08, 0.75),
    "c_g": (0.5e-12, 20e-12), "g_g": (1e-9, 1e-4), "gmc_rest_current": (-50e-6, 50e-6),
    "zdac_step": (-0.6, -0.02),
    "latch_offset": (-0.015, 0.015), "latch_hysteresis": (-0.002, 0.01),
    "dac_one": (0.5, 1.2), "dac_zero": (-1.2, -0.5),
    "loop_delay": (-3e-9, 3e-9), "dac_spread": (0, 0.02),
    "noise_density": (1e-9, 1e-6),
    "x1_cm": (0.2, 1.1), "y_cm": (0.2, 1.1), "z_cm": (0.2, 1.1), "x2_cm": (0.2, 1.1),
}
CURVE_ENDS = {"ota1_curve": (20e-6, 5e-3), "ota2_curve": (5e-6, 3e-3),
              "gma_curve": (5e-6, 3e-3), "gmb_curve": (5e-6, 3e-3)}


class ExtractionError(Exception):
    pass


def fail(message):
    raise ExtractionError(message)


def environment():
    told = {}
    for name in ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP",
                 "SPICE_USERINIT_DIR"]:
        if not os.environ.get(name):
            fail(f"{name} is not set; run this from a signoff command bench")
        told[name] = os.environ[name]
    for name in ["SIGNOFF_HEADER", "SIGNOFF_NETLIST"]:
        if not Path(told[name]).is_file():
            fail(f"{name} names a missing file: {told[name]}")
    if shutil.which("ngspice") is None:
        fail("ngspice is not on the path")
    return told


# running the decks

def network(told):
    """The RC network of both paths, for the rc deck, the ota deck's reference copy and the dac deck's load.

    Where the core is simulated from its extracted layout, the netlist holds it flat, without
    vouqa_rc, so the network comes from the core's schematic: the model's R and C values are
    then the drawn units, and the extracted wiring capacitance stays with the OTAs in the ota
    deck, which takes the reference network's currents off the core's."""
    netlist = Path(told["SIGNOFF_NETLIST"]).read_text(errors="replace")
    if re.search(r"^\.subckt\s+vouqa_rc\b", netlist, re.M | re.I):
        return "* vouqa_rc is in cells.spice\n"
    schematic = (ROOT / "cells" / "vouqa_core.spice").read_text()
    found = re.search(r"^\.subckt\s+vouqa_rc\b.*?^\.ends\b[^\n]*\n", schematic, re.M | re.S | re.I)
    if not found:
        fail("cells/vouqa_core.spice holds no vouqa_rc subcircuit")
    return "* vouqa_rc from the core's schematic (cells/vouqa_core.spice)\n" + found.group(0)


def start(deck, folder, told, levels, gear=False):
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(BLOCKS / f"{deck}.sp", folder / f"{deck}.sp")
    (folder / "header.spice").symlink_to(Path(told["SIGNOFF_HEADER"]).resolve())
    (folder / "cells.spice").symlink_to(Path(told["SIGNOFF_NETLIST"]).resolve())
    (folder / "network.spice").write_text(network(told))
    options = ".option method=gear reltol=1e-4\n" if gear else ""
    (folder / "levels.inc").write_text(options + "".join(f".param {name}={value!r}\n" for name, value in levels.items()))
    output = open(folder / "ngspice.out", "w")
    process = subprocess.Popen(["ngspice", "-b", f"{deck}.sp", "-o", f"{deck}.log"], cwd=folder,
                               stdout=output, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                               env=dict(os.environ, OMP_NUM_THREADS="1"))
    output.close()
    return process


def finish(deck, folder, status):
    log_path = folder / f"{deck}.log"
    if not log_path.is_file():
        fail(f"{deck}: ngspice wrote no log (exit status {status}), see {folder / 'ngspice.out'}")
    log = log_path.read_text(errors="replace")
    if status != 0:
        fail(f"{deck}: ngspice exited with status {status}, see {log_path}")
    problems = [line.strip() for line in log.splitlines() if FAILED_RUN.search(line)]
    if problems:
        fail(f"{deck}: {problems[0][:160]} (see {log_path})")
    printed = dict(VALUE.findall(log))
    values = {}
    for name in PRINTED[deck]:
        if name not in printed:
            fail(f"{deck}: the run printed no value for {name} (see {log_path})")
        try:
            values[name] = float(printed[name])
        except ValueError:
            fail(f"{deck}: {name} = {printed[name]!r} is not a number (see {log_path})")
        if not math.isfinite(values[name]):
            fail(f"{deck}: {name} is not finite (see {log_path})")
    return values


def stopped_on_time_step(deck, folder):
    log = folder / f"{deck}.log"
    return log.is_file() and "timestep too small" in log.read_text(errors="replace").lower()


def run_decks(told, work):
    results, levels, running, usage, geared = {}, {}, {}, {}, set()
    waiting = list(NEEDS)
    try:
        while waiting or running:
            for deck in list(waiting):
                if len(running) < WORKERS and all(need in results for need in NEEDS[deck]):
                    process = start(deck, work / deck, told, levels)
                    running[process.pid] = (deck, process)
                    waiting.remove(deck)
            if not running:
                fail(f"decks {waiting} wait for results that no run gives")
            pid, status, resources = os.wait4(-1, 0)
            if pid not in running:
                continue
            deck, process = running.pop(pid)
            process.returncode = os.waitstatus_to_exitcode(status)
            usage[deck] = usage.get(deck, 0) + resources.ru_utime + resources.ru_stime

            # the kit's models stop a transient now and then on a time step; such a deck runs once more with gear
            if deck not in geared and stopped_on_time_step(deck, work / deck):
                geared.add(deck)
                process = start(deck, work / deck, told, levels, gear=True)
                running[process.pid] = (deck, process)
                continue
            results[deck] = finish(deck, work / deck, process.returncode)
            if deck == "ota":
                levels.update({name: results["ota"][name] for name in LEVELS})
            if deck == "gmc":
                levels["gmc_null"] = results["gmc"]["gmc_null"]
    finally:
        for deck, process in running.values():
            process.kill()
            process.wait()
    with open(work / "cpu.txt", "w") as record:
        for deck, seconds in usage.items():
            record.write(f"{deck} {seconds:.1f} s{' (twice, the second with gear)' if deck in geared else ''}\n")
        record.write(f"total {sum(usage.values()):.1f} s\n")
    return results


# reading results

def table(path, columns):
    if not path.is_file():
        fail(f"missing result file {path}")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        fail(f"unreadable result file {path}: {error}")
    if data.shape[1] != columns or data.shape[0] < 2 or not np.all(np.isfinite(data)):
        fail(f"result file {path} has {data.shape[1]} columns and {data.shape[0]} rows, or values that are not finite")
    return data


def complex_at(data, frequency, column):
    rows = np.flatnonzero(np.isclose(data[:, 0], frequency, rtol=1e-6))
    if len(rows) != 1:
        fail(f"no AC point at {frequency:g} Hz")
    row = data[rows[0]]
    return complex(row[column], row[column + 1])


def sweep_point(data, x, column=1):
    rows = np.flatnonzero(np.isclose(data[:, 0], x, atol=1e-9))
    if len(rows) != 1:
        fail(f"no sweep point at {x:g}")
    return data[rows[0], column]


def swing(low, high, step, name):
    """Output level where gm / g_o has fallen to a tenth of its value at zero, the nearer side.

    low and high hold (output, delivered current) at the input null and 1 mV above it."""
    output = low[:, 0]
    if not np.allclose(output, high[:, 0]):
        fail(f"{name}: the two output sweeps have different points")
    gm = (high[:, 1] - low[:, 1]) / step
    conductance = -np.gradient(low[:, 1], output)
    gain = gm / conductance
    middle = int(np.argmin(np.abs(output)))
    if abs(output[middle]) > 1e-9 or not gain[middle] > 0:
        fail(f"{name}: no positive gain at zero output")
    limit = gain[middle] / 10
    sides = []
    for direction in (1, -1):
        index = middle
        while 0 <= index + direction < len(output) and gain[index + direction] > limit:
            index += direction
        if not 0 <= index + direction < len(output):
            fail(f"{name}: the gain stays above a tenth of its value at zero over the whole sweep")
        outer = index + direction
        fraction = (gain[index] - limit) / (gain[index] - gain[outer])
        sides.append(abs(output[index] + fraction * (output[outer] - output[index])))
    return min(sides)


# parameters by block

def rc_parameters(folder):
    parameters = {}
    omega = 2 * math.pi * 1e6
    inp = table(folder / "rc_inp.txt", 3)
    parameters["r_in"] = 1 / complex_at(inp, 1, 1).real
    cin = table(folder / "rc_cin.txt", 5)
    parameters["c_in"] = (complex_at(cin, 1e6, 1) / complex_at(cin, 1e6, 3)).imag / omega
    dacn = table(folder / "rc_dacn.txt", 5)
    parameters["r_fb"] = 1 / complex_at(dacn, 1, 1).real
    x2n = table(folder / "rc_x2n.txt", 3)
    parameters["r_g"] = 1 / complex_at(x2n, 1, 1).real
    s1p = table(folder / "rc_s1p.txt", 3)
    parameters["c_1"] = complex_at(s1p, 1e6, 1).imag / omega
    x1p = table(folder / "rc_x1p.txt", 3)
    parameters["r_lp"] = 1 / complex_at(x1p, 1, 1).real
    yp = table(folder / "rc_yp.txt", 3)
    parameters["c_lp"] = complex_at(yp, 1e6, 1).imag / omega
    parameters["r_fbc"] = 1 / complex_at(dacn, 1, 3).real
    s2p = table(folder / "rc_s2p.txt", 9)
    parameters["c_c"] = complex_at(s2p, 1e6, 1).imag / omega
    parameters["r_leak"] = 1 / complex_at(s2p, 1, 1).real
    # the dummy input legs end on VSS: what S2P draws beyond R_leak, R_fbc and S2N
    dummy = sum(sign * complex_at(s2p, 1, column).real for sign, column in ((1, 5), (-1, 1), (-1, 3), (-1, 7)))
    parameters["r_dummy_in"] = 1 / dummy
    leg = 1 / complex_at(table(folder / "rc_zp.txt", 3), 1e6, 1)
    parameters["r_dummy_out"] = leg.real
    parameters["c_dummy_out"] = -1 / (omega * leg.imag)
    return parameters


def ota_parameters(folder, printed):
    parameters, curves = {}, {}
    curve = table(folder / "ota_curves.txt", 3)
    curves["ota1_curve"] = curve[:, [0, 1]]
    curves["ota2_curve"] = curve[:, [0, 2]]

    # input drive: delivered currents and the input node currents
    inputs = table(folder / "ota_input_ac.txt", 9)
    for index, (gm, delay, node, node_cap) in enumerate([("gm_1", "gm_1_delay", 5, "c_s1"),
                                                         ("gm_2", "gm_2_delay", 7, "c_s2")]):
        column = 1 + 2 * index
        parameters[gm] = complex_at(inputs, 10, column).real
        # excess phase of the transconductance at 10 MHz, as a delay
        high = complex_at(inputs, 10e6, column)
        parameters[delay] = -math.atan2(high.imag, high.real) / (2 * math.pi * 10e6)
        parameters[node_cap] = complex_at(inputs, 1e6, node).imag / (2 * math.pi * 1e6 * 0.5)

    # output drive
    outputs = table(folder / "ota_output_ac.txt", 9)
    for index, (conductance, node_cap) in enumerate([("g_o1", "c_x1"), ("g_o2", "c_z")]):
        parameters[conductance] = -complex_at(outputs, 10, 1 + 2 * index).real
        parameters[node_cap] = -complex_at(outputs, 1e6, 5 + 2 * index).imag / (2 * math.pi * 1e6 * 0.5)

    low = table(folder / "ota_output_0.txt", 3)
    high = table(folder / "ota_output_0.001.txt", 3)
    parameters["x1_swing"] = swing(low[:, [0, 1]], high[:, [0, 1]], 1e-3, "x1_swing")
    parameters["z_swing"] = swing(low[:, [0, 2]], high[:, [0, 2]], 1e-3, "z_swing")

    for name in ["x1_cm", "y_cm", "z_cm", "x2_cm"]:
        parameters[name] = printed[name]
    return parameters, curves


def gmc_parameters(folder):
    parameters, curves = {}, {}
    gma = table(folder / "gma_curve.txt", 2)
    gmb = table(folder / "gmb_curve.txt", 2)

    # Both pair curves are taken about the current with both inputs at rest, so a
    # model that adds the two curves does not count that current twice.
    rest = sweep_point(gma, 0)
    if not math.isclose(rest, sweep_point(gmb, 0), rel_tol=0.02, abs_tol=20e-9):
        fail("gm-C: the two sweeps disagree on the current at rest")
    parameters["gmc_rest_current"] = rest
    curves["gma_curve"] = np.column_stack([gma[:, 0], gma[:, 1] - rest])
    curves["gmb_curve"] = np.column_stack([gmb[:, 0], gmb[:, 1] - rest])

    output = table(folder / "gmc_output_ac.txt", 5)
    parameters["c_g"] = -complex_at(output, 1e6, 3).imag / (2 * math.pi * 1e6 * 0.5)
    parameters["g_g"] = -complex_at(output, 10, 1).real
    parameters["x2_swing"] = swing(table(folder / "gmc_output_0.txt", 2),
                                   table(folder / "gmc_output_0.001.txt", 2), 1e-3, "x2_swing")
    return parameters, curves


def latch_parameters(printed):
    if printed["missed_preconditions"] != 0:
        fail("latch: a preconditioning decision came out wrong, so the thresholds are not those after a zero and a one")
    edge = printed["span"] - 2 * printed["resolution"]
    for name in ["rising_threshold", "falling_threshold"]:
        if abs(printed[name]) > edge:
            fail(f"latch: the {name.split('_')[0]} threshold ({printed[name]:g} V) lies at the end of the search span")
    return {"latch_offset": (printed["rising_threshold"] + printed["falling_threshold"]) / 2,
            "latch_hysteresis": printed["rising_threshold"] - printed["falling_threshold"]}


def dac_parameters(folder, printed, r_fb):
    data = table(folder / "dac_tran.txt", 3)
    time, x2, feedback = data[:, 0], data[:, 1], data[:, 2]
    half = printed["half_period"]
    period = 2 * half

    # decisions of the deck's Q pattern; pulse n fills [nT + T/2, (n+1)T]
    pattern = [1, 0, 0, 1, 1, 0, 1, 0]
    if time[-1] < (len(pattern) + 0.25) * period:
        fail("dac: the transient ends before the last pulse window")
    levels = {1: [], 0: []}
    for cycle, decision in enumerate(pattern):
        start, stop = cycle * period + half / 2, (cycle + 1) * period + half / 2
        inside = (time > start) & (time < stop)
        points = np.concatenate([[start], time[inside], [stop]])
        current = np.interp(points, time, feedback)
        charge = np.sum(np.diff(points) * (current[1:] + current[:-1]) / 2)
        levels[decision].append(charge * r_fb / half)
    parameters = {"dac_one": float(np.mean(levels[1])), "dac_zero": float(np.mean(levels[0]))}

    # first pulse, after a one, meets x2 at its null
    before = float(np.interp(half - 0.1e-9, time, x2))
    after = float(np.interp(period + half - 0.1e-9, time, x2))
    if abs(before) > 0.005:
        fail(f"dac: x2 is at {before:g} V before the first pulse, not near zero")
    parameters["zdac_step"] = after - before
    return parameters


def crossings(time, values, level):
    """Times at which values rise through level, linear between points."""
    above = values >= level
    index = np.flatnonzero(~above[:-1] & above[1:])
    return time[index] + (level - values[index]) * (time[index + 1] - time[index]) / (values[index + 1] - values[index])


def pulse_timing(time, clock, difference, vdd, period, skip):
    """Centroid delay and area spread of the RZ pulses of a closed-loop run.

    The pulse of the decision at rising edge n should fill the clock's low half, so its centroid
    belongs 3T/4 after that edge; each pulse is read from T/4 after its edge to T/4 after the next.
    The spread is the rms of each pulse's area about the mean of its bit, over that mean."""
    edges = crossings(time, clock, vdd / 2)
    if len(edges) < skip + 8:
        fail(f"loop: {len(edges)} clock edges, too few to read pulses after {skip}")
    if np.any(np.abs(np.diff(edges) - period) > 0.01 * period):
        fail("loop: the clock edges are not one period apart")
    areas, delays = [], []
    for start, stop in zip(edges[skip:-1] + period / 4, edges[skip + 1:] + period / 4):
        if stop > time[-1]:
            break
        inside = (time > start) & (time < stop)
        points = np.concatenate([[start], time[inside], [stop]])
        values = np.interp(points, time, difference)
        area = np.sum(np.diff(points) * (values[1:] + values[:-1]) / 2)
        moment = np.sum(np.diff(points) * (values[1:] * points[1:] + values[:-1] * points[:-1]) / 2)
        areas.append(area)
        delays.append(moment / area - (start - period / 4 + 0.75 * period))
    areas = np.array(areas)
    size = np.abs(areas)
    if len(areas) < 8 or np.any(size < 0.5 * np.median(size)):
        fail("loop: a pulse is missing or the read window holds too few pulses")
    spreads = []
    for sign in (1, -1):
        chosen = size[np.sign(areas) == sign]
        if len(chosen) < 3:
            fail("loop: fewer than three pulses of one sign, so its spread is not read")
        spreads.append((np.std(chosen) / np.mean(chosen)) ** 2)
    return float(np.mean(delays)), float(np.sqrt(np.mean(spreads)))


LOOP_SKIP = 96


def loop_parameters(folder, printed, sampling_delay, vdd):
    data = table(folder / "loop_tran.txt", 6)
    time, clock = data[:, 0], data[:, 1]
    period = printed["period"]
    dac_delay, dac_spread = pulse_timing(time, clock, data[:, 2] - data[:, 3], vdd, period, LOOP_SKIP)
    zdac_delay, zdac_spread = pulse_timing(time, clock, data[:, 4] - data[:, 5], vdd, period, LOOP_SKIP)

    # Both DACs share their drivers; the model moves them together by the feedback DAC's lag behind
    # the latch's sampling instant, and the zero DAC's figures go to the reader's file.
    return {"loop_delay": dac_delay - sampling_delay, "dac_spread": dac_spread,
            "dac_pulse_delay": dac_delay, "zdac_pulse_delay": zdac_delay, "zdac_spread": zdac_spread,
            "sampling_delay": sampling_delay}


def noise_parameters(folder):
    spectrum = table(folder / "noise_spectrum.txt", 2)
    frequency, density = spectrum[:, 0], spectrum[:, 1]
    decades = math.log10(frequency[-1] / frequency[0])
    if not (math.isclose(frequency[0], 10e3, rel_tol=1e-6) and math.isclose(frequency[-1], 1e6, rel_tol=1e-6)):
        fail("noise: the spectrum does not run from 10 kHz to 1 MHz")
    if (len(frequency) - 1) / decades < 199.5 or np.any(np.diff(frequency) <= 0):
        fail("noise: the spectrum has fewer than 200 points a decade")
    power = density ** 2
    rms = math.sqrt(np.sum(np.diff(frequency) * (power[1:] + power[:-1]) / 2))
    return {"noise_density": rms / math.sqrt(frequency[-1] - frequency[0])}


# output

ORDER = ["r_in", "c_in", "r_fb", "r_g", "c_1", "r_lp", "c_lp", "r_fbc", "c_c", "r_leak",
         "r_dummy_in", "r_dummy_out", "c_dummy_out",
         "gm_1", "gm_2", "ota1_curve", "ota2_curve", "g_o1", "g_o2", "c_s1", "c_s2", "c_x1", "c_z",
         "x1_swing", "z_swing",
         "gma_curve", "gmb_curve", "gmc_rest_current", "c_g", "g_g", "zdac_step", "x2_swing",
         "latch_offset", "latch_hysteresis", "dac_one", "dac_zero", "loop_delay", "dac_spread", "noise_density",
         "x1_cm", "y_cm", "z_cm", "x2_cm"]

# Written beside the parameter file for the reader: the OTAs' excess phase as a delay, under a degree
# at 10 MHz, so the model leaves it out, and the pulse and sampling delays that loop_delay is made of.
EXTRA = ["gm_1_delay", "gm_2_delay", "dac_pulse_delay", "zdac_pulse_delay", "zdac_spread", "sampling_delay"]


def check(parameters, curves):
    for name, (low, high) in RANGES.items():
        value = parameters.get(name)
        if value is None or not math.isfinite(value):
            fail(f"{name} was not measured")
        if not low <= value <= high:
            fail(f"{name} = {value:.4g} lies outside its sanity range {low:g} to {high:g}")
    for name, (low, high) in CURVE_ENDS.items():
        x, y = curves[name][:, 0], curves[name][:, 1]
        if np.any(np.diff(x) <= 0) or not np.all(np.isfinite(y)):
            fail(f"{name}: the sweep is not ascending or holds values that are not finite")
        if np.any(np.diff(y) <= 0):
            fail(f"{name}: the delivered current does not rise with the input everywhere")
        if not (low <= y[-1] <= high and low <= -y[0] <= high):
            fail(f"{name}: end currents {y[0]:.3g} and {y[-1]:.3g} A lie outside {low:g} to {high:g} A")
    if len(curves["ota1_curve"]) < 41 or len(curves["ota2_curve"]) < 41:
        fail("the OTA curves have fewer than 41 points")


def write(path, names, parameters, curves):
    lines = []
    for name in names:
        if name in curves:
            lines += [f"{name} {round(x, 9):.7g} {y:.7g}" for x, y in curves[name]]
        else:
            lines.append(f"{name} {parameters[name]:.7g}")
    path.write_text("\n".join(lines) + "\n")


def main():
    if len(sys.argv) != 2:
        fail("usage: python3 model/extract.py OUT_FILE")
    told = environment()
    work = Path(told["SIGNOFF_DIR"]) / "blocks"
    work.mkdir(parents=True, exist_ok=True)
    printed = run_decks(told, work)

    parameters, curves = {}, {}
    parameters.update(rc_parameters(work / "rc"))
    values, shapes = ota_parameters(work / "ota", printed["ota"])
    parameters.update(values)
    curves.update(shapes)
    values, shapes = gmc_parameters(work / "gmc")
    parameters.update(values)
    curves.update(shapes)
    parameters.update(latch_parameters(printed["latch"]))
    parameters.update(dac_parameters(work / "dac", printed["dac"], parameters["r_fb"]))
    parameters.update(noise_parameters(work / "noise"))
    parameters.update(loop_parameters(work / "loop", printed["loop"], printed["latch"]["sampling_delay"],
                                      float(told["SIGNOFF_VDD"])))

    check(parameters, curves)
    write(Path(sys.argv[1]), ORDER, parameters, curves)
    write(work / "extra.txt", EXTRA, parameters, curves)


if __name__ == "__main__":
    try:
        main()
    except ExtractionError as error:
        print(f"extract: {error}", file=sys.stderr)
        sys.exit(1)

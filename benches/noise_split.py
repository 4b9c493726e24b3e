#!/usr/bin/env python3
"""Input-referred noise from the .noise spectra, integrated by us, and each block's share of it,
for one frozen state or as the duty-weighted mean of the DAC's three states."""
import argparse
import os
import re
import sys

import numpy as np

from netlist import NetlistError, block_name, core_devices, matches

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# first match wins; the path is the device's instance path without its type letter. The extracted
# core's devices are numbered anew, so they are named after the schematic device they match
# (flat_core_blocks); "layout" holds what no schematic device stands for: shorted dummy bars and
# capacitors, and the extractor's ties of floating pieces
BLOCKS = [
    ("input", r"xcore\.xrc\.x(rin|rfb[pn]|rg|cin|c1)"),
    ("rlp", r"xcore\.xrc\.x(rlp|clp)"),
    ("ota2", r"xcore\.xrc\.x(rfbc|rlk|rd|cc|cd)|xcore\.xota2\."),
    ("ota1", r"xcore\.xota1\."),
    ("bias", r"xcore\.xbias\."),
    ("gmc", r"xgmc\."),
    ("dac", r"xdac\."),
    ("latch", r"xlatch\."),
    ("layout", r"xcore\.rfloat\d+$"),
]

# the device noise must add up to ngspice's output spectrum within this
SUM_TOLERANCE = 0.01

# share of each clock period that the DAC spends in each state: the RZ pulse fills half of it,
# and a one and a zero are equally likely over a long record
STATES = [("between", 0.5), ("one", 0.25), ("zero", 0.25)]


class MeasureError(Exception):
    pass


def read_spectra(path):
    """Vectors of an ngspice ASCII raw file. Noise parts have spaces in their names, so the
    variable lines are split on tabs."""
    try:
        with open(path) as handle:
            lines = handle.read().split("\n")
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}")
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        first = lines.index("Variables:") + 1
        names = [lines[first + index].split("\t")[2] for index in range(count)]
        values = lines[lines.index("Values:", first) + 1:]
        numbers = [float(line.split("\t")[-1]) for line in values if line.strip()]
    except (StopIteration, ValueError, IndexError):
        raise MeasureError(f"{path} is not an ngspice ASCII raw file")
    if count < 1 or points < 2 or len(numbers) != count * points:
        raise MeasureError(f"{path} holds {len(numbers)} values, not {count} vectors of {points} points")
    table = np.array(numbers).reshape(points, count)
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path} holds a value that is not finite")
    spectra = {}
    for name, column in zip(names, table.T):
        spectra.setdefault(name, column)
    for needed in ("frequency", "inoise_spectrum", "onoise_spectrum"):
        if needed not in spectra:
            raise MeasureError(f"{path} has no {needed} vector")
    if np.any(np.diff(spectra["frequency"]) <= 0):
        raise MeasureError(f"{path} has no rising frequency scale")
    return spectra


def band_rms(frequency, density):
    """Trapezoid over the power density, which is exact enough on a fine grid whatever the slope."""
    power = density ** 2
    return float(np.sqrt(np.sum(0.5 * (power[1:] + power[:-1]) * np.diff(frequency))))


def device_totals(names):
    """ngspice lists each device's total and its parts (name_flicker, nr1_body); keep the totals."""
    devices = sorted(name[len("onoise_"):] for name in names
                     if name.startswith("onoise_") and name != "onoise_spectrum")
    present = set(devices)
    totals = []
    for device in devices:
        parts = device.split("_")
        if any("_".join(parts[:cut]) in present for cut in range(1, len(parts))):
            continue
        totals.append(device)
    return totals


def block_of(device, flat_core=None):
    path = device.split(".", 1)[1] if re.match(r"^[a-z]\.", device) else device
    for block, pattern in BLOCKS:
        if re.match(pattern, path):
            return block
    instance = re.match(r"xcore\.([^.]+)\.", path)
    if flat_core and instance and instance.group(1) in flat_core:
        return flat_core[instance.group(1)]
    raise MeasureError(f"noise source {device} belongs to no block")


def flat_core_blocks(cells):
    """Block of each device of a flat (extracted) core in the netlist file cells, through the
    schematic device it matches; None where the core there is the schematic."""
    try:
        ports, extracted = core_devices(cells)
        if any(words[0].startswith(("xota1_", "xrc_")) for words in extracted):
            return None
        _, schematic = core_devices(os.path.join(ROOT, "cells", "vouqa_core.spice"))
    except (OSError, NetlistError) as error:
        raise MeasureError(f"cannot read the core's devices: {error}")
    blocks = {}
    for name, standing_for in matches(extracted, schematic, set(ports)).items():
        found = {block_of("xcore." + block_name(device) + ".") for device in standing_for} or {"layout"}
        if len(found) != 1:
            raise MeasureError(f"extracted device {name} matches schematic devices of blocks {sorted(found)}")
        blocks[name] = found.pop()
    return blocks


def split(spectra, flat_core=None):
    """Input-referred total and each block's share in Vrms; the shares' squares add up to the total's."""
    frequency = spectra["frequency"]
    total = band_rms(frequency, spectra["inoise_spectrum"])
    if total <= 0:
        raise MeasureError("the input-referred spectrum is empty")
    gain = spectra["onoise_spectrum"] / spectra["inoise_spectrum"]

    power = {block: np.zeros_like(frequency) for block, _ in BLOCKS}
    for device in device_totals(spectra):
        power[block_of(device, flat_core)] += spectra["onoise_" + device] ** 2
    summed = sum(power.values())
    if np.any(np.abs(summed / spectra["onoise_spectrum"] ** 2 - 1) > SUM_TOLERANCE):
        raise MeasureError("the devices' noise does not add up to the output spectrum")

    shares = {block: band_rms(frequency, np.sqrt(power[block]) / gain) for block, _ in BLOCKS}
    return total, shares


def weighted(states):
    """Duty-weighted mean of each state's noise power: states maps a state of STATES to its
    (total, shares); returns the mean total and shares in Vrms."""
    if set(states) != {name for name, _ in STATES}:
        raise MeasureError(f"the weighting needs the states {[name for name, _ in STATES]}, not {sorted(states)}")
    total = np.sqrt(sum(weight * states[name][0] ** 2 for name, weight in STATES))
    shares = {block: float(np.sqrt(sum(weight * states[name][1][block] ** 2 for name, weight in STATES)))
              for block, _ in BLOCKS}
    return float(total), shares


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spectra", nargs="+", help="ASCII raw file of the spectral plot, in $SIGNOFF_DIR unless "
                        "absolute: one frozen state, or the three states between, one and zero in that order")
    parser.add_argument("--netlist", help="netlist that holds the core (default: cells.spice in $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    folder = os.environ.get("SIGNOFF_DIR", ".")
    cells = args.netlist or os.path.join(folder, "cells.spice")
    if len(args.spectra) not in (1, len(STATES)):
        print(f"noise_split: give one spectrum or {len(STATES)}, not {len(args.spectra)}", file=sys.stderr)
        return 1
    try:
        flat_core = flat_core_blocks(cells) if os.path.isfile(cells) else None
        spectra = [read_spectra(os.path.join(folder, path)) for path in args.spectra]
        if any(not np.array_equal(each["frequency"], spectra[0]["frequency"]) for each in spectra):
            raise MeasureError("the states' spectra do not share one frequency scale")
        results = [split(each, flat_core) for each in spectra]
    except MeasureError as error:
        print(f"noise_split: {error}", file=sys.stderr)
        return 1
    if len(results) == 1:
        total, shares = results[0]
        print(f"noise_uvrms = {total * 1e6:.3f}")
        for block, value in shares.items():
            print(f"noise_{block}_uv = {value * 1e6:.3f}")
        return 0
    states = {name: result for (name, _), result in zip(STATES, results)}
    total, shares = weighted(states)
    print(f"noise_uvrms = {total * 1e6:.3f}")
    for name, _ in STATES:
        print(f"noise_{name}_uvrms = {states[name][0] * 1e6:.3f}")
    for block, value in shares.items():
        print(f"noise_{block}_uv = {value * 1e6:.3f}")
        for name, _ in STATES:
            print(f"noise_{block}_{name}_uv = {states[name][1][block] * 1e6:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

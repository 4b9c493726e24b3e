#!/usr/bin/env python3
"""The core's extracted netlist made fit for simulation: fingers merged, small couplings grounded.

Magic extracts every gate finger of the core as a device of its own (1552 of them),
which makes each operating point about seven times as slow as on the schematic.
Fingers that share all four nets, the model, w, l and their own diffusion areas and
perimeters are the same device in parallel, so each such group becomes one instance
with m = the group's count. PSP multiplies currents, charges and junctions by m, and
the kit's mismatch draws one threshold and mobility offset per instance with its
sigma divided by sqrt(m), which is what the group's fingers give on average.

Of the 4431 wiring capacitors, 3535 couple two nets other than VSS by under 0.5 fF (260 fF
of the 11.8 pF in all), and each of them is a matrix entry that a transient pays for at every
step. Each such coupling is replaced by the same capacitance from each of its nets to
VSS, so every net keeps its total; only their share of the coupling between nets goes.
Resistor bars, MIM units, the larger couplings and the extractor's ties of floating
pieces are copied unchanged.

    python3 layout/reduce_pex.py build/extracted/vouqa_core.spice build/layout/vouqa_core_pex.spice
"""

import sys
from collections import OrderedDict

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
SIZES = ("w", "l", "ad", "as", "pd", "ps")
SMALL_COUPLING = 0.5e-15
GROUND = "VSS"


def merged(lines):
    """Lines of the netlist with parallel fingers merged; returns (lines, fingers, devices)."""
    out, groups, fingers = [], OrderedDict(), 0
    for line in lines:
        words = line.split()
        if not (line[:1] in "Xx" and len(words) > 5 and words[5] in MOS_MODELS):
            out.append(line)
            continue
        drain, gate, source, bulk, model = words[1:6]
        values = dict(word.split("=", 1) for word in words[6:])
        if "m" in values or "ng" in values:
            sys.exit(f"reduce_pex: a finger already has m or ng: {line}")
        missing = [name for name in SIZES if name not in values]
        if missing:
            sys.exit(f"reduce_pex: no {', '.join(missing)} on: {line}")
        # a MOS is symmetric: order drain and source, with their areas and perimeters
        if drain > source:
            drain, source = source, drain
            values["ad"], values["as"] = values["as"], values["ad"]
            values["pd"], values["ps"] = values["ps"], values["pd"]
        key = (model, drain, gate, source, bulk) + tuple(values[name] for name in SIZES)
        rest = tuple(sorted((name, value) for name, value in values.items() if name not in SIZES))
        key += rest
        if key not in groups:
            groups[key] = 0
            out.append(key)          # the group's place in the netlist
        groups[key] += 1
        fingers += 1
    text, number = [], 0
    for line in out:
        if isinstance(line, tuple):
            model, drain, gate, source, bulk = line[:5]
            sizes = " ".join(f"{name}={value}" for name, value in zip(SIZES, line[5:5 + len(SIZES)]))
            rest = " ".join(f"{name}={value}" for name, value in line[5 + len(SIZES):])
            text.append(f"XF{number} {drain} {gate} {source} {bulk} {model} {sizes} {rest} m={groups[line]}"
                        .replace("  ", " "))
            number += 1
        else:
            text.append(line)
    return text, fingers, number


def grounded(lines):
    """Lines with every coupling capacitor under SMALL_COUPLING split to ground at both of
    its nets; returns (lines, couplings grounded)."""
    out, to_ground, count = [], {}, 0
    for line in lines:
        words = line.split()
        if line[:1] in "Cc" and len(words) == 4 and GROUND not in (words[1], words[2]):
            try:
                value = float(words[3])
            except ValueError:
                sys.exit(f"reduce_pex: a capacitor value that is no number: {line}")
            if value < SMALL_COUPLING:
                for net in words[1:3]:
                    to_ground[net] = to_ground.get(net, 0.0) + value
                count += 1
                continue
        out.append(line)
    ends = next((index for index in range(len(out) - 1, -1, -1) if out[index].lower().startswith(".ends")), None)
    if ends is None:
        sys.exit("reduce_pex: no .ends in the netlist")
    lumped = [f"Cg{number} {net} {GROUND} {value:.6g}" for number, (net, value) in enumerate(to_ground.items())]
    return out[:ends] + lumped + out[ends:], count


def main():
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    source, target = sys.argv[1:]
    with open(source) as handle:
        lines = handle.read().splitlines()
    if not any(line.lower().startswith(".subckt") for line in lines):
        sys.exit(f"reduce_pex: no subcircuit in {source}")
    text, fingers, devices = merged(lines)
    if fingers == 0:
        sys.exit(f"reduce_pex: no transistor in {source}")
    text, couplings = grounded(text)
    header = [f"* generated by layout/reduce_pex.py from {source}: {fingers} transistor fingers "
              f"merged into {devices} instances with m, {couplings} couplings under 0.5 fF grounded"]
    with open(target, "w") as handle:
        handle.write("\n".join(header + text) + "\n")
    print(f"{target}: {fingers} fingers into {devices} transistors, {couplings} couplings grounded")


if __name__ == "__main__":
    main()

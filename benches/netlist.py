"""Reading the core's netlist, schematic or extracted, for the benches that look inside it.

The extracted core is flat: Magic keeps the schematic's net names (x1/n becomes x1_n) but
numbers the devices anew. flat() gives the schematic the same form, and matches() finds, for
each extracted device, the schematic device it stands for:

  transistors        by model, gate, bulk and the pair drain / source
  resistors, MIMs    by model and the named nets at the ends of their series chain (the nodes
                     between the unit bars of one resistor are the layout's own)
"""

import re
from collections import defaultdict

MOS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}
TWO_ENDED = ("rppd", "cap_cmim")


class NetlistError(Exception):
    pass


def subcircuits(text):
    """Every subcircuit in a netlist: name -> (ports, body lines), names in lower case."""
    lines, found, current = [], {}, None
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            current = words[1].lower()
            found[current] = ([word.lower() for word in words[2:] if "=" not in word], [])
        elif words[0].lower() == ".ends":
            current = None
        elif current is not None:
            found[current][1].append(line)
    return found


def flat(name, library, prefix="", nets=None):
    """The devices of a subcircuit with every subcircuit of the library expanded, as word lists
    [name, nets..., model, parameters...]; R and C elements as [name, a, b, value...]. Inner nets
    and devices of an instance x1 get the prefix x1_, as in Magic's extraction."""
    ports, body = library[name]
    nets = nets or {port: port for port in ports}
    devices = []
    for line in body:
        words = line.split()
        if words[0][0].lower() in "rc":
            ends = [w if w == "0" else nets.get(w.lower(), prefix + w.lower()) for w in words[1:3]]
            devices.append([prefix + words[0].lower()] + ends + words[3:])
            continue
        if words[0][0].lower() != "x":
            raise NetlistError(f"{name} holds an element that is not taken apart here: {line}")
        positional = [word for word in words[1:] if "=" not in word]
        model = positional[-1].lower()
        terminals = [nets.get(word.lower(), prefix + word.lower()) for word in positional[:-1]]
        if model in library:
            inner_ports = library[model][0]
            if len(inner_ports) != len(terminals):
                raise NetlistError(f"{words[0]} gives {len(terminals)} nets to {model}, which has "
                                   f"{len(inner_ports)} ports")
            devices += flat(model, library, f"{prefix}{words[0].lower()}_", dict(zip(inner_ports, terminals)))
        else:
            devices.append([prefix + words[0].lower()] + terminals + [model] + [w for w in words[1:] if "=" in w])
    return devices


def model_of(words):
    """The kit model of a device line, or None for an R or C element."""
    if words[0][0] in "rc":
        return None
    for word in words[1:]:
        if "=" not in word and (word.lower() in MOS or word.lower() in TWO_ENDED):
            return word.lower()
    return None


def keys(devices, ports):
    """Device name -> the key that the same device has in the other netlist."""
    ends = defaultdict(list)            # net -> resistor ends on it
    for words in devices:
        if model_of(words) == "rppd":
            ends[words[1]].append(words[0])
            ends[words[2]].append(words[0])
    others = set()                      # nets that also reach something other than a resistor end
    for words in devices:
        model = model_of(words)
        if model in MOS or model == "cap_cmim":
            others.update(words[1:5] if model in MOS else words[1:3])

    def inner(net):
        return len(ends[net]) == 2 and net not in others and net not in ports and net != "0"

    found = {}
    bars = {words[0]: words[1:3] for words in devices if model_of(words) == "rppd"}
    seen = set()
    for start in bars:
        if start in seen:
            continue
        chain, named, stack = {start}, set(), [start]
        while stack:                    # the resistor's bars, across its inner nodes
            bar = stack.pop()
            for net in bars[bar]:
                if inner(net):
                    for other in ends[net]:
                        if other not in chain:
                            chain.add(other)
                            stack.append(other)
                else:
                    named.add(net)
        seen |= chain
        for bar in chain:
            found[bar] = ("rppd", frozenset(named))
    for words in devices:
        model = model_of(words)
        if model in MOS:
            drain, gate, source, bulk = words[1:5]
            found[words[0]] = (model, frozenset((drain, source)), gate, bulk)
        elif model == "cap_cmim":
            found[words[0]] = (model, frozenset(words[1:3]))
    return found


def matches(extracted, schematic, ports):
    """Extracted device name -> the names of the schematic devices with its key; a device whose
    ends are all on one net (a shorted dummy) stands for none."""
    by_key = defaultdict(list)
    for name, key in keys(schematic, ports).items():
        by_key[key].append(name)
    found = {}
    for name, key in keys(extracted, ports).items():
        nets = key[1] if len(key) == 2 else key[1] | {key[2]}
        found[name] = [] if len(nets) == 1 else by_key.get(key, [])
    return found


def core_devices(path, core="vouqa_core"):
    """The core's devices, flat, from a netlist file."""
    with open(path, errors="replace") as handle:
        library = subcircuits(handle.read())
    if core not in library:
        raise NetlistError(f"{path} holds no {core}")
    return library[core][0], flat(core, library)


def block_name(schematic_device):
    """x-prefixed flat name such as xrc_xrinp1 as an instance path such as xrc.xrinp1."""
    return re.sub(r"_(?=x)", ".", schematic_device)

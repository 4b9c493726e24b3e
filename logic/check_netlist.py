#!/usr/bin/env python3
"""Checks Yosys's cell statistics of the mapped decimator against the Liberty it was mapped to."""
import argparse
import json
import re
import sys


class CheckError(Exception):
    pass


def liberty_cells(path):
    """Return {cell name: True if the cell holds an ff group}."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise CheckError(f"cannot read the Liberty file: {error}") from None
    starts = list(re.finditer(r'\bcell\s*\(\s*"?([A-Za-z0-9_]+)"?\s*\)', text))
    if not starts:
        raise CheckError(f"{path} holds no cell")
    cells = {}
    for index, match in enumerate(starts):
        end = starts[index + 1].start() if index + 1 < len(starts) else len(text)
        cells[match.group(1)] = re.search(r'\bff\s*\(', text[match.end():end]) is not None
    return cells


def cell_counts(path, top):
    try:
        with open(path) as handle:
            stat = json.load(handle)
    except (OSError, ValueError) as error:
        raise CheckError(f"cannot read the cell statistics: {error}") from None
    modules = stat.get("modules")
    if not isinstance(modules, dict):
        raise CheckError(f"{path} has no modules")
    module = modules.get("\\" + top, modules.get(top))
    if not isinstance(module, dict) or not isinstance(module.get("num_cells_by_type"), dict):
        raise CheckError(f"{path} has no cell counts for {top}")
    return module["num_cells_by_type"]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("stat", help="JSON written by Yosys's stat -json")
    parser.add_argument("liberty")
    parser.add_argument("--top", required=True)
    args = parser.parse_args()

    try:
        library = liberty_cells(args.liberty)
        counts = cell_counts(args.stat, args.top)
    except CheckError as error:
        print(f"check_netlist: {error}", file=sys.stderr)
        return 2

    failures = 0
    unmapped = {name: count for name, count in counts.items() if name not in library}
    flip_flops = sum(count for name, count in counts.items() if library.get(name, False))
    print(f"cells: {sum(counts.values())}, flip-flops: {flip_flops}", file=sys.stderr)
    if unmapped:
        failures += 1
        for name, count in sorted(unmapped.items()):
            print(f"FAIL: {count} unmapped cells of type {name}", file=sys.stderr)
    if flip_flops == 0:
        failures += 1
        print("FAIL: the netlist has no flip-flop", file=sys.stderr)
    print(failures)
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""Bitstream figures of the modulator benches: ones density, tone gain and supply products."""
import argparse
import os
import sys

import numpy as np


class MeasureError(Exception):
    pass


def read_waves(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    if not os.path.isfile(path):
        raise MeasureError(f"no waveform file {path}")
    with open(path) as handle:
        header = handle.readline().split()
        if not header:
            raise MeasureError(f"{path} is empty")
        try:
            rows = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise MeasureError(f"{path}: unreadable line ({error})") from None
    if rows.shape[0] < 2 or rows.shape[1] != len(header):
        raise MeasureError(f"{path}: {rows.shape[1]} columns under {len(header)} names")
    if not np.all(np.isfinite(rows)):
        raise MeasureError(f"{path}: a value is not a number")
    if np.any(np.diff(rows[:, 0]) <= 0):
        raise MeasureError(f"{path}: time does not rise")
    return {name.lower(): rows[:, index] for index, name in enumerate(header)}


def column(waves, name):
    if name not in waves:
        raise MeasureError(f"no vector {name} in the waveform file")
    return waves[name]


def rising_edges(time, clock):
    """Times where the clock crosses half its high level upwards."""
    high = clock.max()
    if high <= 0.5 or clock.min() > 0.2 * high:
        raise MeasureError("the clock does not swing")
    half = high / 2
    below = clock < half
    index = np.nonzero(below[:-1] & ~below[1:])[0]
    fraction = (half - clock[index]) / (clock[index + 1] - clock[index])
    return time[index] + fraction * (time[index + 1] - time[index]), high


def decisions(waves, skip, count):
    """BIT at each rising edge, which is the middle of its valid window.

    BIT leaves the retiming flop on the falling edge, so the decision of the
    cycle that began at edge k is read at edge k + 1.
    """
    time = column(waves, "time")
    edges, high = rising_edges(time, column(waves, "v(clk)"))
    if len(edges) < skip + count + 1:
        raise MeasureError(f"{len(edges)} clock edges, {skip + count + 1} needed")
    read_at = edges[skip + 1:skip + count + 1]
    level = np.interp(read_at, time, column(waves, "v(bit)"))
    unresolved = (level > 0.2 * high) & (level < 0.8 * high)
    if np.any(unresolved):
        first = read_at[np.argmax(unresolved)]
        raise MeasureError(f"BIT between levels at {first:.4e} s")
    return (level > high / 2).astype(int), edges[skip:skip + count]


def tone_gain_db(bits, inputs, periods, full_scale):
    """Fundamental of the bitstream over that of the input, both coherent over the record."""
    count = len(bits)
    if count != len(inputs) or count < 4 * periods:
        raise MeasureError("record too short for the tone")
    phase = np.exp(-2j * np.pi * periods * np.arange(count) / count)
    output = abs(np.dot(2 * np.asarray(bits) - 1, phase)) * full_scale
    source = abs(np.dot(np.asarray(inputs) - np.mean(inputs), phase))
    if source == 0:
        raise MeasureError("the input has no tone")
    return 20 * np.log10(output / source)


def bin_amplitudes(values, bins):
    """Peak amplitude of each coherent bin of a record, by a single DFT term."""
    values = np.asarray(values, dtype=float)
    count = len(values)
    if count < 16:
        raise MeasureError("record too short for a spectrum")
    amplitudes = []
    for index in bins:
        if not 0 < index < count // 2:
            raise MeasureError(f"bin {index} is outside the record's {count // 2} bins")
        phase = np.exp(-2j * np.pi * index * np.arange(count) / count)
        amplitudes.append(2 * abs(np.dot(values - values.mean(), phase)) / count)
    return amplitudes


def supply_products(bits, signal_bin, supply_bin, ripple, full_scale):
    """Input-referred supply tone and its products with the signal, with their rejection of the ripple."""
    if ripple <= 0:
        raise MeasureError("the supply carries no ripple")
    stream = (2 * np.asarray(bits) - 1) * full_scale
    signal, supply, low, high = bin_amplitudes(
        stream, [signal_bin, supply_bin, supply_bin - signal_bin, supply_bin + signal_bin])
    figures = {"signal_dbfs": 20 * np.log10(signal / full_scale)}
    for name, level in [("supply", supply), ("product_low", low), ("product_high", high)]:
        figures[f"{name}_uv"] = 1e6 * level
        figures[f"{name}_rejection_db"] = 20 * np.log10(ripple / max(level, 1e-12))
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("mode", choices=["density", "tone", "supply"])
    parser.add_argument("--waves", default=None, help="wrdata file (default: $SIGNOFF_DIR/waves.txt)")
    parser.add_argument("--skip", type=int, required=True, help="settling cycles")
    parser.add_argument("--count", type=int, required=True, help="counted cycles")
    parser.add_argument("--input", type=float, default=0.3, help="DC input as a share of full scale")
    parser.add_argument("--periods", type=int, default=2, help="tone periods in the record")
    parser.add_argument("--full-scale", type=float, default=0.4, help="differential peak, V")
    parser.add_argument("--signal-bin", type=int, default=19, help="input tone's bin (supply mode)")
    parser.add_argument("--supply-bin", type=int, default=64, help="supply tone's bin (supply mode)")
    parser.add_argument("--ripple", type=float, default=0.05, help="supply tone's peak, V (supply mode)")
    args = parser.parse_args(argv)
    path = args.waves or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "waves.txt")

    try:
        waves = read_waves(path)
        bits, read_at = decisions(waves, args.skip, args.count)
        if args.mode == "density":
            density = bits.mean()
            print(f"ones_density = {density:.6f}")
            print(f"density_error = {abs(density - (1 + args.input) / 2):.6f}")
        elif args.mode == "supply":
            time = column(waves, "time")
            supply = np.interp(read_at, time, column(waves, "v(vdd_src)"))
            applied = bin_amplitudes(supply, [args.supply_bin])[0]
            if abs(applied / args.ripple - 1) > 0.1:
                raise MeasureError(f"the supply carries {1e3 * applied:.2f} mV at the ripple's bin, "
                                   f"not {1e3 * args.ripple:.2f} mV")
            print(f"applied_ripple_mv = {1e3 * applied:.3f}")
            figures = supply_products(bits, args.signal_bin, args.supply_bin, args.ripple, args.full_scale)
            for name, value in figures.items():
                print(f"{name} = {value:.4f}")
        else:
            time = column(waves, "time")
            inputs = np.interp(read_at, time, column(waves, "v(inp)") - column(waves, "v(inn)"))
            print(f"gain_db = {tone_gain_db(bits, inputs, args.periods, args.full_scale):.4f}")
    except MeasureError as error:
        print(f"bitstream: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""SNDR of the whole modulator on transistors, records pooled over the tone's starting phase, beside the model."""
import argparse
import concurrent.futures
import dataclasses
import math
import os
import resource
import subprocess
import sys
import threading

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(ROOT, "model"))
import bitstream  # noqa: E402
import spectrum  # noqa: E402
from bitstream import MeasureError  # noqa: E402
from extract import FAILED_RUN  # noqa: E402
from run import SAMPLE_RATE, Model, RunError, build, dbfs_to_volts, extract, signoff_work  # noqa: E402

PERIOD = 1 / SAMPLE_RATE
BAND = 1e6
LEVEL_DBFS = -6
AMPLITUDE = dbfs_to_volts(LEVEL_DBFS)

# record defaults: bin 7 of 1536 cycles is 291.67 kHz
TONE_BIN = 7
COUNT = 1536
# the transistor loop leaves its operating point with BIT held high for its first 40 cycles or so
SETTLE = 256
RECORDS = 12
MODEL_RECORDS = 64

DC_BINS = 2
TONE_SPREAD = 1
# The Hann window's noise bandwidth in bins. A coherent tone's three bins also sum to 1.5 times its
# power, so dividing both by it keeps signal and noise on one scale.
NOISE_BANDWIDTH = 1.5

# input check on the transistor records
AMPLITUDE_TOLERANCE = 0.03
PHASE_TOLERANCE_DEG = 3.0

STALLED = "timestep too small"
# Gear at the default reltol, as the modulator bench runs, and only then with reltol=1e-4 as well,
# which takes over two hours of CPU for a record at ss_cold, because gear alone has also stopped
# on a time step there.
ATTEMPTS = [("trapezoidal", ""), ("gear", ".option method=gear\n"), ("gear_tight", ".option method=gear reltol=1e-4\n")]


# estimator

def bipolar(bits):
    """Bits of a record as +1 and -1."""
    bits = np.asarray(bits)
    if bits.ndim != 1 or len(bits) == 0:
        raise MeasureError("a record holds no bits")
    if not np.all((bits == 0) | (bits == 1)):
        raise MeasureError("a record holds a value that is not a bit")
    return 2.0 * bits - 1.0


def power_spectrum(values):
    """One-sided power spectrum under a Hann window; a sine of amplitude A reads A^2 / 2 in its bin."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or len(values) < 2:
        raise MeasureError("a record is too short for a spectrum")
    if not np.all(np.isfinite(values)):
        raise MeasureError("a record holds a value that is not a number")

    # periodic rather than symmetric, so that a coherent tone lies in exactly three bins
    count = len(values)
    window = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(count) / count)
    return 2 * np.abs(np.fft.rfft(values * window)) ** 2 / window.sum() ** 2


def tone_bin(frequency, count):
    position = frequency * count / SAMPLE_RATE
    nearest = int(round(position))
    if abs(position - nearest) > 1e-6:
        raise MeasureError(f"{frequency:.6g} Hz is not on a bin of a {count}-cycle record")
    return nearest


def band_bins(count, frequency):
    """The tone's bins, the in-band bins left for the noise, and the last in-band bin."""
    last = int(count * BAND / SAMPLE_RATE + 1e-9)
    tone = tone_bin(frequency, count)
    tone_bins = np.arange(tone - TONE_SPREAD, tone + TONE_SPREAD + 1)
    if tone_bins[0] < DC_BINS or tone_bins[-1] > last:
        raise MeasureError(f"the tone's bins {tone_bins[0]} to {tone_bins[-1]} do not lie between the DC bins "
                           f"and the band edge at bin {last}")
    noise_bins = np.setdiff1d(np.arange(DC_BINS, last + 1), tone_bins)
    if len(noise_bins) < 2:
        raise MeasureError(f"a {count}-cycle record leaves {len(noise_bins)} in-band bins for the noise")
    return tone_bins, noise_bins, last


def filled_band(power, tone_bins, noise_bins, last):
    """The in-band bins, with DC and the tone's bins replaced by the mean of the other noise bins."""
    band = np.array(power[:last + 1], dtype=float)
    band[np.r_[np.arange(DC_BINS), tone_bins]] = band[noise_bins].mean()
    return band


def band_weights(count, last):
    """Share of each in-band bin's width that lies between DC and the band edge.

    Bin 0 holds only the half bin above DC, and the last bin the part of its width below the edge,
    so that the noise is summed over the band's width and no more; with 1536 cycles the edge falls
    on bin 24's centre."""
    weights = np.ones(last + 1)
    weights[0] = 0.5
    weights[last] = min(1.0, 0.5 + count * BAND / SAMPLE_RATE - last)
    return weights


@dataclasses.dataclass
class Pooled:
    sndr_db: float
    stderr_db: float
    signal_dbfs: float
    noise_dbfs: float
    records: int
    record_sndr_db: list


def pool(records, frequency):
    """SNDR of records pooled bin by bin, with its standard error from the spread of their in-band noise.

    The standard error is None for a single record.
    """
    if len(records) == 0:
        raise MeasureError("no records to pool")
    lengths = sorted({len(record) for record in records})
    if len(lengths) > 1:
        raise MeasureError(f"records of {lengths[0]} to {lengths[-1]} cycles cannot be pooled bin by bin")
    tone_bins, noise_bins, last = band_bins(lengths[0], frequency)
    spectra = np.array([power_spectrum(record) for record in records])

    signals = spectra[:, tone_bins].sum(axis=1) / NOISE_BANDWIDTH
    weights = band_weights(lengths[0], last)
    noises = np.array([filled_band(power, tone_bins, noise_bins, last) @ weights for power in spectra]) / NOISE_BANDWIDTH
    if np.any(noises <= 0) or np.any(signals <= 0):
        raise MeasureError("a record has no in-band noise or no tone")

    # the fill is linear, so the pooled spectrum's noise is the mean of the records' noise
    signal = spectra.mean(axis=0)[tone_bins].sum() / NOISE_BANDWIDTH
    noise = noises.mean()
    stderr = None
    if len(records) > 1:
        stderr = 10 / math.log(10) * noises.std(ddof=1) / math.sqrt(len(records)) / noise
    return Pooled(sndr_db=10 * math.log10(signal / noise), stderr_db=stderr,
                  signal_dbfs=10 * math.log10(signal / 0.5), noise_dbfs=10 * math.log10(noise / 0.5),
                  records=len(records), record_sndr_db=list(10 * np.log10(signals / noises)))


def phases(records):
    """Starting phases in degrees, spread evenly over a period."""
    return [360.0 * index / records for index in range(records)]


# transistor records

def deck_text(header, netlist, frequency, phase, stop, waves, option=""):
    side = AMPLITUDE / 2
    return (f"Vouqa modulator, {LEVEL_DBFS} dBFS tone starting at {phase:.6g} degrees\n"
            f".include {header}\n.include {netlist}\n{option}"
            f"Vip inp_src 0 sin({{input_cm}} {side:.9g} {frequency:.12g} 0 0 {phase:.9g})\n"
            f"Vin inn_src 0 sin({{input_cm}} {-side:.9g} {frequency:.12g} 0 0 {phase:.9g})\n"
            ".include benches/closed_loop.inc\n"
            ".control\nset wr_singlescale\nset wr_vecnames\nsave v(clk) v(bit) v(inp) v(inn)\n"
            f"tran 0.5n {stop:.9g}\nwrdata {waves} v(clk) v(bit) v(inp) v(inn)\n.endc\n.end\n")


def check_input(waves, starts, frequency, phase):
    """Refuse a record whose differential input is not the tone asked for, at the cycle starts."""
    time = bitstream.column(waves, "time")
    inputs = np.interp(starts, time, bitstream.column(waves, "v(inp)") - bitstream.column(waves, "v(inn)"))
    count = len(inputs)
    term = np.dot(inputs - inputs.mean(), np.exp(-2j * np.pi * tone_bin(frequency, count) * np.arange(count) / count))
    amplitude = 2 * abs(term) / count
    expected = 2 * np.pi * frequency * starts[0] + math.radians(phase)
    error = math.degrees(np.angle(2j * term * np.exp(-1j * expected)))
    if abs(amplitude / AMPLITUDE - 1) > AMPLITUDE_TOLERANCE or abs(error) > PHASE_TOLERANCE_DEG:
        raise MeasureError(f"the input reads {1e3 * amplitude:.1f} mV, {error:+.1f} degrees off its phase, "
                           f"where {1e3 * AMPLITUDE:.1f} mV was asked")


def read_record(path, settle, count, frequency, phase):
    """The counted bits of one transistor record."""
    waves = bitstream.read_waves(path)
    bits, starts = bitstream.decisions(waves, settle, count)
    check_input(waves, starts, frequency, phase)
    return bits


class Simulations:
    """The running ngspice processes, so that one failed record stops the rest."""

    def __init__(self):
        self.lock = threading.Lock()
        self.live = set()
        self.stopped = False

    def run(self, deck, log):
        with open(log, "w") as handle:
            with self.lock:
                if self.stopped:
                    raise RunError("stopped after another record failed")
                process = subprocess.Popen(["ngspice", "-b", deck], cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT,
                                           env=os.environ | {"OMP_NUM_THREADS": "1"})
                self.live.add(process)
            try:
                code = process.wait()
            finally:
                with self.lock:
                    self.live.discard(process)
        with open(log) as handle:
            return code, handle.read()

    def stop(self):
        with self.lock:
            self.stopped = True
            for process in self.live:
                process.kill()


def transistor_record(simulations, work, index, phase, args, frequency):
    """One record on transistors, trapezoidal first and gear where the time step collapses."""
    folder = os.path.join(work, f"record_{index:02d}")
    os.makedirs(folder, exist_ok=True)
    waves = os.path.join(folder, "waves.txt")
    stop = (args.settle + args.count + 1.5) * PERIOD
    for method, option in ATTEMPTS:
        deck = os.path.join(folder, f"record_{method}.sp")
        with open(deck, "w") as handle:
            handle.write(deck_text(args.header, args.netlist, frequency, phase, stop, waves, option))
        log = os.path.join(folder, f"ngspice_{method}.log")
        code, text = simulations.run(deck, log)
        if STALLED in text.lower():
            continue
        failed = next((line for line in text.splitlines() if FAILED_RUN.search(line)), None)
        if code != 0 or failed:
            reason = failed.strip()[:160] if failed else f"exit code {code}"
            raise RunError(f"record {index} at {phase:g} degrees failed ({reason}), see {log}")
        break
    else:
        raise RunError(f"record {index} at {phase:g} degrees stopped on a time step with gear too, see {log}")

    try:
        bits = read_record(waves, args.settle, args.count, frequency, phase)
    except MeasureError as error:
        raise MeasureError(f"record {index} at {phase:g} degrees: {error}") from None
    np.savetxt(os.path.join(folder, "bits.txt"), bits, fmt="%d")
    return bits, method


def transistor_records(work, args, frequency):
    """Every record, at most args.workers at once; returns the bits and methods in phase order."""
    simulations = Simulations()
    with concurrent.futures.ThreadPoolExecutor(args.workers) as workers:
        futures = [workers.submit(transistor_record, simulations, work, index, phase, args, frequency)
                   for index, phase in enumerate(phases(args.records))]
        for future in concurrent.futures.as_completed(futures):
            if future.exception() is not None:
                simulations.stop()
                workers.shutdown(cancel_futures=True)
                raise future.exception()
    return [future.result() for future in futures]


# bench

def setting(name, default):
    text = os.environ.get(name)
    if text is None:
        return default
    try:
        return int(text)
    except ValueError:
        raise RunError(f"{name}={text!r} is not a whole number") from None


class Options(argparse.ArgumentParser):
    def error(self, message):
        raise RunError(message)


def options(argv):
    parser = Options(description=__doc__)
    parser.add_argument("--records", type=int, default=setting("VOUQA_RECORDS", RECORDS),
                        help="transistor records (VOUQA_RECORDS)")
    parser.add_argument("--workers", type=int, default=setting("VOUQA_WORKERS", None),
                        help="ngspice processes at once (VOUQA_WORKERS, default one a record up to the cores)")
    parser.add_argument("--count", type=int, default=setting("VOUQA_COUNT", COUNT), help="counted cycles (VOUQA_COUNT)")
    parser.add_argument("--settle", type=int, default=setting("VOUQA_SETTLE", SETTLE), help="settling cycles (VOUQA_SETTLE)")
    parser.add_argument("--tone-bin", type=int, default=setting("VOUQA_TONE_BIN", TONE_BIN),
                        help="the tone's bin in the counted record (VOUQA_TONE_BIN)")
    parser.add_argument("--model-records", type=int, default=setting("VOUQA_MODEL_RECORDS", MODEL_RECORDS),
                        help="model records for its own figure (VOUQA_MODEL_RECORDS)")
    args = parser.parse_args(argv)
    if args.workers is None:
        args.workers = min(args.records, os.cpu_count() or 1)
    for name in ("records", "model_records"):
        if getattr(args, name) < 2:
            raise RunError(f"--{name.replace('_', '-')} must be at least 2 for a standard error")
    if args.workers < 1 or args.settle < 0:
        raise RunError("--workers must be at least 1 and --settle not negative")
    return args


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise RunError(f"{name} is not set: run this through signoff")
    if not os.path.isfile(value):
        raise RunError(f"no file {value} for {name}")
    return value


def main(argv=None):
    try:
        args = options(argv)
        work = signoff_work()
        args.header, args.netlist = environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST")
        frequency = args.tone_bin * SAMPLE_RATE / args.count
        band_bins(args.count, frequency)

        # model first, so that a failed build or block run stops the bench before hours of transistor records
        model = Model(build(work), extract(work), work)
        model_runs = {}
        for name, count in (("model", args.records), ("model_many", args.model_records)):
            model_runs[name] = [model.run(cycles=args.count, settle=args.settle, amplitude=AMPLITUDE,
                                          frequency=frequency, phase=math.radians(phase))[0]
                                for phase in phases(count)]

        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        records = transistor_records(work, args, frequency)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        seconds = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime

        transistor = pool([bipolar(bits) for bits, _ in records], frequency)
        figures = {name: pool([bipolar(bits) for bits in runs], frequency) for name, runs in model_runs.items()}
        difference = figures["model"].sndr_db - transistor.sndr_db

        with open(os.path.join(work, "sndr_records.txt"), "w") as handle:
            handle.write(f"# source record phase_deg method sndr_db, {args.count} counted cycles after {args.settle}, "
                         f"tone at {frequency:.6g} Hz\n")
            for index, ((_, method), phase, sndr) in enumerate(zip(records, phases(args.records), transistor.record_sndr_db)):
                handle.write(f"transistor {index} {phase:.6g} {method} {sndr:.3f}\n")
            for name, pooled in figures.items():
                for index, (phase, sndr) in enumerate(zip(phases(pooled.records), pooled.record_sndr_db)):
                    handle.write(f"{name} {index} {phase:.6g} model {sndr:.3f}\n")
    except (RunError, MeasureError, spectrum.MeasureError, OSError) as error:
        print(f"record: {error}", file=sys.stderr)
        return 1

    print(f"transistor_sndr_db = {transistor.sndr_db:.3f}")
    print(f"transistor_sndr_stderr_db = {transistor.stderr_db:.3f}")
    print(f"transistor_records = {transistor.records}")
    print(f"transistor_signal_dbfs = {transistor.signal_dbfs:.3f}")
    print(f"transistor_gear_records = {sum(method.startswith('gear') for _, method in records)}")
    print(f"transistor_cpu_s_per_cycle = {seconds / (args.records * (args.settle + args.count)):.4f}")
    for name, pooled in figures.items():
        print(f"{name}_sndr_db = {pooled.sndr_db:.3f}")
        print(f"{name}_sndr_stderr_db = {pooled.stderr_db:.3f}")
        print(f"{name}_signal_dbfs = {pooled.signal_dbfs:.3f}")
    print(f"model_many_records = {figures['model_many'].records}")
    print(f"model_minus_transistor_db = {difference:.3f}")
    print(f"model_gap_db = {abs(difference):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""Runs of the real-number model: the model and agreement benches, the sweeps and the speed check."""
import argparse
import os
import resource
import shutil
import subprocess
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(ROOT, "benches"))
import bitstream  # noqa: E402
import spectrum  # noqa: E402

SAMPLE_RATE = 64e6
FULL_SCALE = 0.4
RECORD = 65536
SETTLE = 2048

# coherent bins of a 65536-cycle record; odd, so no tone repeats within it
BIN_300K = 307
BIN_10M = 10241
STF_RECORD = 4 * RECORD
BIN_WANTED = 717

SOURCES = [os.path.join(HERE, "vouqa_model.sv"), os.path.join(HERE, "model_tb.sv")]


class RunError(Exception):
    pass


def frequency(bin_index, count=RECORD):
    return bin_index * SAMPLE_RATE / count


def dbfs_to_volts(level):
    return FULL_SCALE * 10 ** (level / 20)


def run_logged(command, log, cwd):
    with open(log, "w") as handle:
        result = subprocess.run(command, cwd=cwd, stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise RunError(f"{command[0]} failed, see {log}")


def build(work):
    """The model and its testbench in Verilator; returns the binary."""
    if shutil.which("verilator") is None:
        raise RunError("verilator is not installed")
    folder = os.path.join(work, "verilator")
    run_logged(["verilator", "--binary", "--timing", "-O3", "-Wno-fatal", "-Wno-lint", "-Wno-style",
                "--top-module", "model_tb", "-Mdir", folder] + SOURCES,
               os.path.join(work, "verilator.log"), work)
    return os.path.join(folder, "Vmodel_tb")


class Model:
    """The built model with one parameter file; each run writes its bits and node peaks."""

    def __init__(self, binary, params, work):
        if not os.path.isfile(params):
            raise RunError(f"no parameter file {params}")
        self.binary, self.params, self.work = binary, params, work
        self.runs = 0

    def run(self, cycles=RECORD, settle=SETTLE, **stimulus):
        self.runs += 1
        name = os.path.join(self.work, f"model_{self.runs}")
        command = [self.binary, f"+vouqa_params={self.params}", f"+cycles={cycles}", f"+settle={settle}",
                   f"+bits={name}.bits", f"+peaks={name}.peaks"]
        command += [f"+{key}={value:.12g}" for key, value in stimulus.items()]
        run_logged(command, name + ".log", self.work)
        bits = spectrum.read_bits(name + ".bits")
        if len(bits) != cycles:
            raise RunError(f"{name}: {len(bits)} bits for {cycles} cycles")
        peaks = {}
        with open(name + ".peaks") as handle:
            for line in handle:
                key, value = line.split()
                peaks[key] = float(value)
        return bits, peaks


def extract(work):
    """Block runs at this corner; returns the parameter file."""
    params = os.path.join(work, "params.txt")
    result = subprocess.run([sys.executable, os.path.join(HERE, "extract.py"), params], cwd=ROOT)
    if result.returncode != 0:
        raise RunError("the block runs failed")
    return params


def signoff_work():
    work = os.environ.get("SIGNOFF_DIR")
    if not work:
        raise RunError("SIGNOFF_DIR is not set: run this through signoff")
    return work


# benches

def bench_model(args):
    work = signoff_work()
    model = Model(build(work), extract(work), work)

    # SNDR and the pass-band level of the STF from one -6 dBFS record
    wanted = frequency(BIN_300K)
    bits, peaks = model.run(amplitude=dbfs_to_volts(-6), frequency=wanted)
    passband = spectrum.tone_dbfs(bits, wanted)
    print(f"sndr_db = {spectrum.sndr_db(bits, wanted):.3f}")
    for key in ("x1_peak_v", "y_peak_v", "z_peak_v", "x2_peak_v"):
        print(f"{key} = {peaks[key]:.4f}")

    # The same level at 10 MHz, beside the wanted tone at -30 dBFS. Alone, the 10 MHz tone reaches the
    # quantizer some 30 dB down, and at tt the loop locked into a pattern that carried no trace of it.
    # A record whose floor near 10 MHz lies far below the wanted record's, or whose tone does not
    # stand above that floor, shows no signal transfer, so its row reads as not measured.
    # These records run four times as long, because with the DAC pulses' lag in the model the
    # shaped noise near 10 MHz left the tone only 7.2 dB above its bins at ss_cold.
    count = STF_RECORD
    wanted = frequency(BIN_300K * count // RECORD | 1, count)
    reference, _ = model.run(cycles=count, amplitude=dbfs_to_volts(-6), frequency=wanted)
    blocked = frequency(BIN_10M * count // RECORD | 1, count)
    bits, _ = model.run(cycles=count, amplitude=dbfs_to_volts(-30), frequency=wanted,
                        amplitude2=dbfs_to_volts(-6), frequency2=blocked)
    margin = spectrum.tone_margin_db(bits, blocked)
    drop = spectrum.floor_drop_db(bits, reference, blocked)
    if margin < 10 or drop > 20:
        print(f"model: the 10 MHz tone stands {margin:.1f} dB above the bins around it, whose floor lies "
              f"{drop:.1f} dB below the wanted record's, so the record shows no signal transfer to measure",
              file=sys.stderr)
        return
    stopband = spectrum.tone_dbfs(bits, blocked)
    print(f"stf_rejection_db = {passband - stopband:.3f}")
    print(f"stf_300k_dbfs = {passband:.3f}")
    print(f"stf_10m_dbfs = {stopband:.3f}")


def transistor_density(work, skip, count):
    """The whole modulator on transistors, from the modulator bench's deck, at this corner.

    Where the trapezoidal default stops on a time step, the run is repeated with gear and a tighter
    reltol, which cost three to four times the CPU time on an earlier gm-C at ss_cold. A deck that
    sets gear itself runs once, and is reported as gear.
    """
    folder = os.path.join(work, "transistors")
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(ROOT, "benches", "modulator.sp")) as handle:
        body = handle.read().replace("wrdata waves.txt", f"wrdata {folder}/waves.txt").splitlines()[1:]
    own_gear = any(line.lower().startswith(".option") and "method=gear" in line.lower() for line in body)
    attempts = [("gear", "")] if own_gear else [("trapezoidal", ""), ("gear", ".option method=gear reltol=1e-4\n")]
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    for method, option in attempts:
        deck = os.path.join(folder, f"modulator_{method}.sp")
        with open(deck, "w") as handle:
            handle.write("Vouqa modulator on transistors beside the model\n")
            handle.write(f".include {os.environ['SIGNOFF_HEADER']}\n.include {os.environ['SIGNOFF_NETLIST']}\n")
            handle.write(option + "\n".join(body) + "\n")
        log = os.path.join(folder, f"ngspice_{method}.log")
        with open(log, "w") as handle:
            status = subprocess.run(["ngspice", "-b", deck], cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT)
        with open(log) as handle:
            stalled = "timestep too small" in handle.read().lower()
        if status.returncode == 0 and not stalled:
            break
        if not stalled:
            raise RunError(f"the transistor run failed, see {log}")
    else:
        raise RunError(f"the transistor run stopped on a time step with gear too, see {log}")
    seconds = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    bits, _ = bitstream.decisions(bitstream.read_waves(os.path.join(folder, "waves.txt")), skip, count)
    return bits.mean(), seconds, method


def bench_agreement(args):
    work = signoff_work()
    model = Model(build(work), extract(work), work)
    dc = 0.3 * FULL_SCALE
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    bits, _ = model.run(cycles=256, settle=64, dc=dc)
    model_seconds = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    model_density = spectrum.density(bits)
    circuit_density, circuit_seconds, method = transistor_density(work, 64, 256)
    print(f"model_density = {model_density:.6f}")
    print(f"transistor_gear = {int(method == 'gear')}")
    print(f"transistor_density = {circuit_density:.6f}")
    print(f"density_difference = {abs(model_density - circuit_density):.6f}")
    if os.environ.get("VOUQA_SPEED"):
        # the model's start-up and parameter file weigh on 320 cycles, so it also runs a long record
        before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
        model.run(cycles=RECORD, settle=64, dc=dc)
        long_seconds = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
        print(f"speed_model_long_us_per_cycle = {long_seconds / (RECORD + 64) * 1e6:.2f}")
        print(f"speed_long_ratio = {circuit_seconds / 320 / (long_seconds / (RECORD + 64)):.0f}")
        print(f"speed_model_us_per_cycle = {model_seconds / 320 * 1e6:.2f}")
        print(f"speed_transistor_s_per_cycle = {circuit_seconds / 320:.3f}")
        print(f"speed_ratio = {circuit_seconds / model_seconds:.0f}")


def bench_interferer(args):
    """The whole modulator on transistors with a -20 dBFS tone, alone and beside each interferer."""
    work = signoff_work()
    count, settle = args.cycles, 256
    wanted = frequency((BIN_WANTED * count // RECORD) | 1, count)
    cases = {"alone": []}
    for item in args.interferers:
        bin_index, level = item.split(":")
        name = f"{frequency(int(bin_index), count) / 1e6:.1f}mhz".replace(".", "p")
        cases[name] = [(frequency(int(bin_index), count), float(level))]
    if len(args.interferers) > 1:
        cases["all"] = [tone for name, tones in cases.items() for tone in tones]

    running = {}
    for name, tones in cases.items():
        folder = os.path.join(work, name)
        os.makedirs(folder, exist_ok=True)
        sources = [f"sin(0 {dbfs_to_volts(-20) / 2:.6g} {wanted:.10g})"]
        sources += [f"sin(0 {dbfs_to_volts(level) / 2:.6g} {tone:.10g})" for tone, level in tones]
        stop = (settle + count + 1.5) * 15.625e-9
        deck = os.path.join(folder, "interferer.sp")
        with open(deck, "w") as handle:
            handle.write("Vouqa modulator, wanted tone and out-of-band interferers\n")
            handle.write(f".include {os.environ['SIGNOFF_HEADER']}\n.include {os.environ['SIGNOFF_NETLIST']}\n")

            # the tones in series on each side, around the input common mode
            handle.write("Vcm cm 0 {input_cm}\n")
            for index, source in enumerate(sources):
                last = index == len(sources) - 1
                below = "cm" if index == 0 else f"inp_{index - 1}"
                handle.write(f"Vp{index} {'inp_src' if last else f'inp_{index}'} {below} {source}\n")
                below = "cm" if index == 0 else f"inn_{index - 1}"
                handle.write(f"Vn{index} {below} {'inn_src' if last else f'inn_{index}'} {source}\n")

            handle.write(".include benches/closed_loop.inc\n")
            handle.write(".control\nset wr_singlescale\nset wr_vecnames\nsave v(clk) v(bit) v(inp) v(inn)\n")
            handle.write(f"tran 0.5n {stop:.6g}\nwrdata {folder}/waves.txt v(clk) v(bit) v(inp) v(inn)\n")
            handle.write(".endc\n.end\n")
        log = open(os.path.join(folder, "ngspice.log"), "w")
        running[name] = (subprocess.Popen(["ngspice", "-b", deck], cwd=ROOT, stdout=log, stderr=subprocess.STDOUT), log)

    # every record at once, one thread each
    transistor = {}
    for name, (process, log) in running.items():
        if process.wait() != 0:
            raise RunError(f"the {name} run failed, see {log.name}")
        log.close()
        bits, _ = bitstream.decisions(bitstream.read_waves(os.path.join(work, name, "waves.txt")), settle, count)
        transistor[name] = bits

    # the model on the same records
    model = Model(build(work), extract(work), work)
    simulated = {}
    for name, tones in cases.items():
        # the model's bench takes one interferer, so the record with all of them is transistors only
        if len(tones) > 1:
            continue
        stimulus = {"amplitude": dbfs_to_volts(-20), "frequency": wanted}
        if tones:
            stimulus.update(amplitude2=dbfs_to_volts(tones[0][1]), frequency2=tones[0][0])
        simulated[name], _ = model.run(cycles=count, settle=settle, **stimulus)

    for source, records in (("transistor", transistor), ("model", simulated)):
        floor = spectrum.band_noise_dbfs(records["alone"], [wanted])
        print(f"{source}_noise_dbfs = {floor:.2f}")
        for name, tones in cases.items():
            if name == "alone" or name not in records:
                continue
            rise = spectrum.band_noise_dbfs(records[name], [wanted]) - floor
            print(f"{source}_noise_rise_{name}_db = {rise:.2f}")
            for tone, level in tones:
                label = f"{tone / 1e6:.1f}mhz".replace(".", "p")
                print(f"{source}_interferer_{label}_in_{name}_dbfs = {spectrum.tone_dbfs(records[name], tone):.2f}")


# sweeps on the model, at one corner's parameters

def sweep_level(model, out):
    wanted = frequency(BIN_300K)
    rows = []
    for level in range(-60, 1, 3):
        bits, peaks = model.run(amplitude=dbfs_to_volts(level), frequency=wanted)
        rows.append((level, spectrum.sndr_db(bits, wanted), peaks["x1_peak_v"]))
    write_table(out, "level_dbfs sndr_db x1_peak_v", rows)
    return rows


def record_spectrum(model, out):
    """The -6 dBFS record's spectrum, averaged over log-spaced groups of bins for the datasheet."""
    wanted = frequency(BIN_300K)
    bits, _ = model.run(amplitude=dbfs_to_volts(-6), frequency=wanted)
    power = spectrum.power_spectrum(bits)
    edges = np.unique(np.geomspace(1, len(power) - 1, 600).astype(int))
    rows = [(frequency(0.5 * (low + high - 1)), 10 * np.log10(power[low:high].mean() / 0.5))
            for low, high in zip(edges[:-1], edges[1:])]
    write_table(out, "frequency_hz dbfs_per_bin", rows)
    return [(wanted, spectrum.sndr_db(bits, wanted))]


def sweep_stf(model, out):
    rows = []
    bins = sorted({int(round(f * RECORD / SAMPLE_RATE)) | 1 for f in np.geomspace(100e3, 30e6, 25)})
    passband = None
    for bin_index in bins:
        tone = frequency(bin_index)
        bits, _ = model.run(amplitude=dbfs_to_volts(-6), frequency=tone)
        level = spectrum.tone_dbfs(bits, tone)
        if passband is None:
            passband = level
        rows.append((tone, level - passband))
    write_table(out, "frequency_hz stf_db", rows)
    return rows


def sweep_interferer(model, out):
    """For each interferer frequency, the level at which the in-band noise rises by 1 dB."""
    wanted = frequency(BIN_WANTED)
    bits, _ = model.run(amplitude=dbfs_to_volts(-20), frequency=wanted)
    floor = spectrum.band_noise_dbfs(bits, [wanted])
    rows = []
    for target in (2e6, 3e6, 5e6, 7e6, 10e6, 15e6, 20e6):
        blocker = frequency(int(round(target * RECORD / SAMPLE_RATE)) | 1)
        low, high = -20.0, 12.0
        # bisection in 1/4 dB on the level, assuming the rise grows with level
        while high - low > 0.25:
            middle = (low + high) / 2
            bits, _ = model.run(amplitude=dbfs_to_volts(-20), frequency=wanted,
                                amplitude2=dbfs_to_volts(middle), frequency2=blocker)
            if spectrum.band_noise_dbfs(bits, [wanted]) - floor > 1.0:
                high = middle
            else:
                low = middle
        rows.append((blocker, low))
    write_table(out, "frequency_hz allowed_dbfs", rows)
    return rows


def sweep_overload(model, out):
    """1.5 of full scale for 300 cycles, then -6 dBFS; SNDR of the record right after against a clean one."""
    wanted = frequency(BIN_300K)
    clean, _ = model.run(amplitude=dbfs_to_volts(-6), frequency=wanted)
    after, _ = model.run(settle=300, overload=1.5 * FULL_SCALE, overload_cycles=300,
                         amplitude=dbfs_to_volts(-6), frequency=wanted)
    rows = [(spectrum.sndr_db(clean, wanted), spectrum.sndr_db(after, wanted))]
    write_table(out, "clean_sndr_db after_overload_sndr_db", rows)
    return rows


def linearised(params, curves, path):
    """A copy of a parameter file with the named curves replaced by their slope at zero."""
    with open(params) as handle:
        lines = handle.read().splitlines()
    kept = [line for line in lines if line.split()[0] not in curves]
    for name in curves:
        points = np.array([[float(value) for value in line.split()[1:]] for line in lines if line.split()[0] == name])
        if len(points) < 3:
            raise RunError(f"{params} has no {name}")
        middle = int(np.argmin(np.abs(points[:, 0])))
        slope = (points[middle + 1, 1] - points[middle - 1, 1]) / (points[middle + 1, 0] - points[middle - 1, 0])
        kept += [f"{name} {x:.9g} {slope * x:.9g}" for x in points[:, 0]]
    with open(path, "w") as handle:
        handle.write("\n".join(kept) + "\n")
    return path


# the interferer causes sweep: each variant's curves made linear
CAUSE_VARIANTS = [("circuit", ()), ("linear_ota1", ("ota1_curve",)), ("linear_ota2", ("ota2_curve",)),
                  ("linear_pairs", ("gma_curve", "gmb_curve"))]


def sweep_causes(model, out):
    """In-band noise rise by each plan interferer, with the circuit's curves and with each block's made linear."""
    wanted = frequency(BIN_WANTED)
    interferers = [(frequency(int(round(4.8e6 * RECORD / SAMPLE_RATE)) | 1), 0.0),
                   (frequency(int(round(10e6 * RECORD / SAMPLE_RATE)) | 1), 6.0)]
    rows = []
    for index, (name, curves) in enumerate(CAUSE_VARIANTS):
        params = linearised(model.params, curves, os.path.join(model.work, f"params_{name}.txt"))
        variant = Model(model.binary, params, model.work)
        bits, _ = variant.run(amplitude=dbfs_to_volts(-20), frequency=wanted)
        floor = spectrum.band_noise_dbfs(bits, [wanted])
        row = [index, floor]
        for tone, level in interferers:
            bits, _ = variant.run(amplitude=dbfs_to_volts(-20), frequency=wanted,
                                  amplitude2=dbfs_to_volts(level), frequency2=tone)
            row += [spectrum.band_noise_dbfs(bits, [wanted]) - floor, spectrum.tone_dbfs(bits, tone)]
        rows.append(row)
    write_table(out, "variant(" + ",".join(name for name, _ in CAUSE_VARIANTS) + ") floor_dbfs "
                "rise_4p8m_db tone_4p8m_dbfs rise_10m_db tone_10m_dbfs", rows)
    return rows


def write_table(path, header, rows):
    with open(path, "w") as handle:
        handle.write(f"# {header}\n# written by model/run.py on the model with the block runs' parameters\n")
        for row in rows:
            handle.write(" ".join(f"{value:.6g}" for value in row) + "\n")


def bench_sweeps(args):
    work = signoff_work()
    model = Model(build(work), extract(work), work)
    known = ["spectrum", "level", "stf", "interferer", "overload", "causes"]
    chosen = args.sweep or known
    if set(chosen) - set(known):
        raise RunError(f"unknown sweep {sorted(set(chosen) - set(known))}")
    for name in chosen:
        rows = {"spectrum": record_spectrum, "level": sweep_level, "stf": sweep_stf,
                "interferer": sweep_interferer, "overload": sweep_overload, "causes": sweep_causes}[name](
                    model, os.path.join(work, f"sweep_{name}.txt"))
        if name == "spectrum":
            print(f"spectrum_sndr_db = {rows[0][1]:.2f}")
        elif name == "level":
            print(f"peak_sndr_db = {max(row[1] for row in rows):.2f}")
        elif name == "stf":
            tone = min(rows, key=lambda row: abs(row[0] - 10e6))
            print(f"stf_10m_db = {tone[1]:.2f}")
        elif name == "interferer":
            for tone, allowed in rows:
                print(f"allowed_{tone / 1e6:.0f}m_dbfs = {allowed:.2f}")
        elif name == "overload":
            print(f"overload_sndr_loss_db = {rows[0][0] - rows[0][1]:.2f}")
        else:
            for row, (label, _) in zip(rows, CAUSE_VARIANTS):
                print(f"rise_4p8m_{label}_db = {row[2]:.2f}")
                print(f"rise_10m_{label}_db = {row[4]:.2f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("model")
    commands.add_parser("agreement")
    interferer = commands.add_parser("interferer")
    interferer.add_argument("--cycles", type=int, default=4096)
    interferer.add_argument("interferers", nargs="*", default=["307:0", "641:6"],
                            help="BIN:DBFS of each interferer in the counted record (default 4.8 MHz at 0 dBFS, 10 MHz at +6)")
    sweeps = commands.add_parser("sweeps")
    sweeps.add_argument("sweep", nargs="*", help="spectrum, level, stf, interferer, overload, causes (default: all)")
    args = parser.parse_args(argv)
    try:
        {"model": bench_model, "agreement": bench_agreement, "interferer": bench_interferer,
         "sweeps": bench_sweeps}[args.command](args)
    except (RunError, spectrum.MeasureError, bitstream.MeasureError) as error:
        print(f"model: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

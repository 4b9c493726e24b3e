#!/usr/bin/env python3
"""A bench of signoff/vouqa.toml rerun with IBIAS scaled, devices as drawn: noise or power against bias."""
import argparse
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "vouqa.toml"
SCALES = [0.6, 0.8, 1.0, 1.25, 1.6, 2.0, 2.5]
NOMINAL_UA = 10.0
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
FAILED = re.compile(r"error|timestep too small|singular matrix", re.I)


class RunError(Exception):
    pass


def bench_entry(name):
    with open(CONFIG, "rb") as handle:
        for bench in tomllib.load(handle).get("bench", []):
            if bench.get("name") == name and ("deck" in bench or "command" in bench):
                return bench
    raise RunError(f"{CONFIG.name} has no bench named {name}")


def figures(text):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    return found


def run_command(bench, scale, folder):
    """A command bench with IBIAS times scale, which its decks take from VOUQA_BIAS_CURRENT."""
    result = subprocess.run(bench["command"], shell=True, cwd=ROOT, capture_output=True, text=True,
                            env=dict(os.environ, SIGNOFF_DIR=str(folder),
                                     VOUQA_BIAS_CURRENT=f"{NOMINAL_UA * scale * 1e-6:g}"))
    (folder / "command.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RunError(f"IBIAS x{scale:g}: the bench failed: {result.stdout[-300:]}{result.stderr[-300:]}")
    return figures(result.stdout)


def run_scale(bench, scale, work, told):
    """One run of the bench's deck and post with IBIAS times scale, in a folder of its own."""
    folder = work / f"ibias_{scale:g}"
    folder.mkdir(parents=True, exist_ok=True)
    if "command" in bench:
        return run_command(bench, scale, folder)
    # the deck's includes are relative to the root, and the noise post step reads the cells as cells.spice
    for name, target in [("benches", ROOT / "benches"), ("cells.spice", Path(told["SIGNOFF_NETLIST"]))]:
        if not (folder / name).exists():
            (folder / name).symlink_to(target)
    lines = (ROOT / bench["deck"]).read_text().splitlines()
    deck = [lines[0], f".include {told['SIGNOFF_HEADER']}", f".include {told['SIGNOFF_NETLIST']}"]
    deck += lines[1:]
    ends = [index for index, line in enumerate(deck) if line.strip().lower() == ".end"]
    if not ends:
        raise RunError(f"{bench['deck']} has no .end line")
    # the last definition of a parameter wins in ngspice, so this overrides benches/levels.inc
    deck.insert(ends[-1], f".param bias_current={NOMINAL_UA * scale:g}u")
    (folder / "deck.sp").write_text("\n".join(deck) + "\n")
    log = folder / "run.log"
    with open(log, "w") as handle:
        status = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, stdin=subprocess.DEVNULL,
                                stdout=handle, stderr=subprocess.STDOUT,
                                env=dict(os.environ, OMP_NUM_THREADS="1")).returncode
    text = log.read_text(errors="replace")
    problems = [line for line in text.splitlines() if FAILED.search(line)]
    if status != 0 or problems:
        raise RunError(f"IBIAS x{scale:g}: ngspice status {status}, {problems[:1]} (see {log})")
    found = figures(text)
    if "post" in bench:
        post = subprocess.run(bench["post"], shell=True, cwd=ROOT, capture_output=True, text=True,
                              env=dict(os.environ, SIGNOFF_DIR=str(folder)))
        if post.returncode != 0:
            raise RunError(f"IBIAS x{scale:g}: the post step failed: {post.stdout[-300:]}{post.stderr[-300:]}")
        found.update(figures(post.stdout))
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", help="a deck bench of signoff/vouqa.toml, for example noise or modulator")
    parser.add_argument("figure", help="the figure to print against IBIAS")
    parser.add_argument("--workers", type=int, default=4)
    args = parser.parse_args()
    told = {}
    for name in ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"]:
        if not os.environ.get(name):
            print(f"error: {name} is not set; run this from a signoff command bench")
            return 1
        told[name] = str(Path(os.environ[name]).resolve())
    try:
        bench = bench_entry(args.bench)
    except RunError as error:
        print(f"error: {error}")
        return 1
    work = Path(told["SIGNOFF_DIR"])

    def attempt(scale):
        try:
            found = run_scale(bench, scale, work, told)
        except RunError as error:
            return str(error)
        return found.get(args.figure, f"IBIAS x{scale:g} printed no {args.figure}")

    with ThreadPoolExecutor(max_workers=args.workers) as pool:
        results = list(pool.map(attempt, SCALES))
    failed = 0
    for scale, result in zip(SCALES, results):
        if isinstance(result, str):
            print(f"error: {result}")
            failed += 1
            continue
        tag = f"{scale:g}".replace(".", "p")
        print(f"{args.figure}_ibias_{tag} = {result:.4g}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())

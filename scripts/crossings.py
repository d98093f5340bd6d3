#!/usr/bin/env python3
"""Run each block's shortest bench once at every crossed corner of benches/crossings.toml."""

import argparse
import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = "benches/crossings.toml"

# crossing and the temperature that pins it, since rows with two temperatures would sweep both
CROSSINGS = {
    "ss_hot": 70,
    "ff_low_supply": 70,
    "ff_cold": 0,
    "sf": 27,
    "fs": 27,
    "ss_low_rc": 0,
    "ff_high_rc": 70,
}

# block and its shortest bench
BENCHES = {
    "bias": "startup",
    "ota": "ota_gain",
    "mdac loops": "loopgain",
    "mdac_caps": "mdac_gain",
    "comparator": "comparator_offset",
    "ramp": "ramp",
    "input_switch": "input_switch",
    "clkgen": "clkgen",
}


def run(crossing, temp, bench, out):
    folder = out / crossing / bench
    command = ["signoff", "sim", CONFIG, bench, "--corner", crossing, "--at", f"temp={temp}",
               "--samples", "0", "-j", "1", "--out", str(folder)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    lines = result.stdout.splitlines()
    # one line for the crossing itself, and one more for each supply of a row's own sweep
    figures = [line for line in lines if line.startswith(f"{bench} {crossing}")]
    rows = [line for line in lines if line.startswith("row ")]
    missed = [row for row in rows if ", met" not in row]
    # signoff sim exits non-zero on a missed row too, so only a missing figure line means no run
    if not figures or any(": " not in line for line in figures) or (result.returncode != 0 and not missed):
        return f"{crossing:14} {bench:18} failed to run, see {folder}", False
    verdict = "; ".join(missed) if missed else f"{len(rows)} rows met"
    if len(figures) == 1:
        runs = figures[0].split(": ", 1)[1]
    else:
        runs = " / ".join(line.removeprefix(f"{bench} ") for line in figures)
    return f"{crossing:14} {bench:18} {runs} | {verdict}", not missed


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/crossings")
    parser.add_argument("--only", nargs="*", default=None, help="benches to run")
    args = parser.parse_args()
    out = ROOT / args.out
    clean = True
    for crossing, temp in CROSSINGS.items():
        for bench in BENCHES.values():
            if args.only and bench not in args.only:
                continue
            line, met = run(crossing, temp, bench, out)
            print(line, flush=True)
            clean = clean and met
    sys.exit(0 if clean else 1)


if __name__ == "__main__":
    main()

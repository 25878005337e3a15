#!/usr/bin/env python3
"""logic: the controller's self-checking testbench in Icarus over a set of cases."""

import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "logic_cases.txt"
SOURCES = [ROOT / "rtl" / "ovecal_ctrl.sv", ROOT / "tb" / "ovecal_ctrl_tb.sv"]


def main():
    work = pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    work.mkdir(parents=True, exist_ok=True)
    cases = [line.split() for line in CASES.read_text().splitlines() if line.strip() and not line.startswith("#")]
    for case in cases:
        if len(case) not in (7, 8) or (len(case) == 8 and case[7] != "listed"):
            print(f"case line {' '.join(case)!r} does not hold seven fields and an optional 'listed'", file=sys.stderr)
            sys.exit(1)
    failures = 0
    unknowns = 0
    misses = []
    for number, case in enumerate(cases):
        repeats, offset, mismatch, noise, seed, stretch, fault = case[:7]
        listed = len(case) == 8
        binary = work / f"case{number}.vvp"
        parameters = [f"-Povecal_ctrl_tb.{name}={value}" for name, value in
                      (("REPEATS", repeats), ("OFFSET", offset), ("MISMATCH", mismatch), ("NOISE", noise), ("SEED", seed),
                       ("STRETCH", stretch), ("FAULT", fault))]
        subprocess.run(["iverilog", "-g2012", *parameters, "-o", str(binary), *map(str, SOURCES)], check=True)
        result = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, timeout=1800)
        (work / f"case{number}.log").write_text(result.stdout + result.stderr)
        summary = re.search(r"(?m)^(\d+) passed, (\d+) failed$", result.stdout)
        if not summary:
            print(f"case {number} ({' '.join(cases[number])}) ended without a summary", file=sys.stderr)
            sys.exit(1)
        failed = int(summary.group(2))
        unknown = len(re.findall(r"(?m)^FAIL: unknown output", result.stdout))

        # a listed case may miss the weight check only; any other failure counts
        if listed:
            weight_misses = re.findall(r"(?m)^FAIL: (bit \d+ is not flagged and its weight is .* LSB off)$", result.stdout)
            misses += [f"case {number}: {text}" for text in weight_misses]
            failed -= len(weight_misses)
        print(f"case {number}: REPEATS={repeats} offset={offset} mismatch={mismatch} noise={noise} seed={seed} "
              f"stretch={stretch} fault={fault}: "
              f"{summary.group(1)} passed, {failed} failed", flush=True)
        failures += failed
        unknowns += unknown
    for miss in misses:
        print(f"listed miss, {miss}")
    print(f"listed_misses = {len(misses)}")
    print(f"failures = {failures}")
    print(f"reset_unknowns = {unknowns}")


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""logic: the controller's self-checking testbench in Icarus over a set of cases."""

import os
import pathlib
import re
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "logic_cases.txt"
SOURCES = [ROOT / "rtl" / "ovecal_ctrl.sv", ROOT / "tb" / "ovecal_ctrl_tb.sv"]
COLUMNS = ("REPEATS", "OFFSET", "MISMATCH", "NOISE", "SEED", "STRETCH", "FAULT")
OPTIONS = {"bit": "STRETCH_BIT", "live": "LIVE", "ramp": "RAMP", "hold": "HOLD"}
PRODUCT_REPEATS = 16
PERIOD_NS = 12.5
LISTED = re.compile(r"(?m)^FAIL: (bit \d+ is not flagged and its weight is .* LSB off)$")
CODES = re.compile(r"(?m)^codes beyond 1 LSB of the true weights' code: (\d+), worst \d+ LSB$")


def read_cases():
    cases = []
    for line in CASES.read_text().splitlines():
        words = line.split()
        if not words or line.startswith("#"):
            continue
        parameters = dict(zip(COLUMNS, words[:7]))
        listed = False
        for word in words[7:]:
            name, _, value = word.partition("=")
            if word == "listed":
                listed = True
            elif name in OPTIONS and value:
                parameters[OPTIONS[name]] = value
            else:
                parameters = {}
                break
        if len(words) < 7 or len(parameters) < 7:
            print(f"case line {line!r} does not hold seven fields, options ({', '.join(OPTIONS)}) and an optional 'listed'",
                  file=sys.stderr)
            sys.exit(1)
        cases.append((line.strip(), parameters, listed))
    return cases


def main():
    work = pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    work.mkdir(parents=True, exist_ok=True)
    cases = read_cases()
    failures = 0
    unknowns = 0
    misses = []
    startup = []
    began = time.process_time()
    for number, (text, parameters, listed) in enumerate(cases):
        binary = work / f"case{number}.vvp"
        flags = [f"-Povecal_ctrl_tb.{name}={value}" for name, value in parameters.items()]
        subprocess.run(["iverilog", "-g2012", *flags, "-o", str(binary), *map(str, SOURCES)], check=True)
        result = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True)
        (work / f"case{number}.log").write_text(result.stdout + result.stderr)
        summary = re.search(r"(?m)^(\d+) passed, (\d+) failed$", result.stdout)
        unknown = re.search(r"(?m)^unknown outputs at (\d+) instants$", result.stdout)
        if not summary or not unknown:
            print(f"case {number} ({text}) ended without a summary", file=sys.stderr)
            sys.exit(1)
        failed = int(summary.group(2))

        # a listed case may miss the weight check and the codes that follow from the weights;
        # any other failure counts
        if listed:
            weight_misses = LISTED.findall(result.stdout)
            code_misses = CODES.search(result.stdout)
            if not code_misses:
                print(f"case {number} ({text}) printed no count of code misses", file=sys.stderr)
                sys.exit(1)
            misses += [f"case {number}: {miss}" for miss in weight_misses]
            if int(code_misses.group(1)):
                misses.append(f"case {number}: {code_misses.group(0)}")
            failed -= len(weight_misses) + int(code_misses.group(1))
        print(f"case {number}: {text}: {summary.group(1)} passed, {failed} failed, "
              f"{unknown.group(1)} unknown instants", flush=True)
        for line in re.findall(r"(?m)^FAIL: .*$", result.stdout)[:5]:
            print(f"  {line}")
        failures += failed
        unknowns += int(unknown.group(1))

        # start-up time of the product's repeat count, from reset to the first code
        if parameters["REPEATS"] == str(PRODUCT_REPEATS) and "HOLD" not in parameters:
            first = re.search(r"(?m)^first code ([0-9.]+) clocks after reset$", result.stdout)
            if not first:
                print(f"case {number} ({text}) printed no start-up time", file=sys.stderr)
                sys.exit(1)
            startup.append(float(first.group(1)))
    for miss in misses:
        print(f"listed miss, {miss}")
    if not startup:
        print(f"no case at {PRODUCT_REPEATS} repeats gave a start-up time", file=sys.stderr)
        sys.exit(1)
    print(f"reset to first code at {PRODUCT_REPEATS} repeats: {max(startup):.1f} clocks, "
          f"{max(startup) * PERIOD_NS / 1000:.2f} us at 80 MHz ({len(startup)} cases)")
    print(f"cpu seconds of the cases: {time.process_time() - began + sum(os.times()[2:4]):.1f}")
    print(f"listed_misses = {len(misses)}")
    print(f"failures = {failures}")
    print(f"reset_unknowns = {unknowns}")
    print(f"first_code_clocks = {max(startup):.1f}")


if __name__ == "__main__":
    main()

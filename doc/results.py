#!/usr/bin/env python3
"""Results table of the datasheet from a sign-off run."""

import argparse
import json
import math
import pathlib
import re
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[1]
CORNERS = ("tt", "ss_cold", "ff_hot")
SAMPLES = ("tt_sample_1", "tt_sample_2", "tt_sample_3")
EXTRACTED = "ovecal_cdac_array"


def load(path):
    """A configuration with the files it includes."""
    data = tomllib.loads(path.read_text())
    included = data.pop("include", None)
    if included:
        inner = load(ROOT / included)
        for key, value in data.items():
            if isinstance(value, list) and isinstance(inner.get(key), list):
                inner[key] = inner[key] + value
            else:
                inner[key] = value
        return inner
    return data


def printed(folder, figure):
    """The last value that a bench printed for a figure in one run folder."""
    for name in ("command.log", "run.log"):
        log = folder / name
        if log.exists():
            found = re.findall(rf"(?m)^\s*{re.escape(figure)}\s*=\s*(-?[0-9.eE+-]+)\s*$", log.read_text(errors="replace"))
            if found:
                return float(found[-1])
    return None


def source(bench, config):
    """What a bench simulates: transistors with schematic cells and the extracted array, the model, RTL or the flow."""
    if bench["name"] == "model":
        return "model"
    if bench["name"] == "logic":
        return "RTL"
    if bench["name"] == "flow":
        return "routed layout"
    drawn = {cell["name"] for cell in config.get("cell", []) if cell.get("layout")}
    if "deck" in bench:
        text = (ROOT / bench["deck"]).read_text()
        uses_drawn = any(name in text for name in drawn) or "ovecal_cdac.spice" in text
    else:
        uses_drawn = bool(drawn & set(bench.get("cell", [])))
    return "schematic, extracted array" if uses_drawn else "schematic"


def number(value):
    if value is None:
        return "not run"
    if abs(value) >= 100 or value == int(value):
        return f"{value:.0f}" if value == int(value) else f"{value:.1f}"
    return f"{value:.3g}"


def rows(config, report, build):
    """One line per row: figure at each corner, the bound, the source and signoff's status."""
    benches = {bench["name"]: bench for bench in config.get("bench", [])}
    status = {item["name"]: item["status"] for item in report["checks"]["spec"]["items"]}
    lines = []
    for spec in config.get("spec", []):
        bench_name, figure = spec["figure"].split(".", 1)
        bench = benches.get(bench_name)
        if bench is None:
            raise SystemExit(f"row {spec['name']} names bench {bench_name}, which the configuration lacks")
        folder = build / "spec" / bench_name
        if "no_corners" in bench:
            folders = {"tt": folder / "tt"}
        elif spec.get("samples"):
            folders = {sample: folder / sample for sample in SAMPLES}
        else:
            folders = {corner: folder / corner for corner in spec.get("corners", CORNERS)}
        values = {name: printed(path, figure) for name, path in folders.items()}
        if spec.get("samples"):
            known = [v for v in values.values() if v is not None]
            worst = (min(known) if "min" in spec else max(known)) if known else None
            cells = [f"{number(worst)} (worst of {len(SAMPLES)} mismatch draws)", "", ""]
        else:
            cells = [number(values[c]) if c in values else "" for c in CORNERS]
        bound = f"at least {spec['min']}" if "min" in spec else f"at most {spec['max']}"
        unit = spec.get("unit", "")
        kind = "stretch" if spec.get("stretch") else status.get(spec["name"], "not judged")
        origin = "model against " + source(bench, config) if figure == "model_lsb" else source(bench, config)
        lines.append(f"| {spec['name']} | {bound} {unit} | " + " | ".join(cells) + f" | {origin} | {kind} |")
    return lines


def merits(build):
    """Walden and Schreier figures of merit from the model's worst corner, with the analog power of the transistor sine."""
    power = printed(build / "spec" / "sine" / "tt", "power_uw")
    if power is None:
        raise SystemExit("the sine bench's log at tt lacks power_uw")
    found = {corner: printed(build / "spec" / "model" / corner, "sndr_db") for corner in CORNERS}
    if any(value is None for value in found.values()):
        raise SystemExit(f"the model bench's logs lack sndr_db: {found}")
    corner = min(found, key=found.get)
    sndr = found[corner]
    rate = 5e6
    enob = (sndr - 1.76) / 6.02
    walden = power * 1e-6 / (2 ** enob * rate)
    schreier = sndr + 10 * math.log10(rate / 2 / (power * 1e-6))
    logic = printed(build / "spec" / "flow" / "tt", "power_uw")
    lines = [
        f"| figure of merit (SNDR of the model's 200 instances at {corner}, 5th percentile, {sndr:.2f} dB; "
        f"analog power of the transistor sine at tt) | value |",
        "|---|---|",
        f"| ENOB | {enob:.2f} bits |",
        f"| Walden, P / (2^ENOB fs) | {walden * 1e15:.1f} fJ per step |",
        f"| Schreier, SNDR + 10 log10(fs / 2P) | {schreier:.1f} dB |",
        f"| controller power at the fast corner, the timer's default activity, not included above (flow) | "
        + (f"{logic:.1f} uW |" if logic is not None else "not reported by the flow |"),
        "",
    ]
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("build", type=pathlib.Path, help="signoff's folder of the run, for example build/signoff/ovecal")
    parser.add_argument("--run", required=True, help="the run, for example 'CI on a clean clone of commit abc1234'")
    parser.add_argument("--config", type=pathlib.Path, default=ROOT / "signoff" / "ovecal.toml")
    parser.add_argument("--output", type=pathlib.Path, default=ROOT / "doc" / "datasheet.md")
    arguments = parser.parse_args()

    # read signoff's report and the rows it judged
    report_path = arguments.build / "report.json"
    if not report_path.exists():
        sys.exit(f"{report_path} is missing")
    report = json.loads(report_path.read_text())
    config = load(arguments.config)
    print(f"reading {report_path}, verdict {report['verdict']}", flush=True)

    table = rows(config, report, arguments.build)
    block = "\n".join([
        "<!-- results: generated by doc/results.py from signoff's report; do not edit by hand -->",
        "",
        f"Every figure below is from {arguments.run}, which ended SIGNOFF {report['verdict']}. "
        "Transistor benches simulate the leaf cells from their schematics and the capacitor array "
        "extracted from its layout. A status of fail marks a row on the list of open items.",
        "",
        "| row | bound | tt | ss_cold | ff_hot | source | status |",
        "|---|---|---|---|---|---|---|",
        *table,
        "",
        *merits(arguments.build),
        "<!-- end of results -->",
    ])

    # replace the block between the markers
    text = arguments.output.read_text()
    start = text.find("<!-- results:")
    end = text.find("<!-- end of results -->")
    if start < 0 or end < start:
        sys.exit(f"{arguments.output} has no results markers")
    arguments.output.write_text(text[:start] + block + text[end + len("<!-- end of results -->"):])
    print(f"wrote {len(table)} rows to {arguments.output}", flush=True)


if __name__ == "__main__":
    main()

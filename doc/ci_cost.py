#!/usr/bin/env python3
"""CI cost table: wall and CPU minutes of every run in a sign-off report folder."""

import pathlib
import re
import sys

CPU_LINE = re.compile(r"(?m)^bench CPU ([0-9.]+) minutes")


def runs(report):
    """Each run's folder with its configuration part, bench, corner or draw, and log."""
    for log in sorted(report.rglob("*.log.cmd")):
        folder = log.parent
        parts = folder.relative_to(report).parts
        if "spec" not in parts:
            continue
        where = parts.index("spec")
        part = "spec" if where == 0 else f"fault {parts[1]}"
        bench, corner = parts[where + 1], parts[where + 2] if len(parts) > where + 2 else "-"
        yield part, bench, corner, log, folder / log.name.removesuffix(".cmd")


def main():
    report = pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/ovecal")
    rows = []
    for part, bench, corner, started, finished in runs(report):
        if not finished.exists():
            raise SystemExit(f"{finished} is missing; the run did not finish")
        wall = (finished.stat().st_mtime - started.stat().st_mtime) / 60
        # read the bench's own CPU line; a plain deck runs ngspice on one thread, so its wall time stands
        found = CPU_LINE.findall(finished.read_text(errors="replace"))
        cpu, source = (float(found[-1]), "bench") if found else (wall, "wall")
        rows.append((part, bench, corner, wall, cpu, source))
    if not rows:
        raise SystemExit(f"no runs under {report}")

    print("| part | bench | corner or draw | wall min | CPU min | CPU from |")
    print("|---|---|---|---|---|---|")
    for part, bench, corner, wall, cpu, source in rows:
        print(f"| {part} | {bench} | {corner} | {wall:.1f} | {cpu:.1f} | {source} |")
    total = sum(row[4] for row in rows)
    print(f"| all | | | {sum(row[3] for row in rows):.1f} | {total:.1f} | |")
    for bench in sorted({row[1] for row in rows}):
        print(f"{bench}: {sum(row[4] for row in rows if row[1] == bench):.1f} CPU minutes", file=sys.stderr)


if __name__ == "__main__":
    main()

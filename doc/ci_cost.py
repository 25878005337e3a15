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


def table(report):
    """Each run's part, bench, corner, wall minutes, CPU minutes and where the CPU figure came from."""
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
    return rows


def main():
    folders = [pathlib.Path(name) for name in sys.argv[1:]] or [pathlib.Path("build/signoff/ovecal")]
    if len(folders) == 1:
        rows = table(folders[0])
        print("| part | bench | corner or draw | wall min | CPU min | CPU from |")
        print("|---|---|---|---|---|---|")
        for part, bench, corner, wall, cpu, source in rows:
            print(f"| {part} | {bench} | {corner} | {wall:.1f} | {cpu:.1f} | {source} |")
        print(f"| all | | | {sum(row[3] for row in rows):.1f} | {sum(row[4] for row in rows):.1f} | |")
        return

    # compare two reports bench by bench
    old, new = table(folders[0]), table(folders[1])
    keys = sorted({(row[0], row[1]) for row in old + new}, key=lambda key: (key[0] != "spec", key))
    print("| part | bench | runs before | CPU min before | runs after | CPU min after |")
    print("|---|---|---|---|---|---|")
    for part, bench in keys:
        before = [row for row in old if row[:2] == (part, bench)]
        after = [row for row in new if row[:2] == (part, bench)]
        print(f"| {part} | {bench} | {len(before)} | {sum(row[4] for row in before):.1f} | "
              f"{len(after)} | {sum(row[4] for row in after):.1f} |")
    total_old, total_new = sum(row[4] for row in old), sum(row[4] for row in new)
    print(f"| all | | {len(old)} | {total_old:.1f} | {len(new)} | {total_new:.1f} |")
    print(f"\nafter against before: {total_new / total_old:.0%}")


if __name__ == "__main__":
    main()

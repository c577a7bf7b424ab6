#!/usr/bin/env python3
# ==============================================================================
# sim_time.py  CPU time and peak memory of a sign-off run's simulations
# ==============================================================================
"""Reads the line that scripts/run_usage.py leaves in every deck's run.log
under a signoff output folder (build/signoff/NAME) and prints one table row
for each bench and each planted fault, with the total."""

import argparse
import collections
import pathlib
import re
import sys

USAGE = re.compile(r"run usage: cpu (\d+(?:\.\d+)?) s, peak (\d+(?:\.\d+)?) MiB$")


class UsageError(Exception):
    pass


def usage_of(log):
    """(CPU seconds, peak MiB) of one run, from its log."""
    if not log.is_file():
        raise UsageError(f"{log}: no log")
    found = [line for line in log.read_text(errors="replace").splitlines() if "run usage:" in line]
    if len(found) != 1:
        raise UsageError(f"{log}: {len(found)} usage lines, not 1")
    match = USAGE.search(found[0].rstrip())
    if match is None:
        raise UsageError(f"{log}: garbled usage line {found[0].strip()!r}")
    return float(match[1]), float(match[2])


def runs(folder):
    """{(fault or "", bench): [(run, CPU seconds, peak MiB)]} of every deck run
    and of every command run that leaves a usage line, and the names of the
    command benches that leave none."""
    folder = pathlib.Path(folder)
    if not folder.is_dir():
        raise UsageError(f"{folder}: no such folder")
    table = collections.defaultdict(list)
    commands = set()
    for place in sorted({path.parent for path in folder.rglob("*") if path.name in ("run.sp", "run.log", "header.spice")}):
        parts = place.relative_to(folder).parts
        if "spec" not in parts or len(parts) != parts.index("spec") + 3:
            continue
        fault = parts[parts.index("faults") + 1] if "faults" in parts[:parts.index("spec")] else ""
        bench, run = parts[-2], parts[-1]
        if not (place / "run.sp").is_file():
            # A command bench that runs ngspice itself prints the usage of
            # all its runs into its own log
            log = place / "command.log"
            if log.is_file() and "run usage:" in log.read_text(errors="replace"):
                table[fault, bench].append((run, *usage_of(log)))
            else:
                commands.add((fault, bench))
            continue
        table[fault, bench].append((run, *usage_of(place / "run.log")))
    if not table:
        raise UsageError(f"{folder}: no deck runs")
    return dict(table), sorted(commands)


def rows(table):
    """(bench, fault, runs, CPU seconds, peak MiB), sign-off benches first."""
    ordered = sorted(table, key=lambda key: (key[0] != "", key))
    return [(bench, fault, len(table[fault, bench]), sum(cpu for _, cpu, _ in table[fault, bench]),
             max(peak for _, _, peak in table[fault, bench])) for fault, bench in ordered]


def render(table, commands):
    lines = ["| Testbench | Fault | Runs | CPU time (s) | Peak memory (MiB) |",
             "|---|---|---|---|---|"]
    found = rows(table)
    for bench, fault, count, cpu, peak in found:
        lines.append(f"| {bench} | {fault} | {count} | {cpu:.0f} | {peak:.0f} |")
    total = sum(row[3] for row in found)
    lines.append(f"| total | | {sum(row[2] for row in found)} | {total:.0f} | {max(row[4] for row in found):.0f} |")
    for fault, bench in commands:
        lines.append(f"| {bench} | {fault} | command | not measured | not measured |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="sim_time.py")
    parser.add_argument("folder", help="a signoff output folder, such as build/signoff/ammportfile")
    arguments = parser.parse_args(argv)
    try:
        table, commands = runs(arguments.folder)
    except (UsageError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(render(table, commands))
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
# ==============================================================================
# run_usage.py  CPU time and peak memory of the calling ngspice
# ==============================================================================
"""Run from a deck's .control by `shell`, last. Prints one line for
scripts/sim_time.py, worded so that signoff does not take it for a figure."""

import os
import sys

SIMULATOR = "ngspice"


def field(pid, name):
    with open(f"/proc/{pid}/status") as handle:
        for line in handle:
            key, _, value = line.partition(":")
            if key == name:
                return value.split()
    raise RuntimeError(f"no {name} for process {pid}")


def simulator_pid():
    # The shell that ngspice starts may or may not stay between it and us.
    pid = os.getppid()
    while pid > 1:
        with open(f"/proc/{pid}/comm") as handle:
            if handle.read().strip() == SIMULATOR:
                return pid
        pid = int(field(pid, "PPid")[0])
    raise RuntimeError(f"no {SIMULATOR} among the parents of process {os.getpid()}")


def main():
    pid = simulator_pid()
    with open(f"/proc/{pid}/stat") as handle:
        # The command name may hold spaces, so fields count from its closing bracket
        fields = handle.read().rsplit(")", 1)[1].split()
    ticks = os.sysconf("SC_CLK_TCK")
    cpu_s = (int(fields[11]) + int(fields[12])) / ticks
    peak_kib, unit = field(pid, "VmHWM")
    if unit != "kB":
        raise RuntimeError(f"VmHWM in {unit}")
    print(f"run usage: cpu {cpu_s:.2f} s, peak {int(peak_kib) / 1024:.1f} MiB")


if __name__ == "__main__":
    try:
        main()
    except (OSError, RuntimeError, ValueError, IndexError) as error:
        print(f"run usage: unknown ({error})")
        sys.exit(1)

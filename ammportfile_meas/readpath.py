# ==============================================================================
# readpath.py  clock-to-RDATA of the read path bench
# ==============================================================================

import argparse
import os
import sys

from ammportfile_meas import MeasurementError, parse_number, print_figures, run, signoff_dir
from ammportfile_meas import delay, wrdata

# ------------------------------------------------------------------------------
# Files and settings
# ------------------------------------------------------------------------------

FILE       = "readpath.txt"
EVENTS     = "readpath_events.txt"
SETTINGS   = ("edge", "vdd", "window")
VECTORS    = ("time", "clk", "rwl", "rdata0", "rdata1")
WINDOW     = 8e-9

# A read still running at the end of the window is printed as the window, so
# the window must reach past the 5 ns that a read is allowed
SHORTEST_WINDOW = 5e-9
EDGE_SLACK = 1e-9

# Direction of RDATA after the edge that reads each value
RDATA_EDGE = {"0": "fall", "1": "rise"}

HELP = f"""\
Print the read path's delays from $SIGNOFF_DIR/{FILE}, a wrdata table with
scale time and the vectors clk, rwl, rdata0 (the column that reads a zero)
and rdata1 (the column that reads a one), both read at one edge.

Each setting is taken from the command line, else from
$SIGNOFF_DIR/{EVENTS} (lines such as "edge = 11n"). The edge is the rising
CLK 50% point within 1 ns of its time, and every crossing must follow it
within the window (default 8n, at least 5n). Delays are 50% to 50% of vdd.
A read whose RDATA has not passed 50% either way by the end of the window
is printed as the window.

Figures printed in ns: t_read0_ns and t_read1_ns (CLK to RDATA),
t_clk_rwl_ns, and t_rwl_rdata0_ns and t_rwl_rdata1_ns.
"""


def read_events(path):
    settings = {}
    if not os.path.exists(path):
        return settings
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            if not line.strip():
                continue
            name, equals, value = line.partition("=")
            name = name.strip()
            if not equals or name not in SETTINGS:
                raise MeasurementError(f"{path}:{number}: expected one of {', '.join(SETTINGS)} = value")
            settings[name] = parse_number(value)
    return settings


def settle(given, directory):
    settings = read_events(os.path.join(directory, EVENTS))
    for name, value in given.items():
        if value is not None:
            settings[name] = parse_number(value)
    settings.setdefault("window", WINDOW)
    missing = [name for name in SETTINGS if name not in settings]
    if missing:
        raise MeasurementError(f"no value for {', '.join(missing)}")
    for name in ("vdd", "window"):
        if settings[name] <= 0:
            raise MeasurementError(f"{name} must be positive")
    if settings["window"] < SHORTEST_WINDOW:
        raise MeasurementError(f"window must be at least {SHORTEST_WINDOW * 1e9:g} ns")
    return settings


def read_time(time, rdata, half, edge, start, limit):
    """Time at which RDATA crosses half in the direction of the read.

    A read whose RDATA does not pass half in either direction before the
    limit has not ended within the window, and the limit, or the end of the
    run where that comes first, is returned as a lower bound, so that a row
    of every sample fails on it instead of losing the sample. A crossing the
    other way is an error.
    """
    try:
        return delay.crossing(time, rdata, half, edge, start, limit)
    except MeasurementError:
        other = "fall" if edge == "rise" else "rise"
        try:
            delay.crossing(time, rdata, half, other, start, limit)
        except MeasurementError:
            print(f"RDATA did not {edge} past {half:.4g} V within the window: "
                  f"the read is printed as the window", file=sys.stderr)
            # The run may end a little before the window does
            return min(limit, float(time[-1]))
        raise


def figures(vectors, edge, vdd, window=WINDOW):
    """Return the delays as (name, ns) pairs."""
    missing = [name for name in VECTORS if name not in vectors]
    if missing:
        raise MeasurementError(f"no vector {', '.join(missing)} among {list(vectors)}")
    time = vectors["time"]
    half = vdd / 2

    clk = delay.crossing(time, vectors["clk"], half, "rise", edge - EDGE_SLACK, edge + EDGE_SLACK)
    limit = clk + window
    rwl = delay.crossing(time, vectors["rwl"], half, "rise", clk, limit)
    rdata = {value: read_time(time, vectors[f"rdata{value}"], half, edge_of, rwl, limit)
             for value, edge_of in RDATA_EDGE.items()}

    nano = 1e9
    return [
        ("t_read0_ns",      (rdata["0"] - clk) * nano),
        ("t_read1_ns",      (rdata["1"] - clk) * nano),
        ("t_clk_rwl_ns",    (rwl - clk) * nano),
        ("t_rwl_rdata0_ns", (rdata["0"] - rwl) * nano),
        ("t_rwl_rdata1_ns", (rdata["1"] - rwl) * nano),
    ]


def main():
    parser = argparse.ArgumentParser(
        prog="python3 -m ammportfile_meas.readpath", description=HELP,
        formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--edge", metavar="TIME", help="time of the timed CLK edge")
    parser.add_argument("--vdd", metavar="VOLTS", help="supply, for the 50%% levels")
    parser.add_argument("--window", metavar="TIME", help="longest wait for a crossing")
    arguments = parser.parse_args()

    directory = signoff_dir()
    settings = settle({name: getattr(arguments, name) for name in SETTINGS}, directory)
    vectors = wrdata.columns(os.path.join(directory, FILE))
    print_figures(figures(vectors, settings["edge"], settings["vdd"], settings["window"]))


if __name__ == "__main__":
    run(main)

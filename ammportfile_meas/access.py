# ==============================================================================
# access.py  read access time and its stage delays
# ==============================================================================

import argparse
import os
import sys

from ammportfile_meas import MeasurementError, parse_number, print_figures, run, signoff_dir
from ammportfile_meas import delay, wrdata

# ------------------------------------------------------------------------------
# Files and settings
# ------------------------------------------------------------------------------

FILE        = "access.txt"
EVENTS      = "access_events.txt"
SETTINGS    = ("read0", "read1", "vdd", "trip", "window")
OPTIONAL    = ("write_errors",)
WINDOW      = 10e-9
EDGE_SLACK  = 1e-9

# Direction of RWL, RBL, RX and RDATA after the edge of each case
DIRECTIONS = {
    "read0": ("rise", "fall", "rise", "fall"),
    "read1": ("rise", "rise", "fall", "rise"),
}

HELP = f"""\
Print the read access time from $SIGNOFF_DIR/{FILE}, a wrdata table with
scale time and the vectors clk, rwl, rbl, rx and rdata. Each of the last
four may instead come as a pair, such as rbl0 and rbl1, for the read-0 and
read-1 cases. RBL carries Q, RX
is the inverted receiver output and RDATA follows Q.

Each setting is taken from the command line, else from
$SIGNOFF_DIR/{EVENTS} (lines such as "read0 = 20n"), and vdd last from
$SIGNOFF_VDD. Times and voltages are in seconds and volts, and take SPICE
suffixes. A line write_errors = N in the events file, from a bench that
writes another row beside the read, fails the run unless N is 0.

The edge of a case is the rising CLK 50% point within 1 ns of its time.
Every crossing of a case must follow its edge within the window. Delays
are 50% to 50%, except that RBL is taken at the receiver trip.

Figures printed in ns: t_access_ns (the worse of t_read0_ns and
t_read1_ns) and the stages of the worse case, t_clk_rwl_ns,
t_rwl_rbl_ns, t_rbl_rx_ns and t_rbl_rdata_ns. The stages t_clk_rwl_ns,
t_rwl_rbl_ns and t_rbl_rdata_ns add up to t_access_ns.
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
            if not equals or name not in SETTINGS + OPTIONAL:
                raise MeasurementError(f"{path}:{number}: expected one of {', '.join(SETTINGS + OPTIONAL)} = value")
            settings[name] = parse_number(value)
    return settings


def settle(arguments, directory):
    settings = read_events(os.path.join(directory, EVENTS))
    for name in SETTINGS:
        given = getattr(arguments, name)
        if given is not None:
            settings[name] = parse_number(given)
    if "vdd" not in settings and os.environ.get("SIGNOFF_VDD"):
        settings["vdd"] = parse_number(os.environ["SIGNOFF_VDD"])
    settings.setdefault("window", WINDOW)

    missing = [name for name in SETTINGS if name not in settings]
    if missing:
        raise MeasurementError(f"no value for {', '.join(missing)}")
    for name in ("vdd", "trip", "window"):
        if settings[name] <= 0:
            raise MeasurementError(f"{name} must be positive")
    if settings["trip"] >= settings["vdd"]:
        raise MeasurementError("the receiver trip must lie below the supply")

    # A bench that writes beside its read counts the bits that the write
    # missed. A read timed beside a failed write times the wrong cycle.
    if settings.get("write_errors", 0) != 0:
        raise MeasurementError(f"the write beside the read missed {settings['write_errors']:g} bits")
    return settings


def per_case(vectors, path):
    """The RWL, RBL, RX and RDATA waves of each case.

    A wave named with a trailing 0 or 1 belongs to the read-0 or read-1 case,
    so that the two reads can come from two columns of one edge, and a plain
    name serves both cases.
    """
    waves = {"read0": {}, "read1": {}}
    for name in ("rwl", "rbl", "rx", "rdata"):
        if f"{name}0" in vectors and f"{name}1" in vectors:
            waves["read0"][name] = vectors[f"{name}0"]
            waves["read1"][name] = vectors[f"{name}1"]
        elif name in vectors:
            waves["read0"][name] = waves["read1"][name] = vectors[name]
        else:
            raise MeasurementError(f"{path}: needs {name}, or {name}0 and {name}1")
    return waves


def measure(time, clock, waves, edge_time, direction, vdd, trip, window):
    """Return the crossing times of one read case."""
    half = vdd / 2
    rwl_edge, rbl_edge, rx_edge, rdata_edge = direction

    clk = delay.crossing(time, clock, half, "rise", edge_time - EDGE_SLACK, edge_time + EDGE_SLACK)
    limit = clk + window
    return {
        "clk":   clk,
        "rwl":   delay.crossing(time, waves["rwl"], half, rwl_edge, clk, limit),
        "rbl":   delay.crossing(time, waves["rbl"], trip, rbl_edge, clk, limit),
        "rx":    delay.crossing(time, waves["rx"], half, rx_edge, clk, limit),
        "rdata": delay.crossing(time, waves["rdata"], half, rdata_edge, clk, limit),
    }


def figures(vectors, waves, settings):
    """Return the figures as (name, ns) pairs, and the worse case."""
    crossings = {}
    for case, direction in DIRECTIONS.items():
        crossings[case] = measure(vectors["time"], vectors["clk"], waves[case], settings[case], direction,
                                  settings["vdd"], settings["trip"], settings["window"])

    access = {case: times["rdata"] - times["clk"] for case, times in crossings.items()}
    worst, case = delay.worst(access)
    times = crossings[case]
    nano = 1e9
    return [
        ("t_access_ns",    worst * nano),
        ("t_read0_ns",     access["read0"] * nano),
        ("t_read1_ns",     access["read1"] * nano),
        ("t_clk_rwl_ns",   (times["rwl"] - times["clk"]) * nano),
        ("t_rwl_rbl_ns",   (times["rbl"] - times["rwl"]) * nano),
        ("t_rbl_rx_ns",    (times["rx"] - times["rbl"]) * nano),
        ("t_rbl_rdata_ns", (times["rdata"] - times["rbl"]) * nano),
    ], case


def main():
    parser = argparse.ArgumentParser(
        prog="python3 -m ammportfile_meas.access", description=HELP,
        formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--read0", metavar="TIME", help="time of the CLK edge that reads a zero")
    parser.add_argument("--read1", metavar="TIME", help="time of the CLK edge that reads a one")
    parser.add_argument("--vdd", metavar="VOLTS", help="supply, for the 50%% levels")
    parser.add_argument("--trip", metavar="VOLTS", help="receiver trip, the RBL level")
    parser.add_argument("--window", metavar="TIME", help="longest wait for a crossing (default 10n)")
    arguments = parser.parse_args()

    directory = signoff_dir()
    settings = settle(arguments, directory)
    path = os.path.join(directory, FILE)
    vectors = wrdata.read(path)
    for name in ("time", "clk"):
        if name not in vectors:
            raise MeasurementError(f"{path}: no vector {name} among {list(vectors)}")

    results, case = figures(vectors, per_case(vectors, path), settings)
    print(f"worst case {case}", file=sys.stderr)
    print_figures(results)


if __name__ == "__main__":
    run(main)

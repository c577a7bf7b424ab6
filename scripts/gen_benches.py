#!/usr/bin/env python3
# ==============================================================================
# gen_benches.py  types out the stimulus of the macro benches
# ==============================================================================
"""Writes the sources of benches/march.sp and benches/power.sp from the
traffic plan in ammportfile_meas/pattern.py, which also scores the reads."""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from ammportfile_meas import pattern  # noqa: E402

EDGE_NS = 0.1
# Inputs change 1 ns after the edge before the one that captures them.
LAUNCH_NS = 1.0
# The march's inputs pass through host flops on CLK, which take them one
# edge before the macro does.
HOST_FLOP_CYCLES = 1


def pwl(name, node, changes):
    """A PWL source from (time in ns, level 0 or 1) pairs."""
    points = [f"0 {'{vdd}' if changes[0][1] else 0}"]
    level = changes[0][1]
    for time, value in changes[1:]:
        if value == level:
            continue
        points.append(f"{time:.2f}n {'{vdd}' if level else 0}")
        points.append(f"{time + EDGE_NS:.2f}n {'{vdd}' if value else 0}")
        level = value
    return f"V{name} {node} 0 pwl({' '.join(points)})"


def stimulus(plan, early_cycles=0):
    """Sources of a plan, launched early_cycles more edges ahead of the edge
    that captures them."""
    launch = [pattern.FIRST_ACCESS_NS - (1 + early_cycles) * pattern.PERIOD_NS + LAUNCH_NS
              + cycle * pattern.PERIOD_NS for cycle in range(len(plan))]
    end = launch[-1] + pattern.PERIOD_NS
    lines = []

    def source(name, node, values):
        changes = [(0.0, values[0])] + list(zip(launch, values)) + [(end, 0)]
        lines.append(pwl(name, node, changes))

    source("we", "we_src", [enable for enable, _, _, _ in plan])
    for bit in range(4):
        source(f"waddr{bit}", f"waddr_src{bit}", [(row >> bit) & 1 for _, row, _, _ in plan])
    for bit in range(pattern.BITS):
        source(f"wdata{bit}", f"wdata_src{bit}", [(word >> bit) & 1 for _, _, word, _ in plan])
    for bit in range(4):
        source(f"raddr{bit}", f"raddr_src{bit}", [(row >> bit) & 1 for _, _, _, row in plan])
    return lines


def edge_stimulus(edges):
    """Sources for a schedule of pattern.Edge, each value launched 1 ns after
    the edge before the one that captures it."""
    launch = [pattern.edge_ns(index - 1) + LAUNCH_NS for index in range(len(edges))]
    end = pattern.edge_ns(len(edges))
    lines = []

    def source(name, node, values):
        changes = [(0.0, values[0])] + list(zip(launch[1:], values[1:])) + [(end, 0)]
        lines.append(pwl(name, node, changes))

    source("sleep", "sleep_src", [edge.sleep for edge in edges])
    source("we", "we_src", [edge.enable for edge in edges])
    for bit in range(4):
        source(f"waddr{bit}", f"waddr_src{bit}", [(edge.write_row >> bit) & 1 for edge in edges])
    for bit in range(pattern.BITS):
        source(f"wdata{bit}", f"wdata_src{bit}", [(edge.word >> bit) & 1 for edge in edges])
    for bit in range(4):
        source(f"raddr{bit}", f"raddr_src{bit}", [(edge.read_row >> bit) & 1 for edge in edges])
    return lines


def sleep_clock(shift_ns, from_ns, end_ns):
    """The host flop's clock, in phase with CLK and late by shift_ns after from_ns."""
    points = ["0 0"]
    edge = pattern.FIRST_EDGE_NS
    while edge < end_ns:
        rise = edge + (shift_ns if edge >= from_ns else 0.0)
        points += [f"{rise:.2f}n 0", f"{rise + EDGE_NS:.2f}n {{vdd}}",
                   f"{rise + pattern.PERIOD_NS / 2:.2f}n {{vdd}}",
                   f"{rise + pattern.PERIOD_NS / 2 + EDGE_NS:.2f}n 0"]
        edge += pattern.PERIOD_NS
    return f"Vsleepclk sleep_clk_src 0 pwl({' '.join(points)})"


def drain(windows):
    """Gate of the bench device that empties VDDV in each window."""
    points = ["0 0"]
    for start, stop in windows:
        points += [f"{start:.2f}n 0", f"{start + EDGE_NS:.2f}n {{vdd}}",
                   f"{stop:.2f}n {{vdd}}", f"{stop + EDGE_NS:.2f}n 0"]
    return f"Vdrain drain_gate 0 pwl({' '.join(points)})"


def access_contents():
    """Rows 0 and 15 hold 0x5555 and every other row, the dummy rows too,
    0xAAAA. Row 0 is written beside the timed read."""
    return contents([0x5555] + [0xAAAA] * (pattern.ROWS - 2) + [0x5555], dummy_word=0xAAAA)


# Rows of the read beside wtiming's writes, holding ones and zeros
WTIMING_READ_ONES = 7
WTIMING_READ_ZEROS = 8


def wtiming_contents():
    """Row 0 holds 0xAAAA and row 15 0x5555, so both writes flip every cell.
    Row 7 holds 0xFFFF and row 8 0x0000, so every RBL, receiver and RDATA
    switches when the read beside the writes moves between them."""
    words = [pattern.checkerboard(row) for row in range(pattern.ROWS)]
    words[0] = 0xAAAA
    words[pattern.ROWS - 1] = 0x5555
    words[WTIMING_READ_ONES] = 0xFFFF
    words[WTIMING_READ_ZEROS] = 0x0000
    return contents(words)


def initial_contents():
    return contents([pattern.initial(row) for row in range(pattern.ROWS)])


def cleared_contents():
    """Every cell holds zero, the dummy ring too, so every QB pull-down is off
    with the whole supply across it."""
    return contents([0] * pattern.ROWS, dummy_word=0, dummy_columns=True)


def contents(words, dummy_word=None, dummy_columns=False):
    """.ic lines for the latches, by row, for the two dummy rows on the bit
    lines when dummy_word is given, and for the dummy columns, corners
    included, holding dummy_word when dummy_columns is set."""
    cells = [(f"r{row}c{bit}", (word >> bit) & 1) for row, word in enumerate(words)
             for bit in range(pattern.BITS)]
    if dummy_word is not None:
        cells += [(f"d{side}c{bit}", (dummy_word >> bit) & 1)
                  for side in ("bottom", "top") for bit in range(pattern.BITS)]
    if dummy_columns:
        cells += [(f"d{side}r{row}", dummy_word & 1)
                  for side in ("left", "right") for row in range(pattern.ROWS + 2)]
    nodes = []
    for name, high in cells:
        nodes.append(f"v(xtb.xdut.xarray.x{name}_q)={'{vdd}' if high else 0}")
        nodes.append(f"v(xtb.xdut.xarray.x{name}_qb)={0 if high else '{vdd}'}")
    return [".ic " + " ".join(nodes[start:start + 4]) for start in range(0, len(nodes), 4)]


def write_block(name, lines):
    path = pathlib.Path("benches") / f"{name}_stimulus.spice"
    header = ["* " + "=" * 78, f"* {name}_stimulus.spice  sources of the {name} bench", "* " + "=" * 78,
              "* Generated by scripts/gen_benches.py from ammportfile_meas/pattern.py.", ""]
    path.write_text("\n".join(header + lines) + "\n")


def main():
    write_block("march", stimulus(pattern.cycles("march"), HOST_FLOP_CYCLES) + [""] + initial_contents())
    write_block("power", stimulus(pattern.cycles("power")) + [""] + initial_contents())
    write_block("wake", edge_stimulus(pattern.wake_schedule()) + [""]
                + [sleep_clock(pattern.WAKE_LATE_SHIFT_NS, pattern.WAKE_LATE_FROM_NS, pattern.WAKE_END_NS)]
                + [drain(pattern.WAKE_DISCHARGE_NS)] + [""] + initial_contents())
    asleep = [pattern.Edge(sleep=1) for _ in range(51)]
    write_block("sleep", edge_stimulus(asleep) + [drain(pattern.SLEEP_DISCHARGE_NS)] + [""]
                + cleared_contents())
    write_block("access", access_contents())
    write_block("wtiming", wtiming_contents())


if __name__ == "__main__":
    main()

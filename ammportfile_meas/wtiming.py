# ==============================================================================
# wtiming.py  write pulse width, release and start margins
# ==============================================================================

import argparse
import os
import re

import numpy as np

from ammportfile_meas import MeasurementError, print_figures, run, signoff_dir
from ammportfile_meas import delay, wrdata

FILE = "wtiming.txt"
NEEDED = ("time", "clk", "vdd", "vddv", "wwla", "wwlb", "en", "enb")
GROUPS = ("wbl", "addr", "qzero", "idle", "rbl", "rdata")

HELP = f"""\
Print the write timing figures from $SIGNOFF_DIR/{FILE}, a wrdata table
with scale time and the vectors {', '.join(NEEDED[1:])}, and the numbered
groups wbl0.., addr0.., qzero0.., idle0.., rbl0.. and rdata0...

Row A is written in one cycle (wwla) and row B in the next (wwlb) with the
inverse word, so the bit lines of flipping bits change between the two
writes. The start margins are the worse of the starts of A and B, each
taken from the clock edge before it. en and enb are the write drivers' enable and its inverse, addr the
write address where it meets the enable in the predecoders, qzero the Q of
the cells of A written to zero, and idle the wordlines of the other rows.
rbl and rdata are the read bit lines and RDATA of the read beside the
writes, each of which must switch in B's cycle, so that the droop is judged
with a whole read switching beside the write that flips every WBL. The
droop is the worse of A's and B's pulses.

Figures: wwl_pulse_ns, vddv_droop_v, release_lead_ns, start_margin_ns,
start_enable_margin_ns, q_zero_peak_v and wwl_glitch_v. Levels are
fractions of VDD (the median of vdd), except the 50 % points of the
wordlines, which are taken at half the median of vddv.
"""

NANO = 1e9
STEP = 0.1


def group(vectors, prefix, path):
    pattern = re.compile(rf"^{prefix}(\d+)$")
    members = sorted((int(match.group(1)), name) for name in vectors
                     for match in [pattern.match(name)] if match)
    if not members:
        raise MeasurementError(f"{path}: no vector {prefix}0 or later")
    return [vectors[name] for _, name in members]


def value_at(time, wave, instant):
    return float(np.interp(instant, time, wave))


def last_clock_edge(time, clock, half, before):
    edges = [edge for edge in all_crossings(time, clock, half, "rise") if edge <= before]
    if not edges:
        raise MeasurementError(f"no rising clock edge before {before:.4g} s")
    return edges[-1]


def all_crossings(time, wave, level, edge):
    found = []
    after = time[0]
    while True:
        try:
            instant = delay.crossing(time, wave, level, edge, after)
        except MeasurementError:
            return found
        found.append(instant)
        after = np.nextafter(instant, np.inf)


def settle_time(time, wave, final, band, start, stop):
    """Last time in [start, stop] at which wave enters the band about final,
    or start if it never leaves the band there."""
    inside = np.abs(wave - final) <= band
    window = np.nonzero((time >= start) & (time <= stop))[0]
    outside = window[~inside[window]]
    if outside.size == 0:
        return start
    index = outside[-1]
    if index + 1 >= time.size or not inside[index + 1]:
        raise MeasurementError(f"a node is still outside its band at {time[index]:.4g} s")
    first, second = wave[index] - final, wave[index + 1] - final
    level = band if first > 0 else -band
    fraction = (level - first) / (second - first)
    return float(time[index] + fraction * (time[index + 1] - time[index]))


def figures(vectors, path=FILE):
    time = vectors["time"]
    supply = float(np.median(vectors["vdd"]))
    if supply <= 0:
        raise MeasurementError(f"{path}: vdd is not positive")
    virtual = float(np.median(vectors["vddv"]))
    if not 0.5 * supply < virtual <= 1.05 * supply:
        raise MeasurementError(f"{path}: vddv of {virtual:.4g} V does not follow vdd of {supply:.4g} V")
    half = virtual / 2
    tenth = STEP * supply

    # Pulses of A and B
    a_rise = delay.crossing(time, vectors["wwla"], half, "rise")
    a_fall = delay.crossing(time, vectors["wwla"], half, "fall", a_rise)
    b_rise = delay.crossing(time, vectors["wwlb"], half, "rise", a_fall)
    b_fall = delay.crossing(time, vectors["wwlb"], half, "fall", b_rise)
    b_start = delay.crossing(time, vectors["wwlb"], tenth, "rise", a_fall)
    edge = last_clock_edge(time, vectors["clk"], supply / 2, a_fall)
    if edge < a_rise:
        raise MeasurementError(f"{path}: no clock edge ends the pulse of A")
    cycle_end = delay.crossing(time, vectors["clk"], supply / 2, "rise", b_rise)

    # Droop while A's or B's WWL is high
    droop = max(float(np.max(vectors["vdd"][during] - vectors["vddv"][during]))
                for during in ((time >= a_rise) & (time <= a_fall), (time >= b_rise) & (time <= b_fall)))

    # Release at the ending edge
    release = max(a_fall,
                  delay.crossing(time, vectors["en"], half, "fall", a_rise),
                  delay.crossing(time, vectors["enb"], half, "rise", a_rise))
    moves = []
    for wave in group(vectors, "wbl", path):
        old = value_at(time, wave, edge)
        new = value_at(time, wave, b_fall)
        if abs(new - old) < supply / 2:
            continue
        direction = "rise" if new > old else "fall"
        level = old + tenth if new > old else old - tenth
        moves.append(delay.crossing(time, wave, level, direction, edge))
    if not moves:
        raise MeasurementError(f"{path}: no bit line flips between the two writes")
    lead = min(moves) - release

    # Address settled before A and B start
    a_edge = last_clock_edge(time, vectors["clk"], supply / 2, a_rise)
    a_start = delay.crossing(time, vectors["wwla"], tenth, "rise", a_edge)
    addresses = group(vectors, "addr", path)
    margins, enable_margins = [], []
    for start_edge, start, rise, fall in ((a_edge, a_start, a_rise, a_fall), (edge, b_start, b_rise, b_fall)):
        middle = (rise + fall) / 2
        settled = max(settle_time(time, wave, value_at(time, wave, middle), tenth, start_edge, middle)
                      for wave in addresses)
        enable = delay.crossing(time, vectors["en"], tenth, "rise", start_edge)
        margins.append(start - settled)
        enable_margins.append(enable - settled)

    # The read beside B switches on every bit: each RBL and RDATA moves by
    # more than half of VDD from the edge that starts B's cycle to the middle
    # of B's pulse
    b_middle = (b_rise + b_fall) / 2
    for name in ("rbl", "rdata"):
        for index, wave in enumerate(group(vectors, name, path)):
            if abs(value_at(time, wave, b_middle) - value_at(time, wave, edge)) < supply / 2:
                raise MeasurementError(f"{path}: {name}{index} does not switch beside the write of B")

    # Zeros of A held through the next cycle
    window = (time >= a_fall) & (time <= cycle_end)
    peaks = []
    for wave in group(vectors, "qzero", path):
        if value_at(time, wave, a_fall) > supply / 2:
            raise MeasurementError(f"{path}: a qzero cell of A holds a one after its write")
        peaks.append(float(np.max(wave[window])))

    # Wordlines of rows not written, from the first clock edge
    start = delay.crossing(time, vectors["clk"], supply / 2, "rise")
    awake = time >= start
    glitch = max(float(np.max(wave[awake])) for wave in group(vectors, "idle", path))

    return [
        ("wwl_pulse_ns",           (a_fall - a_rise) * NANO),
        ("vddv_droop_v",           droop),
        ("release_lead_ns",        lead * NANO),
        ("start_margin_ns",        min(margins) * NANO),
        ("start_enable_margin_ns", min(enable_margins) * NANO),
        ("q_zero_peak_v",          max(peaks)),
        ("wwl_glitch_v",           glitch),
    ]


def main():
    argparse.ArgumentParser(prog="python3 -m ammportfile_meas.wtiming", description=HELP,
                            formatter_class=argparse.RawDescriptionHelpFormatter).parse_args()
    path = os.path.join(signoff_dir(), FILE)
    vectors = wrdata.read(path)
    missing = [name for name in NEEDED if name not in vectors]
    if missing:
        raise MeasurementError(f"{path}: no vector {', '.join(missing)}")
    print_figures(figures(vectors, path))


if __name__ == "__main__":
    run(main)

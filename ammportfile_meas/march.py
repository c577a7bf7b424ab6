# ==============================================================================
# march.py  bit errors of the march traffic read on RDATA
# ==============================================================================

import argparse
import os

import numpy as np

from ammportfile_meas import MeasurementError, print_figures, run, signoff_dir
from ammportfile_meas import pattern, wrdata

# RDATA is sampled 1 ns before the next edge, well after the 5 ns access.
SAMPLE_NS = 9.0


def words_at(time, bits, supply, times):
    """The RDATA word at each sample time, each bit against half the supply.

    A bit within 10% of the threshold is undecided. It is flagged in the
    upper half of the word and counts as wrong, whatever is expected.
    """
    if len(time) < 2 or np.any(np.diff(time) <= 0):
        raise MeasurementError("the time scale does not rise throughout")
    words = []
    for sample in times:
        if not time[0] <= sample <= time[-1]:
            raise MeasurementError(f"sample at {sample * 1e9:.1f} ns lies outside the run")
        threshold = 0.5 * np.interp(sample, time, supply)
        word = 0
        for index, wave in enumerate(bits):
            level = np.interp(sample, time, wave)
            if abs(level - threshold) < 0.1 * threshold:
                word |= 1 << (index + pattern.BITS)
            elif level > threshold:
                word |= 1 << index
        words.append(word)
    return words


def count_errors(path, plan_name):
    plan = pattern.cycles(plan_name)
    names = ["time", "vdd"] + [f"rdata{bit}" for bit in range(pattern.BITS)]
    data = wrdata.read(path, names)
    times = [(pattern.FIRST_ACCESS_NS + cycle * pattern.PERIOD_NS + SAMPLE_NS) * 1e-9
             for cycle in range(len(plan))]
    read = words_at(data["time"], [data[f"rdata{bit}"] for bit in range(pattern.BITS)],
                    data["vdd"], times)
    expected, _ = pattern.expected_reads(plan)
    return word_errors(read, expected), len(plan)


def word_errors(read, expected):
    """Bits that differ from the expected words, undecided bits included."""
    if len(read) != len(expected):
        raise MeasurementError(f"{len(read)} reads against {len(expected)} expected")
    errors = 0
    for word, want in zip(read, expected):
        undecided = word >> pattern.BITS
        errors += bin(((word & 0xFFFF) ^ want) | undecided).count("1")
    return errors


def main():
    parser = argparse.ArgumentParser(prog="python3 -m ammportfile_meas.march")
    parser.add_argument("--plan", default="march", choices=sorted(pattern.PLANS))
    parser.add_argument("--file", default="march.txt")
    arguments = parser.parse_args()
    errors, cycles = count_errors(os.path.join(signoff_dir(), arguments.file), arguments.plan)
    print_figures([("errors", errors), ("cycles", cycles)])


if __name__ == "__main__":
    run(main)

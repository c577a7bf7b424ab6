# ==============================================================================
# wake.py  wake time and read-back errors of the wake bench
# ==============================================================================

import os

import numpy as np

from ammportfile_meas import MeasurementError, print_figures, run, signoff_dir
from ammportfile_meas import delay, march, pattern, wrdata

FILE    = "wake.txt"
LATCHES = "wake_latches.txt"


def wake_figures(data):
    time = data["time"]
    half = 0.5 * float(np.median(data["vdd"]))
    figures = []

    # Wake time from the first wake, SLEEP falling early in its window
    for number, (edge, suffix) in enumerate(zip(pattern.WAKE_SLEEP_FALLS, ("", "_late"))):
        start = pattern.edge_ns(edge) * 1e-9
        stop = pattern.edge_ns(edge + 1) * 1e-9
        if number == 1:
            stop += pattern.WAKE_LATE_SHIFT_NS * 1e-9
        sleep_falls = delay.crossing(time, data["sleep"], half, "fall", start, stop)
        ready_rises = delay.crossing(time, data["ready"], half, "rise", sleep_falls,
                                     sleep_falls + 2 * pattern.PERIOD_NS * 1e-9)
        figures.append((f"t_wake{suffix}_ns", (ready_rises - sleep_falls) * 1e9))
        figures.append((f"vddv_wake{suffix}_v", float(np.interp(sleep_falls, time, data["vddv"]))))

    expected, _ = pattern.wake_expected()
    times = [(pattern.edge_ns(edge) + march.SAMPLE_NS) * 1e-9 for edge, _ in expected]
    read = march.words_at(time, [data[f"rdata{bit}"] for bit in range(pattern.BITS)],
                          data["vdd"], times)
    errors = march.word_errors(read, [word for _, word in expected])
    return [("errors", errors)] + figures


def read_latches(path):
    """Q of every latch at the end of the bench, from lines of row, bit and
    level, as {(row, bit): volts}."""
    if not os.path.exists(path):
        raise MeasurementError(f"{path}: no such file")
    levels = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            if not line.strip():
                continue
            fields = line.split()
            try:
                row, bit, level = int(fields[0]), int(fields[1]), float(fields[2])
            except (ValueError, IndexError):
                raise MeasurementError(f"{path}:{number}: expected row, bit and level") from None
            if len(fields) != 3 or not (0 <= row < pattern.ROWS and 0 <= bit < pattern.BITS):
                raise MeasurementError(f"{path}:{number}: expected row, bit and level")
            if (row, bit) in levels:
                raise MeasurementError(f"{path}:{number}: row {row} bit {bit} given twice")
            levels[(row, bit)] = level
    if len(levels) != pattern.ROWS * pattern.BITS:
        raise MeasurementError(f"{path}: {len(levels)} latches of {pattern.ROWS * pattern.BITS}")
    return levels


def latch_errors(levels, supply):
    """Latches whose Q disagrees with the final memory of the wake schedule."""
    _, memory = pattern.wake_expected()
    half = supply / 2
    return sum((levels[(row, bit)] > half) != bool((memory[row] >> bit) & 1)
               for row in range(pattern.ROWS) for bit in range(pattern.BITS))


def main():
    names = ["time", "vdd", "sleep", "ready", "vddv"] + [f"rdata{bit}" for bit in range(pattern.BITS)]
    data = wrdata.read(os.path.join(signoff_dir(), FILE), names)
    figures = wake_figures(data)
    kept = latch_errors(read_latches(os.path.join(signoff_dir(), LATCHES)), float(np.median(data["vdd"])))

    # Retention is judged on the latches and the path on the reads
    figures[0] = ("errors", figures[0][1] + kept)
    print_figures(figures + [("read_errors", figures[0][1] - kept), ("latch_errors", kept)])


if __name__ == "__main__":
    run(main)

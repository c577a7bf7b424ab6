# ==============================================================================
# wake.py  wake time and read-back errors of the wake bench
# ==============================================================================

import os

import numpy as np

from ammportfile_meas import MeasurementError, print_figures, run, signoff_dir
from ammportfile_meas import delay, march, pattern, wrdata

FILE = "wake.txt"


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


def main():
    names = ["time", "vdd", "sleep", "ready", "vddv"] + [f"rdata{bit}" for bit in range(pattern.BITS)]
    data = wrdata.read(os.path.join(signoff_dir(), FILE), names)
    print_figures(wake_figures(data))


if __name__ == "__main__":
    run(main)

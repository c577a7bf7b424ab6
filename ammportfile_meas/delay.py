# ==============================================================================
# delay.py  threshold crossings, delays and worst-case pick
# ==============================================================================

import math

import numpy as np

from ammportfile_meas import MeasurementError

EDGES = ("rise", "fall")


def check_waveform(time, wave):
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.ndim != 1 or time.shape != wave.shape:
        raise MeasurementError(f"time and waveform differ in shape: {time.shape} and {wave.shape}")
    if time.size < 2:
        raise MeasurementError("a waveform needs at least two points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(wave))):
        raise MeasurementError("waveform holds a value that is not finite")
    if np.any(np.diff(time) < 0):
        raise MeasurementError("time runs backwards")
    return time, wave


def crossing(time, wave, level, edge, after=0.0, before=math.inf):
    """Return the first time at or after `after` that wave crosses level.

    The crossing is interpolated linearly between samples. It must lie at or
    before `before`, or no crossing is taken to exist.
    """
    if edge not in EDGES:
        raise MeasurementError(f"edge must be rise or fall, not {edge!r}")
    time, wave = check_waveform(time, wave)

    first, second = wave[:-1], wave[1:]
    if edge == "rise":
        found = (first < level) & (second >= level)
    else:
        found = (first > level) & (second <= level)
    indices = np.nonzero(found)[0]

    fraction = (level - first[indices]) / (second[indices] - first[indices])
    times = time[indices] + fraction * (time[indices + 1] - time[indices])
    times = times[times >= after]
    if times.size == 0 or times[0] > before:
        raise MeasurementError(
            f"no {edge} crossing of {level:.4g} V between {after:.4g} s and {before:.4g} s")
    return float(times[0])


def delay(time, trigger, trigger_level, trigger_edge, target, target_level, target_edge,
          after=0.0, before=math.inf):
    """Return the time from the trigger crossing to the next target crossing.

    The trigger is the first crossing at or after `after`, and the target is
    the first crossing at or after the trigger, no later than `before`.
    """
    start = crossing(time, trigger, trigger_level, trigger_edge, after, before)
    stop = crossing(time, target, target_level, target_edge, start, before)
    return stop - start


def worst(cases):
    """Return (value, name) of the largest delay among named cases."""
    if not cases:
        raise MeasurementError("no cases to pick the worst from")
    for name, value in cases.items():
        if not math.isfinite(value):
            raise MeasurementError(f"case {name} is not finite")
    name = max(cases, key=cases.get)
    return cases[name], name

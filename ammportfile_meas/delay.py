# ==============================================================================
# delay.py  threshold crossings, delays and worst-case pick
# ==============================================================================

import bisect
import math

from ammportfile_meas import MeasurementError

EDGES = ("rise", "fall")


def as_list(sequence):
    """A plain list of floats from a list or a one-dimensional array."""
    values = sequence.tolist() if hasattr(sequence, "tolist") else list(sequence)
    if not all(isinstance(value, (int, float)) for value in values):
        raise MeasurementError("a waveform must be one-dimensional and numeric")
    return [float(value) for value in values]


def check_waveform(time, wave):
    time, wave = as_list(time), as_list(wave)
    if len(time) != len(wave):
        raise MeasurementError(f"time and waveform differ in shape: {len(time)} and {len(wave)} points")
    if len(time) < 2:
        raise MeasurementError("a waveform needs at least two points")
    if not all(math.isfinite(value) for value in time + wave):
        raise MeasurementError("waveform holds a value that is not finite")
    if any(later < earlier for earlier, later in zip(time, time[1:])):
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

    # Intervals that end before `after` cannot hold a crossing at or after it
    start = max(0, bisect.bisect_left(time, after) - 2)
    for index in range(start, len(wave) - 1):
        first, second = wave[index], wave[index + 1]
        if edge == "rise":
            found = first < level <= second
        else:
            found = first > level >= second
        if not found:
            continue
        fraction = (level - first) / (second - first)
        moment = time[index] + fraction * (time[index + 1] - time[index])
        if moment < after:
            continue
        if moment <= before:
            return moment
        break
    raise MeasurementError(
        f"no {edge} crossing of {level:.4g} V between {after:.4g} s and {before:.4g} s")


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

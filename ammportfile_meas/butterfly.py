# ==============================================================================
# butterfly.py  static noise margin from a latch butterfly
# ==============================================================================

import bisect
import math

from ammportfile_meas import MeasurementError

ROOT2 = math.sqrt(2.0)


def as_list(sequence, label):
    values = sequence.tolist() if hasattr(sequence, "tolist") else list(sequence)
    if not all(isinstance(value, (int, float)) for value in values):
        raise MeasurementError(f"{label}: sweep and response differ in shape")
    return [float(value) for value in values]


def sorted_sweep(sweep, response, label):
    sweep, response = as_list(sweep, label), as_list(response, label)
    if len(sweep) != len(response):
        raise MeasurementError(f"{label}: sweep and response differ in shape")
    if len(sweep) < 3:
        raise MeasurementError(f"{label}: fewer than three sweep points")
    if not all(math.isfinite(value) for value in sweep + response):
        raise MeasurementError(f"{label}: value that is not finite")
    order = sorted(range(len(sweep)), key=sweep.__getitem__)
    sweep, response = [sweep[index] for index in order], [response[index] for index in order]
    if any(later - earlier <= 0 for earlier, later in zip(sweep, sweep[1:])):
        raise MeasurementError(f"{label}: sweep repeats a point")
    return sweep, response


def rotate(x, y, direction, label):
    across = [(a - b) / ROOT2 for a, b in zip(x, y)]
    along = [(a + b) / ROOT2 for a, b in zip(x, y)]

    # The rotated curve is single-valued only while the response changes slower than its sweep
    if any(direction * (later - earlier) <= 0 for earlier, later in zip(across, across[1:])):
        raise MeasurementError(f"{label}: not a falling transfer curve")
    if direction < 0:
        across, along = across[::-1], along[::-1]
    return across, along


def interpolate(points, xs, ys):
    """Linear interpolation at points within [xs[0], xs[-1]], xs rising, as numpy.interp."""
    values = []
    for point in points:
        index = bisect.bisect_right(xs, point) - 1
        if index >= len(xs) - 1 or xs[index] == point:
            values.append(ys[index])
        else:
            slope = (ys[index + 1] - ys[index]) / (xs[index + 1] - xs[index])
            values.append(slope * (point - xs[index]) + ys[index])
    return values


def lobes(sweep_a, b_of_a, sweep_b, a_of_b):
    """Return the square sides (lobe 1, lobe 2) of a butterfly in volts.

    Curve 1 is node B against forced node A, and curve 2 is node A against
    forced node B, both drawn in the plane of A (x) and B (y). Lobe 1 lies
    above the line A = B (A low) and lobe 2 below it. Each lobe is searched
    only on its own side of that line, so a lobe that has vanished gives the
    narrowest gap there with a minus sign and the SNM comes out negative.
    """
    sweep_a, b_of_a = sorted_sweep(sweep_a, b_of_a, "curve 1")
    sweep_b, a_of_b = sorted_sweep(sweep_b, a_of_b, "curve 2")

    # 45-degree rotation
    across1, along1 = rotate(sweep_a, b_of_a, 1, "curve 1")
    across2, along2 = rotate(a_of_b, sweep_b, -1, "curve 2")

    low = max(across1[0], across2[0])
    high = min(across1[-1], across2[-1])
    if not low < 0.0 < high:
        raise MeasurementError("the curves do not overlap on both sides of the line A = B")

    # Gap on shared grid
    grid = sorted({point for point in across1 + across2 + [0.0] if low <= point <= high})
    gap = [first - second for first, second in
           zip(interpolate(grid, across1, along1), interpolate(grid, across2, along2))]

    side1 = max(value for value, point in zip(gap, grid) if point <= 0.0) / ROOT2
    side2 = max(-value for value, point in zip(gap, grid) if point >= 0.0) / ROOT2
    return float(side1), float(side2)


def snm(sweep_a, b_of_a, sweep_b, a_of_b):
    """Return the static noise margin, the side of the smaller lobe."""
    return min(lobes(sweep_a, b_of_a, sweep_b, a_of_b))

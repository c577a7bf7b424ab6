# ==============================================================================
# butterfly.py  static noise margin from a latch butterfly
# ==============================================================================

import math

import numpy as np

from ammportfile_meas import MeasurementError

ROOT2 = math.sqrt(2.0)


def sorted_sweep(sweep, response, label):
    sweep = np.asarray(sweep, dtype=float)
    response = np.asarray(response, dtype=float)
    if sweep.ndim != 1 or sweep.shape != response.shape:
        raise MeasurementError(f"{label}: sweep and response differ in shape")
    if sweep.size < 3:
        raise MeasurementError(f"{label}: fewer than three sweep points")
    if not (np.all(np.isfinite(sweep)) and np.all(np.isfinite(response))):
        raise MeasurementError(f"{label}: value that is not finite")
    order = np.argsort(sweep)
    sweep, response = sweep[order], response[order]
    if np.any(np.diff(sweep) <= 0):
        raise MeasurementError(f"{label}: sweep repeats a point")
    return sweep, response


def rotate(x, y, direction, label):
    across = (x - y) / ROOT2
    along = (x + y) / ROOT2

    # The rotated curve is single-valued only while the response changes slower than its sweep
    if np.any(direction * np.diff(across) <= 0):
        raise MeasurementError(f"{label}: not a falling transfer curve")
    if direction < 0:
        across, along = across[::-1], along[::-1]
    return across, along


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
    grid = np.concatenate((across1, across2, [0.0]))
    grid = np.unique(grid[(grid >= low) & (grid <= high)])
    gap = np.interp(grid, across1, along1) - np.interp(grid, across2, along2)

    side1 = np.max(gap[grid <= 0.0]) / ROOT2
    side2 = np.max(-gap[grid >= 0.0]) / ROOT2
    return float(side1), float(side2)


def snm(sweep_a, b_of_a, sweep_b, a_of_b):
    """Return the static noise margin, the side of the smaller lobe."""
    return min(lobes(sweep_a, b_of_a, sweep_b, a_of_b))

# ==============================================================================
# wrdata.py  reader for ngspice wrdata tables
# ==============================================================================

import math

from ammportfile_meas import MeasurementError


def is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def columns(path, names=None):
    """Return {vector name: list of floats} from a file written by ngspice's wrdata.

    The deck must set wr_singlescale and wr_vecnames, so the file holds one
    header line of names (the scale first) and then numeric rows. When names
    are given, every one must be present and only those are returned.
    """
    with open(path) as handle:
        lines = [line.split() for line in handle]
    lines = [fields for fields in lines if fields]
    if not lines:
        raise MeasurementError(f"{path}: empty file")

    header = lines[0]
    if any(is_number(name) for name in header):
        raise MeasurementError(f"{path}: no header line of names, is wr_vecnames set?")
    if len(set(header)) != len(header):
        raise MeasurementError(f"{path}: repeated vector names {header}, is wr_singlescale set?")
    rows = lines[1:]
    if not rows:
        raise MeasurementError(f"{path}: no data rows")

    table = [[] for _ in header]
    for index, fields in enumerate(rows):
        line_number = index + 2
        if len(fields) != len(header):
            raise MeasurementError(
                f"{path}:{line_number}: row of {len(fields)} values under {len(header)} names")
        for column, field in enumerate(fields):
            try:
                value = float(field)
            except ValueError:
                raise MeasurementError(f"{path}:{line_number}: not a number: {field!r}") from None
            if not math.isfinite(value):
                raise MeasurementError(f"{path}:{line_number}: {field!r} in {header[column]}")
            table[column].append(value)

    vectors = dict(zip(header, table))
    if names is None:
        return vectors
    missing = [name for name in names if name not in vectors]
    if missing:
        raise MeasurementError(f"{path}: no vector {', '.join(missing)} among {header}")
    return {name: vectors[name] for name in names}


def read(path, names=None):
    """Return {vector name: numpy array}, as columns() reads them."""
    # numpy is imported here alone, because the post scripts of the sampled
    # benches run once a sample and start faster without it.
    import numpy as np

    return {name: np.array(values, dtype=float) for name, values in columns(path, names).items()}

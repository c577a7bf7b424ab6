# ==============================================================================
# __init__.py  shared helpers of the measurement package
# ==============================================================================

import math
import os
import re
import sys

SCALES = {
    "t":   1e12,
    "g":   1e9,
    "meg": 1e6,
    "k":   1e3,
    "m":   1e-3,
    "u":   1e-6,
    "n":   1e-9,
    "p":   1e-12,
    "f":   1e-15,
}

NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)(meg|[tgkmunpf])?$", re.IGNORECASE)


class MeasurementError(Exception):
    pass


def parse_number(text):
    match = NUMBER.match(text.strip())
    if match is None:
        raise MeasurementError(f"not a number: {text!r}")
    value = float(match.group(1))
    if match.group(2):
        value *= SCALES[match.group(2).lower()]
    return value


def signoff_dir():
    path = os.environ.get("SIGNOFF_DIR")
    if not path:
        raise MeasurementError("SIGNOFF_DIR is not set")
    if not os.path.isdir(path):
        raise MeasurementError(f"SIGNOFF_DIR is not a folder: {path}")
    return path


def print_figures(figures):
    for name, value in figures:
        if not math.isfinite(value):
            raise MeasurementError(f"{name} is not finite")
    for name, value in figures:
        print(f"{name} = {value:.6g}")


def run(main):
    try:
        main()
    except (MeasurementError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)

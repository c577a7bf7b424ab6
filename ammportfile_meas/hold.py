# ==============================================================================
# hold.py  hold noise margin of the bitcell butterfly
# ==============================================================================

import argparse
import os
import sys

from ammportfile_meas import MeasurementError, print_figures, run, signoff_dir
from ammportfile_meas import butterfly, wrdata

# ------------------------------------------------------------------------------
# Vector names in hold_vtc.txt
# ------------------------------------------------------------------------------

FILE  = "hold_vtc.txt"
SWEEP = "v-sweep"

# Each layout lists its cases as (case, QB with Q forced, Q with QB forced).
LAYOUTS = [
    [("wbl0",  "qb_of_q_wbl0", "q_of_qb_wbl0"),
     ("wbl1",  "qb_of_q_wbl1", "q_of_qb_wbl1")],
    [("alone", "qb_of_q",      "q_of_qb")],
]


def pick_layout(header):
    chosen = []
    for layout in LAYOUTS:
        names = [name for _, curve1, curve2 in layout for name in (curve1, curve2)]
        present = [name for name in names if name in header]
        if present and len(present) < len(names):
            missing = sorted(set(names) - set(present))
            raise MeasurementError(f"{FILE}: has {', '.join(present)} but not {', '.join(missing)}")
        if present:
            chosen.append(layout)
    if len(chosen) != 1:
        raise MeasurementError(f"{FILE}: needs exactly one set of butterfly vectors, has {header}")
    return chosen[0]


def margins(path):
    """Return {case: (lobe 1, lobe 2)} for every case in the file."""
    vectors = wrdata.columns(path)
    if SWEEP not in vectors:
        raise MeasurementError(f"{FILE}: the scale must be {SWEEP}, not {next(iter(vectors))}")
    sweep = vectors[SWEEP]

    result = {}
    for case, curve1, curve2 in pick_layout(list(vectors)):
        result[case] = butterfly.lobes(sweep, vectors[curve1], sweep, vectors[curve2])
    return result


def main():
    parser = argparse.ArgumentParser(
        prog="python3 -m ammportfile_meas.hold",
        description=f"Print snm_v, the hold noise margin of the worst case in $SIGNOFF_DIR/{FILE}. "
                    f"The file is a wrdata table with scale {SWEEP} and either the vectors "
                    "qb_of_q_wbl0, q_of_qb_wbl0, qb_of_q_wbl1 and q_of_qb_wbl1, or qb_of_q and "
                    "q_of_qb alone. qb_of_q is QB with Q forced to the sweep, and q_of_qb is Q "
                    "with QB forced to the same sweep. A negative margin means a lobe has vanished.")
    parser.parse_args()

    path = os.path.join(signoff_dir(), FILE)
    cases = margins(path)
    for case, (side1, side2) in cases.items():
        print(f"{case}: lobe Q low {side1:.4f} V, lobe Q high {side2:.4f} V", file=sys.stderr)
    print_figures([("snm_v", min(min(sides) for sides in cases.values()))])


if __name__ == "__main__":
    run(main)

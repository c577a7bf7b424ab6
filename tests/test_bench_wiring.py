# ==============================================================================
# test_bench_wiring.py  the one-cell and one-column benches carry the drawn
#                       array's extracted wiring
# ==============================================================================
"""write1, wbl_charge, readpath and readhead load their lines with typed
capacitances, which doc/array_layout.rst, section 4, takes from the drawn
array's extraction: the sum of every capacitor on a line, averaged over the
16 lines of its kind. These tests read the extraction that `make layout`
wrote and fail when a typed value is more than half its last printed digit
away, so a redrawn array cannot leave the benches on the old wiring. They
need the build; without it they fail, as any check that cannot run."""

import collections
import re
import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "scripts"))
from reduce_coupling import farads  # noqa: E402

EXTRACTED = ROOT / "build" / "layout" / "ammportfile_array_sim.spice"
# Half of the 0.1 fF step in which the benches give their wiring
TOLERANCE_F = 0.05e-15

# (bench, pattern of the typed value, line kind)
TYPED = [
    ("write1.sp", r"^\.param\s+cwire\s*=\s*(\S+)", "WBL"),
    ("wbl_charge.sp", r"^\.param\s+cwire\s*=\s*(\S+)", "WBL"),
    ("readpath.sp", r"^\.param\s+c_rbl\s*=\s*(\S+)", "RBL"),
    ("readpath.sp", r"^\.param\s+c_rwl\s*=\s*(\S+)", "RWL"),
    ("readhead.sp", r"^Crbl\s+rbl\s+0\s+(\S+)", "RBL"),
]


def line_averages(netlist):
    """Average total capacitance of the 16 lines of each kind, in farads."""
    totals = collections.defaultdict(float)
    for line in netlist.read_text().splitlines():
        words = line.split()
        if words and words[0][0] in "Cc" and len(words) >= 4:
            for node in words[1:3]:
                totals[node.upper()] += farads(words[3])
    averages = {}
    for kind in ("WBL", "RBL", "WWL", "RWL"):
        values = [totals[f"{kind}{index}"] for index in range(16)]
        assert all(value > 0 for value in values), f"{netlist}: a {kind} line has no capacitance"
        averages[kind] = sum(values) / len(values)
    return averages


@pytest.fixture(scope="module")
def averages():
    assert EXTRACTED.is_file(), f"{EXTRACTED} not found: run make layout first"
    return line_averages(EXTRACTED)


@pytest.mark.parametrize("bench, pattern, kind", TYPED)
def test_typed_wiring_matches_extraction(averages, bench, pattern, kind):
    text = (ROOT / "benches" / bench).read_text()
    found = re.findall(pattern, text, flags=re.MULTILINE)
    assert len(found) == 1, f"{bench}: expected one typed {kind} wiring, found {len(found)}"
    typed = farads(found[0])
    assert abs(typed - averages[kind]) <= TOLERANCE_F, (
        f"{bench}: {kind} wiring {typed * 1e15:.2f} fF, extraction {averages[kind] * 1e15:.3f} fF")


def test_averages_of_a_small_netlist(tmp_path):
    lines = [".subckt a " + " ".join(f"{k}{i}" for k in ("WBL", "RBL", "WWL", "RWL") for i in range(16))]
    for index in range(16):
        lines.append(f"C{index}a WBL{index} VSS 2f")
        lines.append(f"C{index}b RBL{index} WBL{index} 1f")
        lines.append(f"C{index}c WWL{index} RWL{index} {index + 1}f")
    lines.append(".ends")
    netlist = tmp_path / "a.spice"
    netlist.write_text("\n".join(lines) + "\n")
    got = line_averages(netlist)
    assert got["WBL"] == pytest.approx(3e-15)
    assert got["RBL"] == pytest.approx(1e-15)
    assert got["WWL"] == pytest.approx(8.5e-15)
    assert got["RWL"] == pytest.approx(8.5e-15)

# ==============================================================================
# test_reduce_coupling.py  tests of the coupling reduction
# ==============================================================================

import collections
import subprocess
import sys

import pytest

from conftest import ROOT

SCRIPT = ROOT / "scripts" / "reduce_coupling.py"
sys.path.insert(0, str(SCRIPT.parent))
from reduce_coupling import farads  # noqa: E402

NETLIST = """* cell
.subckt cell A B VSS
X0 A B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
C0 A B 0.05f
C1 A VSS 2e-15
C2 B A 3e-16
C3 B VSS
+ 1e-18
.ends
"""


def run(tmp_path, text):
    source, target = tmp_path / "in.spice", tmp_path / "out.spice"
    source.write_text(text)
    result = subprocess.run([sys.executable, str(SCRIPT), str(source), str(target)],
                            capture_output=True, text=True)
    return result, target


def capacitors(path):
    found = []
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0][0] in "Cc":
            found.append((words[1], words[2], farads(words[3])))
    return found


def test_small_coupling_goes_to_ground_at_both_ends(tmp_path):
    result, target = run(tmp_path, NETLIST)
    assert result.returncode == 0, result.stderr
    caps = capacitors(target)
    assert ("B", "A", 3e-16) in caps
    assert not any({first, second} == {"A", "B"} and value < 1e-16 for first, second, value in caps)

    # Every net keeps its capacitance
    total = collections.Counter()
    for first, second, value in caps:
        total[first] += value
        total[second] += value
    assert total["A"] == pytest.approx(0.05e-15 + 2e-15 + 3e-16)
    assert total["B"] == pytest.approx(0.05e-15 + 3e-16 + 1e-18)


def test_large_coupling_is_kept_in_either_order(tmp_path):
    text = NETLIST.replace("C0 A B 0.05f", "C0 B A 0.5f")
    result, target = run(tmp_path, text)
    assert result.returncode == 0, result.stderr
    caps = capacitors(target)
    assert ("B", "A", pytest.approx(0.5e-15)) in caps and ("B", "A", 3e-16) in caps


def test_garbled_input_fails(tmp_path):
    result, _ = run(tmp_path, NETLIST.replace("0.05f", "small"))
    assert result.returncode != 0
    result, _ = run(tmp_path, "C0 A B 1f\n")
    assert result.returncode != 0

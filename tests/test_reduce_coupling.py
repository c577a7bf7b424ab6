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


FINGERS = """* cell
.subckt cell A B VSS
X0 A B VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.35 pd=2.78 as=0.45 ps=2.9 w=2.5 l=0.15
X1 VSS B A VSS sky130_fd_pr__nfet_01v8_lvt ad=0.7 pd=5.5 as=0.35 ps=2.78 w=2.5 l=0.15
X2 A B VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.3
X3 A VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.15
X4 A B VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.15
C0 A VSS 1f
.ends
"""


def devices(path):
    found = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0].startswith("X"):
            found[words[0]] = (words[1:6], dict(word.split("=") for word in words[6:]))
    return found


def test_fingers_are_counted_at_their_drawn_width(tmp_path):
    result, target = run(tmp_path, FINGERS)
    assert result.returncode == 0, result.stderr
    found = devices(target)
    assert set(found) == {"X0", "X2", "X3", "X4"}
    nets, params = found["X0"]
    assert nets == ["A", "B", "VSS", "VSS", "sky130_fd_pr__nfet_01v8_lvt"]
    assert float(params["w"]) == pytest.approx(2.5)
    assert params["m"] == "2" and params["mult"] == "2"
    assert float(params["ad"]) == pytest.approx((0.35 + 0.35) / 2)
    assert float(params["as"]) == pytest.approx((0.45 + 0.7) / 2)
    assert float(params["pd"]) == pytest.approx((2.78 + 2.78) / 2)
    assert float(params["ps"]) == pytest.approx((2.9 + 5.5) / 2)
    assert "1 fingers counted" in result.stdout


def test_fingers_of_another_width_stay_apart(tmp_path):
    text = FINGERS.replace("ad=0.7 pd=5.5 as=0.35 ps=2.78 w=2.5", "ad=0.7 pd=5.5 as=0.35 ps=2.78 w=3")
    result, target = run(tmp_path, text)
    assert result.returncode == 0, result.stderr
    found = devices(target)
    assert {"X0", "X1"} <= set(found)
    assert "m" not in found["X0"][1] and float(found["X1"][1]["w"]) == pytest.approx(3.0)


def test_devices_that_differ_stay_apart(tmp_path):
    result, target = run(tmp_path, FINGERS)
    found = devices(target)
    assert float(found["X2"][1]["w"]) == pytest.approx(1.0)
    assert float(found["X3"][1]["w"]) == pytest.approx(1.0)
    assert float(found["X4"][1]["w"]) == pytest.approx(0.42)
    assert all("m" not in found[name][1] for name in ("X2", "X3", "X4"))


def test_garbled_device_fails(tmp_path):
    result, _ = run(tmp_path, FINGERS.replace("ad=0.7 pd=5.5", "ad=0.7 pd"))
    assert result.returncode != 0
    result, _ = run(tmp_path, FINGERS.replace("w=2.5 l=0.15\nX1", "w=wide l=0.15\nX1"))
    assert result.returncode != 0

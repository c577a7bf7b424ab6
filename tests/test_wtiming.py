# ==============================================================================
# test_wtiming.py  tests of the write timing figures
# ==============================================================================

import numpy as np
import pytest

from ammportfile_meas import MeasurementError, wtiming
from conftest import ROOT
from test_meas import figures_of, post, write_table

VDD = 1.5
VDDV = 1.46
NS = 1e-9
TIME = np.arange(0.0, 50.0, 0.01) * NS


def wave(*points):
    """Piecewise-linear wave from (ns, volts) corners."""
    times, levels = zip(*points)
    return np.interp(TIME, np.array(times) * NS, np.array(levels))


def pulse(rise, fall, high, edge=0.2):
    return wave((0, 0), (rise, 0), (rise + edge, high), (fall, high), (fall + edge, 0), (50, 0))


def clock():
    points = [(0, 0)]
    for edge in (5, 15, 25, 35, 45):
        points += [(edge - 0.05, 0), (edge + 0.05, VDD), (edge + 4.95, VDD), (edge + 5.05, 0)]
    return wave(*points, (50, 0))


def dip(at, depth):
    """VDDV dipping to VDD less depth at `at` ns, over 1 ns each way."""
    return wave((0, VDDV), (at - 1, VDDV), (at, VDD - depth), (at + 1, VDDV), (50, VDDV))


def case(wbl_starts=(36.0, 36.5), settles=(36.0, 35.5), peaks=(0.2, 0.3), glitches=(0.05, 0.08), early=25.5):
    """A written 28 to 35.3 ns (50 % at 28.1 and 35.4, so 7.3 ns), B from
    37.5 ns, and the drivers enabled from 37.1 ns. VDDV dips 0.1 V during A. Bit line 0 falls and 1 rises, each
    over 1 ns from its start, so each is 10 % of VDD on its way 0.1 ns in.
    The read beside B raises RBL 0 and RDATA 0 and lowers RBL 1 and RDATA 1."""
    vectors = {
        "time": TIME,
        "clk":  clock(),
        "vdd":  np.full(TIME.size, VDD),
        "vddv": dip(31, 0.1),
        "wwla": pulse(28.0, 35.3, VDDV),
        "wwlb": pulse(37.5, 45.3, VDDV),
        "en":   pulse(27.6, 35.1, VDDV) + pulse(37.1, 45.1, VDDV),
        "enb":  VDDV - pulse(27.65, 35.15, VDDV) - pulse(37.15, 45.15, VDDV),
    }
    vectors["wbl0"] = wave((0, VDD), (wbl_starts[0], VDD), (wbl_starts[0] + 1, 0), (50, 0))
    vectors["wbl1"] = wave((0, 0), (wbl_starts[1], 0), (wbl_starts[1] + 1, VDD), (50, VDD))
    # Address nodes swing rail to rail over 1 ns and end at their 10 % band
    # 0.9 ns after they start
    for index, settle in enumerate(settles):
        start = settle - 0.9
        vectors[f"addr{index}"] = wave((0, 0), (start, 0), (start + 1, VDDV), (50, VDDV))
    # One more falls before A, settling at `early`
    start = early - 0.9
    vectors[f"addr{len(settles)}"] = wave((0, VDDV), (start, VDDV), (start + 1, 0), (50, 0))
    for index, peak in enumerate(peaks):
        vectors[f"qzero{index}"] = wave((0, VDD), (20, VDD), (29, 0), (38, 0), (39, peak), (40, 0), (50, 0))
    for index, glitch in enumerate(glitches):
        vectors[f"idle{index}"] = wave((0, 0.7), (2, 0), (30, 0), (30.2, glitch), (30.4, 0), (50, 0))
    vectors["rbl0"] = wave((0, 0), (37, 0), (38, VDDV), (50, VDDV))
    vectors["rbl1"] = wave((0, VDDV), (37, VDDV), (38, 0), (50, 0))
    vectors["rdata0"] = wave((0, 0), (38.5, 0), (38.6, VDD), (50, VDD))
    vectors["rdata1"] = wave((0, VDD), (38.5, VDD), (38.6, 0), (50, 0))
    return vectors


def as_dict(vectors):
    return dict(wtiming.figures(vectors))


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------


def test_known_answer():
    got = as_dict(case())
    assert got["wwl_pulse_ns"] == pytest.approx(7.3, abs=0.005)
    assert got["vddv_droop_v"] == pytest.approx(0.1, abs=1e-6)
    # Release is A's WWL at 35.4 ns, and WBL0 is 10 % down at 36.1 ns
    assert got["release_lead_ns"] == pytest.approx(0.7, abs=0.005)
    # B reaches 10 % of VDD at 37.5 + 0.2 * 0.15 / 1.46 ns
    assert got["start_margin_ns"] == pytest.approx(37.5 + 0.2 * 0.15 / VDDV - 36.0, abs=0.005)
    assert got["q_zero_peak_v"] == pytest.approx(0.3, abs=1e-6)
    assert got["wwl_glitch_v"] == pytest.approx(0.08, abs=1e-6)


def test_early_data_gives_a_negative_lead():
    got = as_dict(case(wbl_starts=(35.0, 36.5)))
    assert got["release_lead_ns"] == pytest.approx(-0.3, abs=0.005)


@pytest.mark.parametrize("at, depth, droop", [(31, 0.15, 0.15),   # deeper in A
                                              (41, 0.15, 0.15),   # deeper in B
                                              (36.5, 0.3, 0.1),   # between the pulses
                                              (47, 0.3, 0.1)])    # after B
def test_droop_is_the_worse_of_the_two_pulses(at, depth, droop):
    vectors = case()
    vectors["vddv"] = np.minimum(vectors["vddv"], dip(at, depth))
    assert as_dict(vectors)["vddv_droop_v"] == pytest.approx(droop, abs=1e-6)


def test_late_enable_sets_the_release():
    vectors = case()
    vectors["enb"] = VDDV - pulse(27.65, 35.6, VDDV) - pulse(37.15, 45.15, VDDV)
    assert as_dict(vectors)["release_lead_ns"] == pytest.approx(0.4, abs=0.005)


# ------------------------------------------------------------------------------
# Worst of several, both orders
# ------------------------------------------------------------------------------


@pytest.mark.parametrize("starts, lead", [((36.0, 36.5), 0.7), ((36.5, 36.2), 0.9)])
def test_first_flipping_bit_line(starts, lead):
    assert as_dict(case(wbl_starts=starts))["release_lead_ns"] == pytest.approx(lead, abs=0.005)


@pytest.mark.parametrize("settles", [(36.0, 35.5), (35.5, 36.0)])
def test_last_address_node(settles):
    got = as_dict(case(settles=settles))
    assert got["start_margin_ns"] == pytest.approx(37.5 + 0.2 * 0.15 / VDDV - 36.0, abs=0.005)


@pytest.mark.parametrize("early, margin", [(27.5, 28.0 + 0.2 * 0.15 / VDDV - 27.5),
                                           (26.0, 37.5 + 0.2 * 0.15 / VDDV - 36.0)])
def test_worse_of_the_two_starts(early, margin):
    assert as_dict(case(early=early))["start_margin_ns"] == pytest.approx(margin, abs=0.005)


@pytest.mark.parametrize("peaks", [(0.2, 0.35), (0.35, 0.2)])
def test_highest_zero(peaks):
    assert as_dict(case(peaks=peaks))["q_zero_peak_v"] == pytest.approx(0.35, abs=1e-6)


@pytest.mark.parametrize("glitches", [(0.02, 0.11), (0.11, 0.02)])
def test_highest_idle_wordline(glitches):
    assert as_dict(case(glitches=glitches))["wwl_glitch_v"] == pytest.approx(0.11, abs=1e-6)


# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------


def test_no_flipping_bit_line_fails():
    vectors = case()
    vectors["wbl1"] = np.zeros(TIME.size)
    vectors["wbl0"] = np.zeros(TIME.size)
    with pytest.raises(MeasurementError, match="flips"):
        wtiming.figures(vectors)


@pytest.mark.parametrize("name", ["rbl1", "rdata0"])
def test_a_read_bit_that_does_not_switch_beside_b_fails(name):
    vectors = case()
    vectors[name] = np.full(TIME.size, float(vectors[name][0]))
    with pytest.raises(MeasurementError, match=f"{name} does not switch"):
        wtiming.figures(vectors)


def test_a_read_that_switches_only_after_b_fails():
    vectors = case()
    vectors["rbl0"] = wave((0, 0), (46, 0), (47, VDDV), (50, VDDV))
    with pytest.raises(MeasurementError, match="rbl0 does not switch"):
        wtiming.figures(vectors)


def test_missing_second_write_fails():
    vectors = case()
    vectors["wwlb"] = np.zeros(TIME.size)
    with pytest.raises(MeasurementError):
        wtiming.figures(vectors)


def test_a_one_among_the_zeros_fails():
    vectors = case()
    vectors["qzero1"] = np.full(TIME.size, VDD)
    with pytest.raises(MeasurementError, match="holds a one"):
        wtiming.figures(vectors)


def test_command_prints_the_figures(tmp_path):
    write_table(tmp_path / wtiming.FILE, case())
    got = figures_of(post("wtiming", tmp_path))
    assert got["wwl_pulse_ns"] == pytest.approx(7.3, abs=0.005)
    assert got["release_lead_ns"] == pytest.approx(0.7, abs=0.005)


def test_command_without_a_vector_fails(tmp_path):
    vectors = case()
    del vectors["enb"]
    write_table(tmp_path / wtiming.FILE, vectors)
    result = post("wtiming", tmp_path)
    assert result.returncode != 0
    assert "enb" in result.stderr


@pytest.mark.parametrize("prefix", ["addr", "rbl", "rdata"])
def test_command_without_a_group_fails(tmp_path, prefix):
    vectors = {name: values for name, values in case().items() if not name.startswith(prefix)}
    write_table(tmp_path / wtiming.FILE, vectors)
    result = post("wtiming", tmp_path)
    assert result.returncode != 0
    assert f"{prefix}0" in result.stderr


def test_command_with_a_garbled_file_fails(tmp_path):
    (tmp_path / wtiming.FILE).write_text(" time clk\n 0.0 garbled\n")
    result = post("wtiming", tmp_path)
    assert result.returncode != 0


def test_command_without_the_file_fails(tmp_path):
    result = post("wtiming", tmp_path)
    assert result.returncode != 0
    assert ROOT.exists()

# ==============================================================================
# test_meas.py  tests of the measurement package
# ==============================================================================

import math
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

from ammportfile_meas import MeasurementError, parse_number
from ammportfile_meas import butterfly, delay, wrdata
from conftest import ROOT

VDD = 1.5

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------


def write_table(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" " + " ".join(f"{name:<15s}" for name in names) + "\n")
        for row in rows:
            handle.write(" " + " ".join(f"{value: .8e}" for value in row) + "\n")


def post(module, directory, *arguments, vdd=None):
    environment = dict(os.environ)
    environment.pop("SIGNOFF_VDD", None)
    environment.pop("SIGNOFF_DIR", None)
    if directory is not None:
        environment["SIGNOFF_DIR"] = str(directory)
    if vdd is not None:
        environment["SIGNOFF_VDD"] = vdd
    return subprocess.run([sys.executable, "-m", f"ammportfile_meas.{module}", *arguments],
                          cwd=ROOT, env=environment, capture_output=True, text=True, timeout=60)


def figures_of(result):
    assert result.returncode == 0, result.stderr
    figures = {}
    for line in result.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        assert equals, line
        figures[name] = float(value)
    return figures


def step_vtc(sweep, trip):
    # One sweep step wide, so the curve stays a function that can be interpolated
    return np.where(sweep <= trip + 1e-9, VDD, 0.0)


def linear_vtc(sweep, gain):
    return np.clip(VDD / 2 - gain * (sweep - VDD / 2), 0.0, VDD)


SWEEP = np.round(np.arange(0, 1501) * 1e-3, 6)

# ------------------------------------------------------------------------------
# wrdata reader
# ------------------------------------------------------------------------------


def test_read_ngspice_output(tmp_path):
    text = (" v-sweep         v(b)            v(a)           \n"
            " 0.00000000e+00  0.00000000e+00  0.00000000e+00 \n"
            " 3.00000000e-01  1.50000000e-01  3.00000000e-01 \n")
    path = tmp_path / "dc.txt"
    path.write_text(text)
    vectors = wrdata.read(path)
    assert list(vectors) == ["v-sweep", "v(b)", "v(a)"]
    assert vectors["v(b)"][1] == pytest.approx(0.15)
    assert list(wrdata.read(path, ["v(a)"])) == ["v(a)"]


def test_read_real_ngspice_run(tmp_path):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    deck = tmp_path / "rc.sp"
    deck.write_text(
        "rc step for the wrdata format\n"
        "vin in 0 pulse(0 1.8 1n 1p 1p 5n 10n)\n"
        "r1 in out 1k\n"
        "c1 out 0 1p\n"
        ".control\n"
        "set num_threads=1\n"
        "set wr_singlescale\n"
        "set wr_vecnames\n"
        "tran 1p 3n 0 1p\n"
        "wrdata rc.txt v(in) v(out)\n"
        ".endc\n"
        ".end\n")
    subprocess.run([ngspice, "-b", "rc.sp"], cwd=tmp_path, check=True, capture_output=True, timeout=60)
    vectors = wrdata.read(tmp_path / "rc.txt", ["time", "v(in)", "v(out)"])

    # Half swing of an RC step comes RC ln 2 after the input
    measured = delay.delay(vectors["time"], vectors["v(in)"], 0.9, "rise", vectors["v(out)"], 0.9, "rise")
    assert measured == pytest.approx(math.log(2) * 1e-9, abs=2e-12)


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("\n\n", "empty"),
    (" time v(out)\n", "no data rows"),
    (" time v(out)\n 0 1\n 1e-9\n", "row of 1"),
    (" time v(out)\n 0 1\n 1e-9 1 2\n", "row of 3"),
    (" time v(out)\n 0 1\n 1e-9 1.2x\n", "not a number"),
    (" time v(out)\n 0 1\n 1e-9 nan\n", "nan"),
    (" time time v(out)\n 0 0 1\n", "repeated"),
    (" 0 1\n 1e-9 1\n", "no header"),
])
def test_read_rejects_garbled(tmp_path, text, message):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(MeasurementError, match=message):
        wrdata.read(path)


def test_read_rejects_missing(tmp_path):
    with pytest.raises(FileNotFoundError):
        wrdata.read(tmp_path / "absent.txt")
    path = tmp_path / "table.txt"
    write_table(path, {"time": np.arange(3.0), "clk": np.zeros(3)})
    with pytest.raises(MeasurementError, match="rdata"):
        wrdata.read(path, ["time", "rdata"])


def test_parse_number():
    assert parse_number("20n") == pytest.approx(20e-9)
    assert parse_number("1.5") == 1.5
    assert parse_number("2E-08") == pytest.approx(20e-9)
    assert parse_number("3meg") == pytest.approx(3e6)
    assert parse_number("4m") == pytest.approx(4e-3)
    for text in ("", "n", "1.5 V", "twenty"):
        with pytest.raises(MeasurementError):
            parse_number(text)

# ------------------------------------------------------------------------------
# Crossings and delays
# ------------------------------------------------------------------------------

TIME = np.arange(0, 1001) * 10e-12


def ramp_wave(start, width, rising):
    fraction = np.clip((TIME - start) / width, 0.0, 1.0)
    return VDD * (fraction if rising else 1.0 - fraction)


def test_crossing_known_ramp():
    wave = ramp_wave(2.0037e-9, 1e-9, True) - ramp_wave(6.0011e-9, 0.4e-9, True)
    assert delay.crossing(TIME, wave, VDD / 2, "rise") == pytest.approx(2.5037e-9, abs=1e-12)
    assert delay.crossing(TIME, wave, VDD / 2, "fall") == pytest.approx(6.2011e-9, abs=1e-12)
    assert delay.crossing(TIME, wave, 0.3, "rise") == pytest.approx(2.2037e-9, abs=1e-12)
    assert delay.crossing(TIME, wave, 0.3, "fall", after=3e-9) == pytest.approx(6.3211e-9, abs=1e-12)


def test_crossing_after_skips_earlier_edge():
    wave = ramp_wave(1e-9, 0.2e-9, True) - ramp_wave(3e-9, 0.2e-9, True) + ramp_wave(5e-9, 0.2e-9, True)
    assert delay.crossing(TIME, wave, VDD / 2, "rise") == pytest.approx(1.1e-9, abs=1e-12)
    assert delay.crossing(TIME, wave, VDD / 2, "rise", after=2e-9) == pytest.approx(5.1e-9, abs=1e-12)


def test_crossing_missing_raises():
    wave = ramp_wave(2e-9, 1e-9, True)
    with pytest.raises(MeasurementError, match="no fall"):
        delay.crossing(TIME, wave, VDD / 2, "fall")
    with pytest.raises(MeasurementError, match="no rise"):
        delay.crossing(TIME, wave, VDD / 2, "rise", after=3e-9)
    with pytest.raises(MeasurementError, match="no rise"):
        delay.crossing(TIME, wave, VDD / 2, "rise", before=2.4e-9)
    with pytest.raises(MeasurementError, match="no rise"):
        delay.crossing(TIME, wave, 2 * VDD, "rise")


def test_crossing_rejects_garbled():
    wave = ramp_wave(2e-9, 1e-9, True)
    with pytest.raises(MeasurementError, match="edge"):
        delay.crossing(TIME, wave, VDD / 2, "up")
    with pytest.raises(MeasurementError, match="shape"):
        delay.crossing(TIME, wave[:-1], VDD / 2, "rise")
    broken = wave.copy()
    broken[500] = np.nan
    with pytest.raises(MeasurementError, match="finite"):
        delay.crossing(TIME, broken, VDD / 2, "rise")
    with pytest.raises(MeasurementError, match="backwards"):
        delay.crossing(TIME[::-1], wave, VDD / 2, "rise")


def test_delay_known_value():
    trigger = ramp_wave(2.0037e-9, 1e-9, True)
    target = ramp_wave(3.3e-9, 0.8e-9, False)
    measured = delay.delay(TIME, trigger, VDD / 2, "rise", target, VDD / 2, "fall")
    assert measured == pytest.approx(1.1963e-9, abs=1e-12)
    with pytest.raises(MeasurementError):
        delay.delay(TIME, trigger, VDD / 2, "rise", target, VDD / 2, "rise")


@pytest.mark.parametrize("cases, expected", [
    ({"read0": 3.1e-9, "read1": 2.4e-9}, (3.1e-9, "read0")),
    ({"read0": 2.4e-9, "read1": 3.1e-9}, (3.1e-9, "read1")),
])
def test_worst_picks_largest(cases, expected):
    assert delay.worst(cases) == expected


def test_worst_rejects_garbled():
    with pytest.raises(MeasurementError):
        delay.worst({})
    with pytest.raises(MeasurementError):
        delay.worst({"read0": 2e-9, "read1": math.nan})

# ------------------------------------------------------------------------------
# Butterfly
# ------------------------------------------------------------------------------


def test_snm_ideal_inverters():
    curve = step_vtc(SWEEP, VDD / 2)
    assert butterfly.snm(SWEEP, curve, SWEEP, curve) == pytest.approx(VDD / 2, abs=2e-3)


def test_snm_linear_inverters():
    # Symmetric inverters of gain g give a square of side VDD (g - 1) / 2g
    curve = linear_vtc(SWEEP, 5.0)
    assert butterfly.lobes(SWEEP, curve, SWEEP, curve) == pytest.approx((0.6, 0.6), abs=1e-6)


@pytest.mark.parametrize("trip1, trip2, sides", [
    (0.5, 0.7, (0.5, 0.7)),
    (0.9, 0.6, (0.9, 0.6)),
])
def test_snm_takes_smaller_lobe(trip1, trip2, sides):
    curve1 = step_vtc(SWEEP, trip1)
    curve2 = step_vtc(SWEEP, trip2)
    assert butterfly.lobes(SWEEP, curve1, SWEEP, curve2) == pytest.approx(sides, abs=2e-3)
    assert butterfly.snm(SWEEP, curve1, SWEEP, curve2) == pytest.approx(min(sides), abs=2e-3)


def test_snm_descending_sweep():
    curve1 = step_vtc(SWEEP, 0.5)
    curve2 = step_vtc(SWEEP, 0.7)
    lobes = butterfly.lobes(SWEEP[::-1], curve1[::-1], SWEEP, curve2)
    assert lobes == pytest.approx((0.5, 0.7), abs=2e-3)


def test_snm_monostable_is_negative():
    curve1 = step_vtc(SWEEP, 0.75)
    weak = 0.4 * step_vtc(SWEEP, 0.75)
    side1, side2 = butterfly.lobes(SWEEP, curve1, SWEEP, weak)
    assert side1 > 0.5
    assert side2 < -0.05
    assert butterfly.snm(SWEEP, weak, SWEEP, curve1) < -0.05


def test_snm_rejects_garbled():
    curve = step_vtc(SWEEP, 0.75)
    with pytest.raises(MeasurementError, match="shape"):
        butterfly.snm(SWEEP, curve[:-1], SWEEP, curve)
    broken = curve.copy()
    broken[10] = np.nan
    with pytest.raises(MeasurementError, match="finite"):
        butterfly.snm(SWEEP, broken, SWEEP, curve)
    with pytest.raises(MeasurementError, match="falling"):
        butterfly.snm(SWEEP, 1.5 * SWEEP, SWEEP, curve)
    with pytest.raises(MeasurementError, match="repeats"):
        butterfly.snm(np.zeros_like(SWEEP), curve, SWEEP, curve)
    part = SWEEP[:300]
    with pytest.raises(MeasurementError, match="overlap"):
        butterfly.snm(part, curve[:300], part, curve[:300])

# ------------------------------------------------------------------------------
# Hold post command
# ------------------------------------------------------------------------------


def hold_file(directory, trips):
    columns = {"v-sweep": SWEEP}
    for suffix, (trip1, trip2) in trips.items():
        columns["qb_of_q" + suffix] = step_vtc(SWEEP, trip1)
        columns["q_of_qb" + suffix] = step_vtc(SWEEP, trip2)
    write_table(directory / "hold_vtc.txt", columns)


@pytest.mark.parametrize("trips", [
    {"_wbl0": (0.5, 0.7), "_wbl1": (0.9, 0.6)},
    {"_wbl0": (0.9, 0.6), "_wbl1": (0.5, 0.7)},
])
def test_hold_worst_case(tmp_path, trips):
    hold_file(tmp_path, trips)
    figures = figures_of(post("hold", tmp_path))
    assert list(figures) == ["snm_v"]
    assert figures["snm_v"] == pytest.approx(0.5, abs=2e-3)


def test_hold_single_pair(tmp_path):
    hold_file(tmp_path, {"": (0.9, 0.6)})
    assert figures_of(post("hold", tmp_path))["snm_v"] == pytest.approx(0.6, abs=2e-3)


def test_hold_failures(tmp_path):
    assert post("hold", None).returncode != 0
    assert post("hold", tmp_path).returncode != 0

    hold_file(tmp_path, {"_wbl0": (0.5, 0.7)})
    result = post("hold", tmp_path)
    assert result.returncode != 0 and "wbl1" in result.stderr

    hold_file(tmp_path, {"": (0.5, 0.7), "_wbl0": (0.5, 0.7), "_wbl1": (0.5, 0.7)})
    assert post("hold", tmp_path).returncode != 0

    write_table(tmp_path / "hold_vtc.txt",
                {"time": SWEEP, "qb_of_q": step_vtc(SWEEP, 0.7), "q_of_qb": step_vtc(SWEEP, 0.7)})
    assert post("hold", tmp_path).returncode != 0

    hold_file(tmp_path, {"": (0.5, 0.7)})
    path = tmp_path / "hold_vtc.txt"
    lines = path.read_text().splitlines()
    lines[-1] = " ".join(lines[-1].split()[:-1])
    path.write_text("\n".join(lines) + "\n")
    assert post("hold", tmp_path).returncode != 0

# ------------------------------------------------------------------------------
# Access post command
# ------------------------------------------------------------------------------

ACCESS_TIME = np.round(np.arange(0, 6001) * 10e-12, 15)
TRIP = 0.6
EDGE = {"read0": 20e-9, "read1": 40e-9}


def level_wave(start, transitions):
    """Piecewise-linear wave from (time at level, level, width, rising) steps."""
    wave = np.full_like(ACCESS_TIME, start)
    for time, level, width, rising in transitions:
        share = level / VDD if rising else 1.0 - level / VDD
        begin = time - share * width
        fraction = np.clip((ACCESS_TIME - begin) / width, 0.0, 1.0)
        wave += VDD * fraction if rising else -VDD * fraction
    return wave


def access_file(directory, stages, split_wordline=False):
    """Write access.txt with (RWL, RBL, RX, RDATA) delays in ns per case."""
    clk = level_wave(0.0, [(t, VDD / 2, 0.1e-9, rising)
                           for edge in (10e-9, 20e-9, 30e-9, 40e-9, 50e-9)
                           for t, rising in ((edge, True), (edge + 5e-9, False))])
    marks = {name: {case: EDGE[case] + sum(stages[case][:index + 1]) * 1e-9 for case in EDGE}
             for index, name in enumerate(("rwl", "rbl", "rx", "rdata"))}

    rwl = {case: level_wave(0.0, [(marks["rwl"][case], VDD / 2, 0.2e-9, True),
                                  (EDGE[case] + 9e-9, VDD / 2, 0.2e-9, False)]) for case in EDGE}
    columns = {
        "time":  ACCESS_TIME,
        "clk":   clk,
        "rbl":   level_wave(VDD, [(marks["rbl"]["read0"], TRIP, 1.0e-9, False),
                                  (marks["rbl"]["read1"], TRIP, 1.0e-9, True)]),
        "rx":    level_wave(0.0, [(marks["rx"]["read0"], VDD / 2, 0.3e-9, True),
                                  (marks["rx"]["read1"], VDD / 2, 0.3e-9, False)]),
        "rdata": level_wave(VDD, [(marks["rdata"]["read0"], VDD / 2, 0.3e-9, False),
                                  (marks["rdata"]["read1"], VDD / 2, 0.3e-9, True)]),
    }
    if split_wordline:
        columns["rwl0"], columns["rwl1"] = rwl["read0"], rwl["read1"]
    else:
        columns["rwl"] = rwl["read0"] + rwl["read1"]
    write_table(directory / "access.txt", columns)


ARGUMENTS = ("--read0", "20n", "--read1", "40n", "--trip", "0.6", "--vdd", "1.5")


@pytest.mark.parametrize("stages, worst", [
    ({"read0": (0.8, 1.0, 0.4, 0.8), "read1": (0.7, 1.2, 0.5, 1.0)}, "read1"),
    ({"read0": (0.9, 1.3, 0.4, 0.9), "read1": (0.7, 1.0, 0.5, 0.6)}, "read0"),
])
def test_access_known_delays(tmp_path, stages, worst):
    access_file(tmp_path, stages)
    figures = figures_of(post("access", tmp_path, *ARGUMENTS))

    clk_rwl, rwl_rbl, rbl_rx, rx_rdata = stages[worst]
    expected = {
        "t_access_ns":    sum(stages[worst]),
        "t_read0_ns":     sum(stages["read0"]),
        "t_read1_ns":     sum(stages["read1"]),
        "t_clk_rwl_ns":   clk_rwl,
        "t_rwl_rbl_ns":   rwl_rbl,
        "t_rbl_rx_ns":    rbl_rx,
        "t_rbl_rdata_ns": rbl_rx + rx_rdata,
    }
    assert figures == pytest.approx(expected, abs=1e-3)


def test_access_settings_from_file_and_environment(tmp_path):
    stages = {"read0": (0.8, 1.0, 0.4, 0.8), "read1": (0.7, 1.2, 0.5, 1.0)}
    access_file(tmp_path, stages, split_wordline=True)
    (tmp_path / "access_events.txt").write_text("read0 = 2E-08\nread1 = 40e-9\ntrip = 0.6\n")
    figures = figures_of(post("access", tmp_path, vdd="1.5"))
    assert figures["t_access_ns"] == pytest.approx(3.4, abs=1e-3)

    # The trip sets where RBL is taken, so moving it moves the stage boundary
    figures = figures_of(post("access", tmp_path, "--trip", "0.9", vdd="1.5"))
    assert figures["t_rwl_rbl_ns"] == pytest.approx(1.2 + 0.2, abs=1e-3)
    assert figures["t_access_ns"] == pytest.approx(3.4, abs=1e-3)


def test_access_write_beside_read(tmp_path):
    stages = {"read0": (0.8, 1.0, 0.4, 0.8), "read1": (0.7, 1.2, 0.5, 1.0)}
    access_file(tmp_path, stages, split_wordline=True)
    events = "read0 = 2E-08\nread1 = 40e-9\ntrip = 0.6\n"
    (tmp_path / "access_events.txt").write_text(events + "write_errors = 0\n")
    figures = figures_of(post("access", tmp_path, vdd="1.5"))
    assert figures["t_access_ns"] == pytest.approx(3.4, abs=1e-3)

    # One bit of the written row left at its old value fails the read
    (tmp_path / "access_events.txt").write_text(events + "write_errors = 1\n")
    result = post("access", tmp_path, vdd="1.5")
    assert result.returncode != 0 and "missed 1 bits" in result.stderr


def test_access_failures(tmp_path):
    stages = {"read0": (0.8, 1.0, 0.4, 0.8), "read1": (0.7, 1.2, 0.5, 1.0)}
    assert post("access", None, *ARGUMENTS).returncode != 0
    assert post("access", tmp_path, *ARGUMENTS).returncode != 0

    access_file(tmp_path, stages)
    assert post("access", tmp_path, "--read0", "20n", "--read1", "40n", "--vdd", "1.5").returncode != 0
    assert post("access", tmp_path, "--read0", "20n", "--read1", "40n", "--trip", "0.6").returncode != 0
    assert post("access", tmp_path, "--read0", "25n", "--read1", "40n", "--trip", "0.6",
                "--vdd", "1.5").returncode != 0
    assert post("access", tmp_path, *ARGUMENTS, "--window", "3n").returncode != 0
    assert post("access", tmp_path, *ARGUMENTS, "--trip", "0.6 V").returncode != 0

    (tmp_path / "access_events.txt").write_text("read2 = 60n\n")
    assert post("access", tmp_path, *ARGUMENTS).returncode != 0
    (tmp_path / "access_events.txt").unlink()

    # A read of zero whose output never falls
    vectors = wrdata.read(tmp_path / "access.txt")
    vectors["rdata"] = np.full_like(ACCESS_TIME, VDD)
    write_table(tmp_path / "access.txt", vectors)
    result = post("access", tmp_path, *ARGUMENTS)
    assert result.returncode != 0 and "no fall" in result.stderr

    del vectors["rx"]
    write_table(tmp_path / "access.txt", vectors)
    result = post("access", tmp_path, *ARGUMENTS)
    assert result.returncode != 0 and "rx" in result.stderr

# ------------------------------------------------------------------------------
# Read path post command
# ------------------------------------------------------------------------------

READ_EDGE = 5e-9


def readpath_file(directory, clk_rwl, rwl_rdata0, rwl_rdata1, swap=False):
    """Write readpath.txt with both reads timed at READ_EDGE, delays in ns."""
    clk = level_wave(0.0, [(1e-9, VDD / 2, 0.1e-9, True), (3e-9, VDD / 2, 0.1e-9, False),
                           (READ_EDGE, VDD / 2, 0.1e-9, True)])
    rwl_time = READ_EDGE + clk_rwl * 1e-9
    rdata0 = level_wave(VDD, [(rwl_time + rwl_rdata0 * 1e-9, VDD / 2, 0.3e-9, False)])
    rdata1 = level_wave(0.0, [(rwl_time + rwl_rdata1 * 1e-9, VDD / 2, 0.3e-9, True)])
    if swap:
        rdata0, rdata1 = rdata1, rdata0
    write_table(directory / "readpath.txt", {
        "time":   ACCESS_TIME,
        "clk":    clk,
        "rwl":    level_wave(0.0, [(rwl_time, VDD / 2, 0.2e-9, True)]),
        "rdata0": rdata0,
        "rdata1": rdata1,
    })


def test_readpath_known_delays(tmp_path):
    readpath_file(tmp_path, 2.1, 1.2, 3.3)
    (tmp_path / "readpath_events.txt").write_text("edge = 5n\nvdd = 1.5\n")
    figures = figures_of(post("readpath", tmp_path))
    assert figures == pytest.approx({
        "t_read0_ns":      3.3,
        "t_read1_ns":      5.4,
        "t_clk_rwl_ns":    2.1,
        "t_rwl_rdata0_ns": 1.2,
        "t_rwl_rdata1_ns": 3.3,
    }, abs=1e-3)


def test_readpath_swapped_outputs_fail(tmp_path):
    readpath_file(tmp_path, 2.1, 1.2, 3.3, swap=True)
    result = post("readpath", tmp_path, "--edge", "5n", "--vdd", "1.5")
    assert result.returncode != 0 and "no fall" in result.stderr


def test_readpath_failures(tmp_path):
    assert post("readpath", None, "--edge", "5n", "--vdd", "1.5").returncode != 0
    assert post("readpath", tmp_path, "--edge", "5n", "--vdd", "1.5").returncode != 0

    readpath_file(tmp_path, 2.1, 1.2, 3.3)
    assert post("readpath", tmp_path, "--edge", "5n").returncode != 0
    assert post("readpath", tmp_path, "--vdd", "1.5").returncode != 0
    assert post("readpath", tmp_path, "--edge", "8n", "--vdd", "1.5").returncode != 0
    assert post("readpath", tmp_path, "--edge", "5n", "--vdd", "1.5", "--window", "3n").returncode != 0

    (tmp_path / "readpath_events.txt").write_text("read0 = 5n\n")
    assert post("readpath", tmp_path, "--edge", "5n", "--vdd", "1.5").returncode != 0
    (tmp_path / "readpath_events.txt").unlink()

    vectors = wrdata.read(tmp_path / "readpath.txt")
    del vectors["rdata1"]
    write_table(tmp_path / "readpath.txt", vectors)
    result = post("readpath", tmp_path, "--edge", "5n", "--vdd", "1.5")
    assert result.returncode != 0 and "rdata1" in result.stderr

# ------------------------------------------------------------------------------
# Posts of the sampled benches
# ------------------------------------------------------------------------------


def test_sampled_posts_start_without_site_packages():
    # hold and readpath run once a sample with python3 -S, which finds no numpy
    code = ("import sys, ammportfile_meas.hold, ammportfile_meas.readpath; "
            "sys.exit('numpy' in sys.modules)")
    done = subprocess.run([sys.executable, "-S", "-c", code], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr


def test_columns_match_read(tmp_path):
    path = tmp_path / "table.txt"
    path.write_text(" time v(a)\n 0 1.5\n 1e-9 -2.25e-3\n")
    assert wrdata.columns(path) == {"time": [0.0, 1e-9], "v(a)": [1.5, -2.25e-3]}
    assert {name: list(values) for name, values in wrdata.read(path).items()} == wrdata.columns(path)


@pytest.mark.parametrize("seed", [1, 2])
def test_interpolate_as_numpy(seed):
    generator = np.random.default_rng(seed)
    xs = np.sort(generator.uniform(-1.0, 1.0, 40))
    ys = generator.uniform(-1.0, 1.0, 40)
    points = np.concatenate((xs, np.sort(generator.uniform(xs[0], xs[-1], 200))))
    assert butterfly.interpolate(points.tolist(), xs.tolist(), ys.tolist()) == np.interp(points, xs, ys).tolist()


def test_readpath_unfinished_read_is_the_window(tmp_path):
    readpath_file(tmp_path, 2.1, 1.2, 3.3)
    vectors = wrdata.read(tmp_path / "readpath.txt")
    vectors["rdata1"] = np.zeros_like(ACCESS_TIME)
    write_table(tmp_path / "readpath.txt", vectors)
    result = post("readpath", tmp_path, "--edge", "5n", "--vdd", "1.5")
    assert result.returncode == 0 and "printed as the window" in result.stderr
    figures = figures_of(result)
    assert figures["t_read1_ns"] == pytest.approx(8.0, abs=0.01)
    assert figures["t_read0_ns"] == pytest.approx(3.3, abs=1e-3)

# ==============================================================================
# test_model.py  access and bit-failure model, known answers
# ==============================================================================

import json
import math

import numpy as np
import pytest
from scipy import stats

from ammportfile_meas import MeasurementError
from ammportfile_model import bench, model

SUPPLIES = (1.5, 1.725, 1.95)


# ------------------------------------------------------------------------------
# Alpha-power fit
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("k, vt, alpha", [(0.8e-9, 0.45, 1.4), (0.3e-9, 0.30, 1.1), (1.5e-9, 0.60, 1.8)])
def test_alpha_power_table_is_fitted_back(k, vt, alpha):
    delays = model.alpha_power(SUPPLIES, k, vt, alpha)
    fitted = model.fit_alpha_power(SUPPLIES, delays)
    assert fitted[0] == pytest.approx(k, rel=1e-3)
    assert fitted[1] == pytest.approx(vt, abs=1e-3)
    assert fitted[2] == pytest.approx(alpha, abs=1e-3)


def test_alpha_power_fit_rejects_bad_delays():
    with pytest.raises(model.ModelError):
        model.fit_alpha_power(SUPPLIES, [1e-9, -1e-9, 1e-9])
    with pytest.raises(model.ModelError):
        model.fit_alpha_power(SUPPLIES, [1e-9, float("nan"), 1e-9])
    with pytest.raises(model.ModelError):
        model.fit_alpha_power(SUPPLIES[:2], [1e-9, 1e-9])


# ------------------------------------------------------------------------------
# Stage sum
# ------------------------------------------------------------------------------

def test_unequal_stages_sum_in_either_order():
    stages = [(0.9e-9, 0.5, 1.3), (0.2e-9, 0.3, 1.0), (0.5e-9, 0.6, 1.7)]
    expected = sum(model.alpha_power(1.6, *stage) for stage in stages)
    assert model.path_delay(stages, 1.6) == pytest.approx(expected, rel=1e-12)
    assert model.path_delay(stages[::-1], 1.6) == pytest.approx(expected, rel=1e-12)
    assert model.path_delay(stages, 1.6) > 2 * model.alpha_power(1.6, *stages[1])


def test_access_is_the_slower_case():
    fast = [(0.2e-9, 0.3, 1.0)]
    slow = [(0.2e-9, 0.3, 1.0), (0.1e-9, 0.3, 1.0)]
    assert model.access_time({"read0": fast, "read1": slow}, 1.8) == model.path_delay(slow, 1.8)
    assert model.access_time({"read0": slow, "read1": fast}, 1.8) == model.path_delay(slow, 1.8)


def test_error_pct():
    assert model.error_pct(4.6, 4.0) == pytest.approx(15.0)
    assert model.error_pct(3.4, 4.0) == pytest.approx(15.0)
    with pytest.raises(model.ModelError):
        model.error_pct(1.0, 0.0)


# ------------------------------------------------------------------------------
# Normal tail and failure probability
# ------------------------------------------------------------------------------

def test_normal_tail_of_known_mean_and_sigma():
    # Five sigma of margin leaves 2.8665e-7
    assert model.tail(0.1, 0.02) == pytest.approx(2.866515719e-7, rel=1e-6)
    assert model.tail(0.0, 0.02) == pytest.approx(0.5)
    assert model.tail(-0.04, 0.02) == pytest.approx(stats.norm.cdf(2.0))


def flat(mean, sigma):
    return {"mean_fit": (0.0, mean), "sigma_fit": (0.0, sigma)}


def test_bit_fails_when_any_margin_fails():
    margins = {"a": flat(0.08, 0.02), "b": flat(0.1, 0.02)}
    first, second = model.tail(0.08, 0.02), model.tail(0.1, 0.02)
    assert model.bit_failure(margins, 1.5) == pytest.approx(1 - (1 - first) * (1 - second), rel=1e-9)


def test_margin_fit_recovers_lines():
    rng = np.random.default_rng(5)
    samples = [0.1 + 0.2 * (supply - 1.5) + 0.01 * supply * rng.standard_normal(4000) for supply in SUPPLIES]
    fit = model.margin_fit(SUPPLIES, samples)
    assert fit["mean_fit"][0] == pytest.approx(0.2, abs=0.01)
    assert fit["sigma_fit"][0] == pytest.approx(0.01, abs=0.003)


def test_margin_fit_rejects_missing_samples():
    with pytest.raises(model.ModelError):
        model.margin_fit(SUPPLIES, [[0.1, 0.2], [0.1], [0.1, 0.2]])
    with pytest.raises(model.ModelError):
        model.margin_fit(SUPPLIES, [[0.1, 0.2], [0.1, float("inf")], [0.1, 0.2]])


# ------------------------------------------------------------------------------
# Vmin
# ------------------------------------------------------------------------------

def test_vmin_of_a_known_margin():
    # Sigma 10 mV and a mean that reaches z(1e-6) sigma at exactly 1.4 V
    z = stats.norm.isf(1e-6)
    slope = 0.2
    margins = {"write1": {"mean_fit": (slope, z * 0.01 - slope * 1.4), "sigma_fit": (0.0, 0.01)}}
    value, bound = model.vmin(margins)
    assert bound == ""
    assert value == pytest.approx(1.4, abs=1e-5)


def test_vmin_reports_the_search_edges():
    assert model.vmin({"a": flat(-0.1, 0.01)}) == (model.SEARCH_HIGH_V, "at least")
    assert model.vmin({"a": flat(1.0, 0.01)}) == (model.SEARCH_LOW_V, "at most")


# ------------------------------------------------------------------------------
# Read within the cycle
# ------------------------------------------------------------------------------

# No clock stage leaves the whole cycle to RWL-to-RDATA, and alpha = 1 makes
# the headroom 0.9 V - Vt for k = 1 ns
NO_CLOCK = (0.0, 0.0, 1.0)


def read(k=1e-9, vt=1.2, alpha=1.0, shift=0.0, sigma=0.01, clock=NO_CLOCK):
    return {"time_fit": (k, vt, alpha), "clk_rwl": clock, "mean_fit": (0.0, shift), "sigma_fit": (0.0, sigma)}


def test_read_headroom_and_time_of_a_known_law():
    fit = read()
    assert float(model.read_headroom(fit, 1.5)) == pytest.approx(0.9 * 1.5 - 1.2)
    assert float(model.read_time(fit, 1.5)) == pytest.approx(1e-9 * 1.5 / 0.3)
    # The nominal read takes the whole cycle where the headroom is zero
    assert float(model.read_time(fit, 1.2 / 0.9)) == pytest.approx(model.CYCLE)
    assert float(model.margin_failure(fit, 1.2 / 0.9)) == pytest.approx(0.5)


def test_read_fails_where_the_clock_leaves_no_budget():
    fit = read(clock=(1e-9, 1.0, 1.0))
    assert float(model.read_budget(fit, 1.1)) == pytest.approx(model.CYCLE - 11e-9)
    assert float(model.margin_failure(fit, 1.1)) == 1.0
    assert float(model.margin_failure(fit, 0.9)) == 1.0
    assert float(model.read_time(fit, 0.9)) == math.inf


def test_vmin_of_a_known_read():
    z = stats.norm.isf(1e-6)
    value, bound = model.vmin({"read1": read()})
    assert bound == ""
    assert value == pytest.approx((1.2 + z * 0.01) / 0.9, abs=1e-5)


def test_a_slow_read_raises_vmin_above_the_margins():
    z = stats.norm.isf(1e-6)
    margins = {"write1": {"mean_fit": (0.2, z * 0.01 - 0.2 * 1.3), "sigma_fit": (0.0, 0.01)}}
    assert model.vmin(margins)[0] == pytest.approx(1.3, abs=1e-5)
    with_read = {**margins, "read1": read()}
    assert model.vmin(with_read)[0] == pytest.approx((1.2 + z * 0.01) / 0.9, abs=1e-4)
    assert model.vmin({"read1": read(), **margins})[0] == model.vmin(with_read)[0]


def shifted_samples(parameters, spread, count=400):
    """Read times of a known law whose stop supply is shifted by a known spread."""
    k, vt, alpha = parameters
    shifts = spread * stats.norm.ppf((np.arange(count) + 0.5) / count)
    return [k * supply / (supply - vt - shifts) ** alpha for supply in SUPPLIES]


def test_read_fit_recovers_law_and_spread():
    parameters = (0.15e-9, 1.3, 1.6)
    fit = model.read_fit(SUPPLIES, shifted_samples(parameters, 0.01), NO_CLOCK)
    assert fit["time_fit"][1] == pytest.approx(1.3, abs=0.01)
    assert fit["shift_sigma_v"] == pytest.approx([0.01] * 3, rel=0.05)
    assert abs(fit["mean_fit"][0]) < 0.01


def test_read_fit_does_not_depend_on_the_order_of_supplies():
    parameters = (0.15e-9, 1.3, 1.6)
    samples = shifted_samples(parameters, 0.01)
    forward = model.read_fit(SUPPLIES, samples, NO_CLOCK)
    backward = model.read_fit(SUPPLIES[::-1], samples[::-1], NO_CLOCK)
    for got, expected in zip(backward["time_fit"], forward["time_fit"]):
        assert got == pytest.approx(expected, rel=1e-4)
    assert model.vmin({"read1": backward})[0] == pytest.approx(model.vmin({"read1": forward})[0], abs=1e-4)


@pytest.mark.parametrize("samples", [
    [[1e-9, 1.1e-9], [0.8e-9, 0.9e-9]],
    [[1e-9, 1.1e-9], [0.8e-9, float("nan")], [0.6e-9, 0.7e-9]],
    [[1e-9, 1.1e-9], [0.8e-9, -0.9e-9], [0.6e-9, 0.7e-9]],
    [[1e-9], [0.8e-9, 0.9e-9], [0.6e-9, 0.7e-9]],
])
def test_garbled_read_samples_fail(samples):
    with pytest.raises(model.ModelError):
        model.read_fit(SUPPLIES[:len(samples)], samples, NO_CLOCK)


def read_table(count, one_at, zero_at, supply=1.5):
    time = np.linspace(0, bench.READ_EDGE + model.CYCLE, 2001)
    vectors = {"time": time}
    for k in range(count):
        vectors[f"v(rwl{k})"] = np.where(time > bench.READ_EDGE + 0.2e-9, supply, 0.0)
        vectors[f"v(rdone{k})"] = np.where(time > bench.READ_EDGE + 0.2e-9 + one_at[k], supply, 0.0)
        vectors[f"v(rdzero{k})"] = np.where(time > bench.READ_EDGE + 0.2e-9 + zero_at[k], 0.0, supply)
    return vectors


def test_read_times_of_known_waves():
    times = bench.read_times(read_table(2, [3e-9, 4e-9], [1e-9, 1.5e-9]), 1.5, 2)
    assert times["read1"] == pytest.approx([3e-9, 4e-9], abs=1e-11)
    assert times["read0"] == pytest.approx([1e-9, 1.5e-9], abs=1e-11)


def test_read_that_never_ends_or_missing_wave_fails():
    with pytest.raises(MeasurementError):
        bench.read_times(read_table(2, [3e-9, 11e-9], [1e-9, 1e-9]), 1.5, 2)
    vectors = read_table(2, [3e-9, 4e-9], [1e-9, 1e-9])
    del vectors["v(rdzero1)"]
    with pytest.raises(MeasurementError):
        bench.read_times(vectors, 1.5, 2)


# ------------------------------------------------------------------------------
# Whole-path supplies and batches
# ------------------------------------------------------------------------------

OWN_TEMPS = {"tt": 27, "ss": -40, "ff": 85, "snfp": -40, "fnsp": 85}


def test_every_corner_is_compared_off_the_fitted_supplies():
    for corner, temp in OWN_TEMPS.items():
        supplies, scope = bench.comparison(corner, temp)
        assert supplies and scope == "full"
    assert bench.comparison("ss", -40) == ((1.45,), "full")
    assert bench.comparison("snfp", -40.0) == ((1.45,), "full")
    with pytest.raises(MeasurementError):
        bench.comparison("nokit", 27)


def test_slowest_read_is_compared_alone_away_from_its_corner():
    assert bench.comparison("fnsp", -40) == ((1.45,), "access")
    assert bench.comparison("fnsp", -40.0) == ((1.45,), "access")
    assert bench.comparison("fnsp", 85) == ((1.6,), "full")
    with pytest.raises(MeasurementError):
        bench.comparison("fnsp", float("nan"))


def test_a_fitted_whole_path_supply_fails(monkeypatch):
    monkeypatch.setitem(bench.COMPARE, "ss", (1.6, 1.725))
    with pytest.raises(MeasurementError):
        bench.comparison("ss", -40)
    monkeypatch.setitem(bench.COMPARE_AWAY, ("fnsp", -40), (1.5,))
    with pytest.raises(MeasurementError):
        bench.comparison("fnsp", -40)


def test_access_curve_reaches_the_lowest_whole_path_supply(monkeypatch):
    supplies = bench.curve_supplies()
    assert supplies[0] == pytest.approx(1.45)
    assert supplies[-1] == pytest.approx(1.95)
    assert 1.5 in supplies.tolist()
    monkeypatch.setitem(bench.COMPARE_AWAY, ("fnsp", -40), (1.4,))
    assert bench.curve_supplies()[0] == pytest.approx(1.4)


# Stages of a read of one that stops near 1.35 V and a faster read of zero
STAGE_LAWS = {"read0": [(0.3e-9, 0.5, 1.3), (0.2e-9, 0.4, 1.2), (0.2e-9, 0.5, 1.3)],
              "read1": [(0.3e-9, 0.5, 1.3), (0.05e-9, 1.35, 1.6), (0.2e-9, 0.5, 1.3)]}


def test_access_points_of_known_laws():
    slow = sum(model.alpha_power(1.45, *stage) for stage in STAGE_LAWS["read1"])
    high = sum(model.alpha_power(1.8, *stage) for stage in STAGE_LAWS["read1"])
    whole = {1.45: {"read0": 1e-9, "read1": slow * 1.1}, 1.8: {"read0": 0.5e-9, "read1": high / 0.75}}
    points, worst = bench.access_points(STAGE_LAWS, whole)
    assert points[0]["model_ns"] == pytest.approx(slow * 1e9)
    assert points[0]["transistor_ns"] == pytest.approx(slow * 1.1e9)
    assert points[0]["error_pct"] == pytest.approx(100 * (1 - 1 / 1.1))
    assert worst["supply_v"] == 1.8
    assert worst["error_pct"] == pytest.approx(25.0)
    with pytest.raises(MeasurementError):
        bench.access_points(STAGE_LAWS, {})


class Called(Exception):
    pass


def refuse(*_arguments):
    raise Called("margins or read samples simulated in a comparison run")


def comparison_run(monkeypatch, tmp_path, corner, temp, whole_ns):
    """The bench's main with its simulations replaced by known stage laws."""
    settings = {"dir": tmp_path, "header": "header", "netlist": "cells", "vdd": 1.5, "corner": corner,
                "temp": temp, "process": "sf"}
    delays = {case: {stage: [float(model.alpha_power(supply, *law)) for supply in SUPPLIES]
                     for stage, law in zip(bench.STAGES, laws)} for case, laws in STAGE_LAWS.items()}
    monkeypatch.setattr(bench, "environment", lambda: settings)
    monkeypatch.setattr(bench, "extracted_wiring", lambda netlist: {"c_rwl": 30e-15})
    monkeypatch.setattr(bench, "run_blocks", lambda *_: (delays, [8.5e-9] * 3))
    monkeypatch.setattr(bench, "run_whole_path", lambda _settings, supply: {"read0": whole_ns * 1e-9,
                                                                              "read1": 1e-9})
    monkeypatch.setattr(bench, "run_margins", refuse)
    monkeypatch.setattr(bench, "run_readtime", refuse)
    bench.main()


def test_comparison_run_prints_access_alone(monkeypatch, tmp_path, capsys):
    comparison_run(monkeypatch, tmp_path, "fnsp", -40.0, 2.0)
    printed = capsys.readouterr().out
    slow = sum(model.alpha_power(1.45, *stage) for stage in STAGE_LAWS["read1"]) * 1e9
    figures = dict(line.split(" = ") for line in printed.strip().splitlines())
    assert float(figures["access_error_pct"]) == pytest.approx(100 * abs(slow - 2.0) / 2.0, rel=1e-3)
    assert float(figures["access_error_supply_v"]) == pytest.approx(1.45)
    assert "vmin_1ppm_v" not in figures
    record = json.loads((tmp_path / "model.json").read_text())
    assert record["scope"] == "access" and "margins" not in record
    assert record["access"]["curve_v"][0] == pytest.approx(1.45)
    assert record["access"]["curve_ns"][0] == pytest.approx(slow, rel=1e-6)


def test_run_at_the_corners_own_temperature_samples_the_margins(monkeypatch, tmp_path):
    with pytest.raises(Called):
        comparison_run(monkeypatch, tmp_path, "fnsp", 85.0, 2.0)


def test_supply_header(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* ss\n.temp -40\n.param vdd=1.5\n")
    assert ".param vdd=1.45\n" in bench.supply_header(header, 1.45)
    header.write_text("* ss\n.temp -40\n")
    with pytest.raises(MeasurementError):
        bench.supply_header(header, 1.45)


def test_batches_cover_every_sample_with_distinct_seeds():
    assert sum(count for _, count in bench.batches()) == bench.SAMPLES
    seeds = [bench.seed(name, index, batch) for name in bench.SEEDS for index in range(len(SUPPLIES))
             for batch, _ in bench.batches()]
    assert len(seeds) == len(set(seeds))
    with pytest.raises(MeasurementError):
        bench.seed("write1", 0, 10)


# ------------------------------------------------------------------------------
# Bench input
# ------------------------------------------------------------------------------

def test_samples_file_reads_every_sample(tmp_path):
    path = tmp_path / "samples.txt"
    path.write_text("\nsample 0 = 0.1\nsample 1 = 1.5e-1\nsample 2 = 20m\n")
    assert bench.samples_file(path, 3) == pytest.approx([0.1, 0.15, 0.02])


@pytest.mark.parametrize("text", [
    "sample 0 = 0.1\nsample 2 = 0.2\n",
    "sample 0 = 0.1\nsample 1 = 0.2\nsample 2 =\n",
    "sample 0 = 0.1\nsample 1 = zero\nsample 2 = 0.2\n",
    "sample 0 = 0.1\ntrip1 measurement failed\nsample 2 = 0.2\n",
    "sample 0 = 0.1\nsample 1 = 0.2\nsample 1 = 0.3\nsample 2 = 0.2\n",
    "",
])
def test_missing_or_garbled_samples_fail(tmp_path, text):
    path = tmp_path / "samples.txt"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        bench.samples_file(path, 3)


def test_missing_result_file_fails(tmp_path):
    with pytest.raises(OSError):
        bench.samples_file(tmp_path / "absent.txt", 3)
    with pytest.raises(OSError):
        bench.settings_file(tmp_path / "absent.txt", ("trip",))


def test_settings_file_needs_every_value(tmp_path):
    path = tmp_path / "events.txt"
    path.write_text("trip = 0.55\n")
    with pytest.raises(MeasurementError):
        bench.settings_file(path, ("trip", "vddv"))
    path.write_text("trip = 0.55\nvddv = high\n")
    with pytest.raises(MeasurementError):
        bench.settings_file(path, ("trip", "vddv"))


def test_mismatch_header(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=0\n.option seed=1 \n.temp 27\n")
    text = bench.mismatch_header(header, 42)
    assert ".param MC_MM_SWITCH=1" in text
    assert ".param MC_PR_SWITCH=0" in text
    assert ".option seed=42" in text
    header.write_text("* tt\n.option seed=1\n")
    with pytest.raises(MeasurementError):
        bench.mismatch_header(header, 42)


def test_extracted_wiring_sums_each_net(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(
        ".subckt ammportfile_array RWL15 RBL0 RBL1 WWL15 WBL0 VSS\n"
        "C1 RWL15 VSS 10f\nC2 RWL15 RBL0 2f\nC3 RBL0 VSS 30f\nC4 RBL1 VSS 31f\n"
        "C5 WWL15 VSS 23f\nC6 WBL0 VSS 3.1e-14\n.ends\n"
        ".subckt other RWL15 VSS\nC1 RWL15 VSS 1p\n.ends\n")
    wiring = bench.extracted_wiring(netlist)
    assert wiring["c_rwl"] == pytest.approx(12e-15)
    assert wiring["c_rbl0"] == pytest.approx(32e-15)
    assert wiring["c_wbl"] == pytest.approx(31e-15)


def test_extracted_wiring_needs_every_net(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt ammportfile_array RWL15 VSS\nC1 RWL15 VSS 10f\n.ends\n")
    with pytest.raises(MeasurementError):
        bench.extracted_wiring(netlist)


def test_droop_meets_the_write_timing_bound_at_the_bottom_supply():
    assert bench.droop(1.5) == pytest.approx(0.045)
    assert bench.droop(1.95) > 0.073
    assert math.isclose(bench.droop(1.8), 0.045 * 1.44)


def test_stage_that_stops_near_the_lowest_supply_fits_exactly():
    delays = model.alpha_power(SUPPLIES, 0.05e-9, 1.35, 1.6)
    fitted = model.fit_alpha_power(SUPPLIES, delays)
    assert model.fit_error_pct(SUPPLIES, delays, fitted) < 0.01

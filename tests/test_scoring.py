# ==============================================================================
# test_scoring.py  tests of the march and wake scoreboards
# ==============================================================================

import numpy as np
import pytest

from ammportfile_meas import MeasurementError
from ammportfile_meas import march, pattern, wake, wrdata
from test_meas import VDD, figures_of, post, write_table

EDGE_NS   = 0.1
ACCESS_NS = 5.0
STEP_NS   = 0.5

WAKE_NAMES     = ["time", "vdd", "sleep", "ready", "vddv"] + [f"rdata{bit}" for bit in range(pattern.BITS)]
SLEEP_RISES_NS = (25.2, 95.2)
SLEEP_FALLS_NS = (77.0, 148.4)
READY_FALLS_NS = (35.4, 105.4)

# VDDV ramps through each SLEEP fall, so that a wrong instant reads another level
VDDV_KNOTS = [(0.0, VDD), (57.0, VDD), (62.0, 0.0), (72.0, 0.0), (92.0, VDD),
              (127.0, VDD), (132.0, 0.0), (143.0, 0.0), (163.0, VDD)]
VDDV_AT_FALLS = (0.375, 0.405)

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------


def timebase(end_ns, changes=()):
    points = [np.arange(0.0, end_ns + STEP_NS / 2, STEP_NS)]
    for at in changes:
        points.append([at - EDGE_NS / 2, at + EDGE_NS / 2])
    return np.unique(np.round(np.concatenate(points), 6))


def wave(time_ns, start, changes):
    """Piecewise-linear wave from (time in ns, level) changes, each ramp centred on its time."""
    knots, levels = [0.0], [start]
    for at, level in changes:
        knots += [at - EDGE_NS / 2, at + EDGE_NS / 2]
        levels += [levels[-1], level]
    return np.interp(time_ns, knots, levels)


def rdata_columns(time_ns, reads, supply=VDD):
    """RDATA bits from (time in ns, word) pairs, each word held until the next."""
    return {f"rdata{bit}": wave(time_ns, 0.0, [(at, supply * ((word >> bit) & 1)) for at, word in reads])
            for bit in range(pattern.BITS)}


def force(columns, bit, at_ns, level):
    time_ns = columns["time"] * 1e9
    columns[f"rdata{bit}"][np.abs(time_ns - at_ns) <= 1.0] = level


def march_edge(cycle):
    return pattern.FIRST_ACCESS_NS + cycle * pattern.PERIOD_NS


def march_sample(cycle):
    return march_edge(cycle) + march.SAMPLE_NS


def march_columns(plan_name="march", flips=None, supply=VDD):
    expected, _ = pattern.expected_reads(pattern.cycles(plan_name))
    flips = flips or {}
    reads = [(march_edge(cycle) + ACCESS_NS, word ^ flips.get(cycle, 0)) for cycle, word in enumerate(expected)]
    time_ns = timebase(march_edge(len(expected)) + pattern.PERIOD_NS)
    return {"time": time_ns * 1e-9, "vdd": np.full_like(time_ns, supply), **rdata_columns(time_ns, reads, supply)}


def march_errors(path, columns, plan_name="march"):
    write_table(path, columns)
    errors, cycles = march.count_errors(path, plan_name)
    assert cycles == len(pattern.cycles(plan_name))
    return errors


def wake_reads():
    """Scored reads after each wake, by edge, kept apart from the model in pattern.py."""
    first = [pattern.initial(row) for row in range(pattern.ROWS)]
    first[3] = 0x3C3C
    second = list(first)
    second[9] = 0x9696
    return {8: first[3], 9: first[5], 15: second[9]}


def wake_columns(wakes_ns=(11.3, 11.3), falls_ns=SLEEP_FALLS_NS, reads=None):
    reads = wake_reads() if reads is None else reads
    sleep = [(SLEEP_RISES_NS[0], VDD), (falls_ns[0], 0.0), (SLEEP_RISES_NS[1], VDD), (falls_ns[1], 0.0)]
    ready = [(15.4, VDD), (READY_FALLS_NS[0], 0.0), (falls_ns[0] + wakes_ns[0], VDD),
             (READY_FALLS_NS[1], 0.0), (falls_ns[1] + wakes_ns[1], VDD)]
    time_ns = timebase(pattern.WAKE_END_NS, [at for at, _ in sleep + ready])
    words = [(pattern.edge_ns(edge) + ACCESS_NS, reads.get(edge, 0)) for edge in range(len(pattern.wake_schedule()))]
    knots, levels = zip(*VDDV_KNOTS)
    return {
        "time":  time_ns * 1e-9,
        "vdd":   np.full_like(time_ns, VDD),
        "sleep": wave(time_ns, 0.0, sleep),
        "ready": wave(time_ns, 0.0, ready),
        "vddv":  np.interp(time_ns, knots, levels),
        **rdata_columns(time_ns, words),
    }


def wake_figures(path, columns):
    write_table(path, columns)
    return dict(wake.wake_figures(wrdata.read(path, WAKE_NAMES)))


def decoder_reads(plan, ignored=0, ignore_enable=False):
    """Reads of an array whose write decoder ignores the address bits in mask
    ignored, and that also writes with WE low when ignore_enable is set."""
    memory = [pattern.initial(row) for row in range(pattern.ROWS)]
    reads = []
    for enable, write_row, word, read_row in plan:
        reads.append(memory[read_row])
        if enable or ignore_enable:
            memory[write_row] = word
            memory[write_row ^ ignored] = word
    return reads


def wrong_cycles(plan, reads):
    expected, _ = pattern.expected_reads(plan)
    return [cycle for cycle, (read, want) in enumerate(zip(reads, expected)) if read != want]

# ------------------------------------------------------------------------------
# Array model and march plan
# ------------------------------------------------------------------------------


def test_model_reads_back_write():
    plan = [(1, 4, 0xBEEF, 5)]
    plan += [(1, row % pattern.ROWS, 0x0000, (row + 1) % pattern.ROWS) for row in range(5, 19)]
    plan += [(0, 0, 0x0000, 4)]
    expected, memory = pattern.expected_reads(plan)
    assert len(expected) == 16
    assert expected[0] == pattern.initial(5)
    assert expected[15] == 0xBEEF
    assert memory[4] == 0xBEEF


def test_model_reads_before_write():
    plan = [(1, 2, 0x1234, 7), (1, 7, 0x4321, 2), (0, 7, 0xFFFF, 7), (0, 0, 0, 2)]
    expected, memory = pattern.expected_reads(plan, contents=[0] * pattern.ROWS)
    assert expected == [0x0000, 0x1234, 0x4321, 0x1234]
    assert memory[2] == 0x1234 and memory[7] == 0x4321


def test_model_refuses_read_of_written_row():
    with pytest.raises(ValueError, match="reads the row"):
        pattern.expected_reads([(1, 0, 0x1111, 1), (1, 6, 0x2222, 6)])


def test_march_plan_known_reads():
    plan = pattern.cycles("march")
    expected, memory = pattern.expected_reads(plan)
    assert len(expected) == 36
    assert [read_row for _, _, _, read_row in plan[:4]] == [12, 13, 14, 15]
    assert expected[:4] == [0xAAAA, 0x5555, 0xAAAA, 0x5555]
    assert plan[4][3] == 0 and expected[4] == 0x5555
    assert plan[19][3] == 15 and expected[19] == 0xAAAA
    assert plan[20][3] == 7 and expected[20] == 0x5555
    assert plan[35][3] == 8 and expected[35] == 0xAAAA
    assert memory == [0xAAAA, 0x5555] * 8


def test_march_plan_writes_every_row_in_each_pass():
    plan = pattern.cycles("march")
    writes = [(row, word) for enable, row, word, _ in plan if enable]
    assert len(writes) == 2 * pattern.ROWS
    assert sorted(writes[:pattern.ROWS]) == [(row, pattern.checkerboard(row)) for row in range(pattern.ROWS)]
    assert sorted(writes[pattern.ROWS:]) == [(row, pattern.inverse(row)) for row in range(pattern.ROWS)]
    assert [row for row, _ in writes[pattern.ROWS:pattern.ROWS + 4]] == [7, 11, 13, 2]
    assert all(write_row != read_row for _, write_row, _, read_row in plan)


def test_march_plan_reads_back_every_write():
    plan = pattern.cycles("march")
    expected, _ = pattern.expected_reads(plan)
    assert pattern.MARCH_LAG == 4
    for cycle, (enable, row, word, _) in enumerate(plan):
        if not enable:
            continue
        read = cycle + pattern.MARCH_LAG
        assert read < len(plan), f"the write of row {row} in cycle {cycle} is never read"
        assert plan[read][3] == row
        assert expected[read] == word
        assert all(not other[0] or other[1] != row for other in plan[cycle + 1:read + 1])


def test_march_plan_flips_every_cell_both_ways():
    plan = pattern.cycles("march")
    memory = [pattern.initial(row) for row in range(pattern.ROWS)]
    flips = {row: [] for row in range(pattern.ROWS)}
    for enable, row, word, _ in plan:
        if enable:
            assert memory[row] ^ word == 0xFFFF
            flips[row].append(word)
            memory[row] = word
    for row, words in flips.items():
        assert words == [pattern.checkerboard(row), pattern.inverse(row)]


def test_own_model_matches_scoreboard():
    plan = pattern.cycles("march")
    assert decoder_reads(plan) == pattern.expected_reads(plan)[0]


@pytest.mark.parametrize("ignored_bit", [0, 1, 2, 3])
def test_march_plan_catches_write_decoder_fault(ignored_bit):
    plan = pattern.cycles("march")
    expected, _ = pattern.expected_reads(plan)
    assert pattern.bit_errors(decoder_reads(plan, 1 << ignored_bit), expected) > 0


@pytest.mark.parametrize("ignored_bit", [1, 2, 3])
def test_march_plan_catches_upper_bits_at_row_15(ignored_bit):
    # Rows 7, 11 and 13 are written over row 15 before its read in cycle 19
    plan = pattern.cycles("march")
    assert wrong_cycles(plan, decoder_reads(plan, 1 << ignored_bit)) == [19]


def test_march_plan_catches_low_bit_in_checkerboard_pass():
    plan = pattern.cycles("march")
    wrong = wrong_cycles(plan, decoder_reads(plan, 1))
    assert [cycle for cycle in wrong if cycle < 20] == [4, 6, 8, 10, 12, 14, 16, 18]


def test_march_plan_catches_write_without_enable():
    plan = pattern.cycles("march")
    assert [enable for enable, _, _, _ in plan[32:]] == [0, 0, 0, 0]
    assert wrong_cycles(plan, decoder_reads(plan, ignore_enable=True)) == [33, 34, 35]


def test_power_plan_unchanged():
    plan = pattern.cycles("power")
    assert len(plan) == 32
    assert plan[0] == (1, 0, 0x5555, 1)
    assert plan[15] == (1, 15, 0xAAAA, 0)
    assert plan[16] == (1, 0, 0xAAAA, 1)
    assert plan[31] == (1, 15, 0x5555, 0)
    assert all(read_row == (write_row + 1) % pattern.ROWS for _, write_row, _, read_row in plan)


def test_bit_errors():
    assert pattern.bit_errors([0x0000, 0xFFFF], [0x0000, 0xFFFF]) == 0
    assert pattern.bit_errors([0x0001, 0xFFFF], [0x0000, 0x7FFF]) == 2
    assert pattern.bit_errors([0xFFFF], [0x0000]) == 16
    with pytest.raises(ValueError):
        pattern.bit_errors([0x0000], [0x0000, 0x0000])

# ------------------------------------------------------------------------------
# Wake schedule
# ------------------------------------------------------------------------------


def test_wake_model_known_reads():
    expected, memory = pattern.wake_expected()
    assert dict(expected) == wake_reads()
    assert [edge for edge, _ in expected] == [8, 9, 15]
    assert memory[3] == 0x3C3C and memory[9] == 0x9696


def test_wake_model_skips_accesses_while_not_ready():
    expected, memory = pattern.wake_expected()
    assert all(word != pattern.GARBAGE for _, word in expected)
    assert memory[5] == pattern.initial(5)
    reads = dict(expected)
    assert reads[9] == pattern.initial(5)
    assert reads[8] == 0x3C3C
    assert reads[15] == 0x9696

    edges = pattern.wake_schedule()
    garbage = [index for index, edge in enumerate(edges) if edge.enable and edge.word == pattern.GARBAGE]
    assert garbage == [3, 4, 5, 6, 7, 10, 11, 12, 13, 14]


def test_wake_model_refuses_read_while_not_ready(monkeypatch):
    edges = pattern.wake_schedule()
    edges[4].check = True
    monkeypatch.setattr(pattern, "wake_schedule", lambda: edges)
    with pytest.raises(ValueError, match="edge 4"):
        pattern.wake_expected()

# ------------------------------------------------------------------------------
# March scoring
# ------------------------------------------------------------------------------


def test_march_clean(tmp_path):
    assert march_errors(tmp_path / "march.txt", march_columns()) == 0
    assert march_errors(tmp_path / "power.txt", march_columns("power"), "power") == 0


def test_march_threshold_follows_supply(tmp_path):
    assert march_errors(tmp_path / "march.txt", march_columns(supply=1.8)) == 0

    # 0.8 V is a clean 0 at 1.8 V, but a 1 at 1.5 V
    columns = march_columns(supply=1.8)
    expected, _ = pattern.expected_reads(pattern.cycles("march"))
    assert expected[1] & 1
    force(columns, 0, march_sample(1), 0.8)
    assert march_errors(tmp_path / "march.txt", columns) == 1


@pytest.mark.parametrize("flips, errors", [
    ({0: 0x0001}, 1),
    ({29: 0x8000}, 1),
    ({35: 0x0400}, 1),
    ({20: 0xFFFF}, 16),
    ({5: 0x0101, 34: 0xFFFF}, 18),
])
def test_march_counts_flipped_bits(tmp_path, flips, errors):
    assert march_errors(tmp_path / "march.txt", march_columns(flips=flips)) == errors


def test_march_glitch_between_samples(tmp_path):
    columns = march_columns()
    force(columns, 9, march_edge(12) + 6.5, VDD / 2)
    force(columns, 9, march_edge(12) + 11.5, VDD / 2)
    assert march_errors(tmp_path / "march.txt", columns) == 0


@pytest.mark.parametrize("level", [0.5 * VDD, 0.47 * VDD, 0.53 * VDD])
@pytest.mark.parametrize("cycle", [0, 1])
def test_march_undecided_bit_is_error(tmp_path, cycle, level):
    # Cycles 0 and 1 expect 0 and 1 in bit 0
    columns = march_columns()
    force(columns, 0, march_sample(cycle), level)
    assert march_errors(tmp_path / "march.txt", columns) == 1


def test_words_at_undecided_band():
    time = np.array([0.0, 10e-9])
    supply = np.full(2, VDD)
    for level, word in ((0.0, 0x0), (0.6, 0x0), (0.9, 0x1), (VDD, 0x1), (0.75, 0x10000)):
        bits = [np.full(2, level)] + [np.zeros(2)] * (pattern.BITS - 1)
        assert march.words_at(time, bits, supply, [5e-9]) == [word]


def test_march_undershoot_is_clean_zero(tmp_path):
    columns = march_columns()
    expected, _ = pattern.expected_reads(pattern.cycles("march"))
    assert not expected[0] & 1
    force(columns, 0, march_sample(0), -1e-6)
    assert march_errors(tmp_path / "march.txt", columns) == 0


def test_word_errors():
    assert march.word_errors([0x0000, 0xFFFF], [0x0000, 0xFFFF]) == 0
    assert march.word_errors([0x10000], [0x0000]) == 1
    assert march.word_errors([0x10001], [0x0001]) == 1
    assert march.word_errors([0x30001], [0x0000]) == 2
    with pytest.raises(MeasurementError):
        march.word_errors([0x0000], [])


def test_march_rejects_garbled(tmp_path):
    path = tmp_path / "march.txt"
    with pytest.raises(FileNotFoundError):
        march.count_errors(path, "march")

    columns = march_columns()
    del columns["rdata7"]
    write_table(path, columns)
    with pytest.raises(MeasurementError, match="rdata7"):
        march.count_errors(path, "march")

    write_table(path, march_columns())
    lines = path.read_text().splitlines()
    lines[-1] = " ".join(lines[-1].split()[:-1])
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError, match="row of"):
        march.count_errors(path, "march")


@pytest.mark.parametrize("first_ns, last_ns", [
    (0.0, march_sample(35) - 0.5),
    (march_sample(0) + 0.5, 700.0),
])
def test_march_rejects_sample_outside_run(tmp_path, first_ns, last_ns):
    columns = march_columns()
    time_ns = columns["time"] * 1e9
    kept = (time_ns >= first_ns) & (time_ns <= last_ns)
    write_table(tmp_path / "march.txt", {name: values[kept] for name, values in columns.items()})
    with pytest.raises(MeasurementError, match="outside the run"):
        march.count_errors(tmp_path / "march.txt", "march")


def test_march_rejects_time_backwards(tmp_path):
    columns = march_columns()
    swap = [400, 401]
    columns["time"][swap] = columns["time"][swap[::-1]]
    write_table(tmp_path / "march.txt", columns)
    with pytest.raises(MeasurementError):
        march.count_errors(tmp_path / "march.txt", "march")


def test_march_post(tmp_path):
    assert post("march", None).returncode != 0
    assert post("march", tmp_path).returncode != 0

    write_table(tmp_path / "march.txt", march_columns())
    assert figures_of(post("march", tmp_path)) == {"errors": 0, "cycles": 36}

    write_table(tmp_path / "power.txt", march_columns("power", flips={3: 0x0040}))
    assert figures_of(post("march", tmp_path, "--plan", "power", "--file", "power.txt")) == {"errors": 1, "cycles": 32}

    columns = march_columns()
    del columns["rdata15"]
    write_table(tmp_path / "march.txt", columns)
    result = post("march", tmp_path)
    assert result.returncode != 0 and "rdata15" in result.stderr

# ------------------------------------------------------------------------------
# Wake scoring
# ------------------------------------------------------------------------------


@pytest.mark.parametrize("wakes_ns", [(11.3, 12.7), (12.7, 11.3)])
def test_wake_known_figures(tmp_path, wakes_ns):
    figures = wake_figures(tmp_path / "wake.txt", wake_columns(wakes_ns))
    assert list(figures) == ["errors", "t_wake_ns", "vddv_wake_v", "t_wake_late_ns", "vddv_wake_late_v"]
    assert figures["errors"] == 0
    assert figures["t_wake_ns"] == pytest.approx(wakes_ns[0], abs=1e-3)
    assert figures["t_wake_late_ns"] == pytest.approx(wakes_ns[1], abs=1e-3)
    assert figures["vddv_wake_v"] == pytest.approx(VDDV_AT_FALLS[0], abs=1e-6)
    assert figures["vddv_wake_late_v"] == pytest.approx(VDDV_AT_FALLS[1], abs=1e-6)


def test_wake_late_sleep_in_shifted_window(tmp_path):
    # 156 ns lies past edge 14 and is taken only because of the late host clock
    figures = wake_figures(tmp_path / "wake.txt", wake_columns((11.3, 8.0), falls_ns=(77.0, 156.0)))
    assert pattern.edge_ns(14) < 156.0
    assert figures["t_wake_late_ns"] == pytest.approx(8.0, abs=1e-3)
    assert figures["vddv_wake_late_v"] == pytest.approx(0.975, abs=1e-6)


@pytest.mark.parametrize("edge, mask, errors", [
    (8, 0x0001, 1),
    (9, 0x8000, 1),
    (15, 0xFFFF, 16),
])
def test_wake_counts_flipped_bits(tmp_path, edge, mask, errors):
    reads = wake_reads()
    reads[edge] ^= mask
    assert wake_figures(tmp_path / "wake.txt", wake_columns(reads=reads))["errors"] == errors


def test_wake_counts_garbage_write(tmp_path):
    reads = wake_reads()
    reads[9] = pattern.GARBAGE
    errors = bin(pattern.GARBAGE ^ pattern.initial(5)).count("1")
    assert wake_figures(tmp_path / "wake.txt", wake_columns(reads=reads))["errors"] == errors == 8


def test_wake_undecided_bit_is_error(tmp_path):
    columns = wake_columns()
    force(columns, 4, pattern.edge_ns(15) + march.SAMPLE_NS, VDD / 2)
    assert wake_figures(tmp_path / "wake.txt", columns)["errors"] == 1


@pytest.mark.parametrize("falls_ns, wakes_ns, message", [
    ((86.0, 148.4), (11.3, 11.3), "no fall"),
    ((77.0, 144.0), (11.3, 11.3), "no fall"),
    ((77.0, 148.4), (21.0, 11.3), "no rise"),
])
def test_wake_rejects_missing_edge(tmp_path, falls_ns, wakes_ns, message):
    with pytest.raises(MeasurementError, match=message):
        wake_figures(tmp_path / "wake.txt", wake_columns(wakes_ns, falls_ns=falls_ns))


def test_wake_rejects_garbled(tmp_path):
    path = tmp_path / "wake.txt"
    columns = wake_columns()
    del columns["rdata7"]
    with pytest.raises(MeasurementError, match="rdata7"):
        wake_figures(path, columns)

    columns = wake_columns()
    time_ns = columns["time"] * 1e9
    kept = time_ns <= pattern.edge_ns(15)
    with pytest.raises(MeasurementError, match="outside the run"):
        wake_figures(path, {name: values[kept] for name, values in columns.items()})


def write_latches(path, memory, flips=None, supply=VDD):
    """wake_latches.txt with each latch at the level of its bit in memory."""
    flips = flips or {}
    lines = [""]
    for row in range(pattern.ROWS):
        word = memory[row] ^ flips.get(row, 0)
        lines += [f"{row} {bit} {supply * ((word >> bit) & 1):.6g}" for bit in range(pattern.BITS)]
    path.write_text("\n".join(lines) + "\n")


def test_wake_latches_known_memory(tmp_path):
    _, memory = pattern.wake_expected()
    path = tmp_path / "wake_latches.txt"
    write_latches(path, memory)
    assert wake.latch_errors(wake.read_latches(path), VDD) == 0

    # A latch at 0.8 V holds a one at 1.5 V and a zero at 1.8 V
    write_latches(path, memory, flips={3: 0x0101, 9: 0x8000})
    assert wake.latch_errors(wake.read_latches(path), VDD) == 3
    levels = wake.read_latches(path)
    row, bit = 5, next(bit for bit in range(pattern.BITS) if not (memory[5] >> bit) & 1)
    levels[(row, bit)] = 0.8
    assert wake.latch_errors(levels, 1.5) == 4
    assert wake.latch_errors(levels, 1.8) == 3


def test_wake_latches_rejects_garbled(tmp_path):
    _, memory = pattern.wake_expected()
    path = tmp_path / "wake_latches.txt"
    with pytest.raises(MeasurementError, match="no such file"):
        wake.read_latches(path)

    write_latches(path, memory)
    lines = path.read_text().splitlines()
    for garbled, message in [(lines[:-1], "255 latches"), (lines + [lines[5]], "given twice"),
                             (lines + ["16 0 0"], "row, bit and level"), (lines[:-1] + ["15 15 high"], "row, bit"),
                             (lines[:-1] + ["15 15 0 1"], "row, bit")]:
        path.write_text("\n".join(garbled) + "\n")
        with pytest.raises(MeasurementError, match=message):
            wake.read_latches(path)


def test_wake_post(tmp_path):
    assert post("wake", None).returncode != 0
    assert post("wake", tmp_path).returncode != 0

    write_table(tmp_path / "wake.txt", wake_columns((11.3, 12.7)))
    result = post("wake", tmp_path)
    assert result.returncode != 0 and "wake_latches.txt" in result.stderr

    _, memory = pattern.wake_expected()
    write_latches(tmp_path / "wake_latches.txt", memory)
    figures = figures_of(post("wake", tmp_path))
    assert figures == pytest.approx({"errors": 0, "t_wake_ns": 11.3, "vddv_wake_v": 0.375,
                                     "t_wake_late_ns": 12.7, "vddv_wake_late_v": 0.405,
                                     "read_errors": 0, "latch_errors": 0}, abs=1e-4)

    # A lost bit and a wrong read add up
    write_latches(tmp_path / "wake_latches.txt", memory, flips={12: 0x0010})
    reads = wake_reads()
    reads[15] ^= 0x0003
    write_table(tmp_path / "wake.txt", wake_columns((11.3, 12.7), reads=reads))
    figures = figures_of(post("wake", tmp_path))
    assert (figures["errors"], figures["read_errors"], figures["latch_errors"]) == (3, 2, 1)
    write_table(tmp_path / "wake.txt", wake_columns((11.3, 12.7)))

    columns = wake_columns()
    del columns["ready"]
    write_table(tmp_path / "wake.txt", columns)
    result = post("wake", tmp_path)
    assert result.returncode != 0 and "ready" in result.stderr

    path = tmp_path / "wake.txt"
    write_table(path, wake_columns())
    lines = path.read_text().splitlines()
    lines[-1] = " ".join(lines[-1].split()[:-1])
    path.write_text("\n".join(lines) + "\n")
    assert post("wake", tmp_path).returncode != 0

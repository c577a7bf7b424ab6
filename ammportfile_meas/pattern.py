# ==============================================================================
# pattern.py  march traffic of the macro benches and its scoreboard
# ==============================================================================

ROWS = 16
BITS = 16
PERIOD_NS = 10.0

# Reset is held through the first clock edge at 5 ns, so that the host flop
# that launches SLEEP has captured its first value. The edge at 15 ns raises
# READY and the first access is at 25 ns.
FIRST_ACCESS_NS = 25.0

CHECKERBOARD = 0x5555


def checkerboard(row):
    return CHECKERBOARD if row % 2 == 0 else CHECKERBOARD ^ 0xFFFF


def inverse(row):
    return checkerboard(row) ^ 0xFFFF


def initial(row):
    """Contents set by .ic before the first access."""
    return inverse(row)


# ------------------------------------------------------------------------------
# Access plans
# ------------------------------------------------------------------------------

# A word is read back this many cycles after its write
MARCH_LAG = 4

# The inverse pass opens with rows 7, 11 and 13, which differ from row 15 in
# WADDR[3], WADDR[2] and WADDR[1], before row 15 is read back in cycle 19. A
# write decoder that drops one of those bits is caught by that read alone, so
# the first three rows must not be moved. Dropping WADDR[0] is caught in the
# checkerboard pass, where row k + 1 lands on an even row k before its read.
INVERSE_ORDER = [7, 11, 13, 2, 10, 0, 9, 6, 12, 5, 15, 4, 3, 1, 14, 8]


def march_cycles():
    """Checkerboard in rows 0 to 15, then the inverse in INVERSE_ORDER, each
    word read back MARCH_LAG cycles after its write.

    The first reads take rows 12 to 15 as the .ic left them. The last cycles
    only read. With WE low, each presents the row read in the next cycle,
    wrapping round, and the word that row does not hold, so that a write
    without WE is seen.
    """
    writes = [(row, checkerboard(row)) for row in range(ROWS)]
    writes += [(row, inverse(row)) for row in INVERSE_ORDER]
    reads = list(range(ROWS - MARCH_LAG, ROWS)) + [row for row, _ in writes]

    plan = [(1, row, word, read_row) for (row, word), read_row in zip(writes, reads)]

    tail = reads[len(writes):]
    for index, read_row in enumerate(tail):
        idle_row = tail[(index + 1) % len(tail)]
        plan.append((0, idle_row, checkerboard(idle_row), read_row))
    return plan


def power_cycles():
    """Row k is written while row k + 1 is read, checkerboard then inverse."""
    plan = []
    for word in (checkerboard, inverse):
        for row in range(ROWS):
            plan.append((1, row, word(row), (row + 1) % ROWS))
    return plan


PLANS = {
    "march": march_cycles,
    "power": power_cycles,
}


def cycles(name):
    """(write enable, write row, write word, read row) per access cycle."""
    return PLANS[name]()


def expected_reads(plan, contents=None):
    """The word each cycle must read, from a model of the array."""
    memory = [initial(row) for row in range(ROWS)] if contents is None else list(contents)
    expected = []
    for enable, write_row, word, read_row in plan:
        if enable and write_row == read_row:
            raise ValueError("a cycle reads the row that it writes")
        expected.append(memory[read_row])
        if enable:
            memory[write_row] = word
    return expected, memory


def bit_errors(read_words, expected_words):
    if len(read_words) != len(expected_words):
        raise ValueError(f"{len(read_words)} reads against {len(expected_words)} expected")
    return sum(bin(read ^ expected).count("1") for read, expected in zip(read_words, expected_words))


# ------------------------------------------------------------------------------
# Power-down and wake
# ------------------------------------------------------------------------------

FIRST_EDGE_NS = 15.0
GARBAGE = 0xFFFF


def edge_ns(edge):
    return FIRST_EDGE_NS + edge * PERIOD_NS


class Edge:
    """What the host presents at one clock edge."""

    def __init__(self, sleep=0, enable=0, write_row=0, word=0, read_row=0, check=False):
        self.sleep = sleep
        self.enable = enable
        self.write_row = write_row
        self.word = word
        self.read_row = read_row
        self.check = check


def wake_schedule():
    """Host inputs for each edge of the wake bench, and the reads to score.

    The macro enters power-down twice. Each time, the edge that captures
    SLEEP high writes a word that must survive, and WE stays high with a
    garbage word while READY is low. The first two accesses after the first
    wake read rows 3 and 5, and the first after the second wake, in which
    SLEEP falls late in its window, reads row 9. The bench checks every
    latch at its end against the final memory of wake_expected.
    """
    edges = [Edge() for _ in range(16)]
    edges[1].sleep = 1
    edges[2] = Edge(sleep=1, enable=1, write_row=3, word=0x3C3C)
    for index in (3, 4, 5):
        edges[index] = Edge(sleep=1, enable=1, write_row=5, word=GARBAGE)
    for index in (6, 7):
        edges[index] = Edge(sleep=0, enable=1, write_row=5, word=GARBAGE)
    edges[8] = Edge(sleep=1, read_row=3, check=True)
    edges[9] = Edge(sleep=1, enable=1, write_row=9, word=0x9696, read_row=5, check=True)
    for index in (10, 11, 12):
        edges[index] = Edge(sleep=1, enable=1, write_row=5, word=GARBAGE)
    for index in (13, 14):
        edges[index] = Edge(sleep=0, enable=1, write_row=5, word=GARBAGE)
    edges[15] = Edge(read_row=9, check=True)
    return edges


# Bench timing of the wake schedule, in edges and ns. Once the header is off
# (edges 4 and 11), a bench device holds VDDV at 0 V until shortly before
# SLEEP falls. At ff the header's off current would otherwise lift VDDV to
# about 0.3 V within 100 ns, and the wake would not start from a collapsed
# supply.
WAKE_DISCHARGE_NS = [(57.0, 74.0), (127.0, 146.0)]
WAKE_SLEEP_FALLS = [6, 13]
# The host flop that launches SLEEP sees its clock late by this much from
# WAKE_LATE_FROM_NS on, so that the second wake has SLEEP falling near the
# end of the window that the pins allow.
WAKE_LATE_SHIFT_NS = 2.0
WAKE_LATE_FROM_NS = 140.0
WAKE_END_NS = 175.0


def wake_expected():
    """(edge, expected word) of each scored read, from a model of the array
    in which an access is performed exactly when READY was high at its edge."""
    memory = [initial(row) for row in range(ROWS)]
    edges = wake_schedule()
    ready = False
    captured_sleep = 0
    expected = []
    for index, edge in enumerate(edges):
        # The sequencer sees SLEEP as launched by the host flop one edge before.
        access = ready
        if access and edge.check:
            expected.append((index, memory[edge.read_row]))
        elif edge.check:
            raise ValueError(f"edge {index} is scored but READY is low there")
        if access and edge.enable:
            memory[edge.write_row] = edge.word
        captured_sleep = edges[index - 1].sleep if index > 0 else 0
        ready = not captured_sleep
    return expected, memory


# The sleep bench empties VDDV once and then lets it settle where the
# header's off current meets the leakage of the VDDV domain. benches/sleep.sp
# averages the current over 20 cycles from 300 ns on.
SLEEP_DISCHARGE_NS = [(47.0, 52.0)]

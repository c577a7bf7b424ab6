# ==============================================================================
# bench.py  model bench: block runs, fits and whole-path check
# ==============================================================================

import json
import os
import pathlib
import re
import resource
import subprocess
import sys
import time

import numpy as np

from ammportfile_meas import MeasurementError, parse_number, print_figures, wrdata
from ammportfile_meas import access, butterfly, delay
from ammportfile_model import model

ROOT    = pathlib.Path(__file__).resolve().parent.parent
DECKS   = ROOT / "benches" / "model"
ACCESS  = ROOT / "benches" / "access.sp"

SUPPLIES = (1.5, 1.725, 1.95)
SAMPLES  = 50

# Samples are drawn in batches of ten, because a deck of 50 copies took
# about twice the CPU time of five decks of ten (every copy waits for the
# slowest to converge at each point).
BATCH = 10

# Fixed seeds, one for each sampled deck at the lowest supply and first
# batch, counted up by ten for each supply and by one for each batch
SEEDS = {"write1": 101, "hold": 211, "readtime": 503}

# Whole-path supplies of each corner at its own temperature, none of them
# fitted. Near 1.45 V the read of one at ss and snfp nears the poles of its
# stages' fits, so those two corners are compared there alone, where the
# model is least sure.
COMPARE = {
    "tt":   (1.8,),
    "ss":   (1.45,),
    "ff":   (1.85,),
    "snfp": (1.45,),
    "fnsp": (1.6,),
}

# Whole-path supplies away from a corner's own temperature. The read of zero
# is slowest at fnsp and -40 C. A run here fits only the read stages' blocks
# and runs the whole path, because the margins and Vmin belong to the
# corner's own run.
COMPARE_AWAY = {
    ("fnsp", -40): (1.45,),
}

# Model access is written from the lowest whole-path supply of any run, so
# that every corner's line reaches the lowest transistor point
CURVE_STEP_V = 0.01

# Unselected cells on a read bit line, 15 rows and 2 dummy rows
UNSELECTED = 17

# RWL rises READ_EDGE into the read time deck. RDATA carries the capture
# flop's largest D pin in the kit's Liberty and 10 fF of wire.
READ_EDGE  = 0.5e-9
RDATA_LOAD = "11.81f"

# The 17 unselected access devices of a read column as one device of 17
# fingers, which keeps the 2 um bin and the leakage of 17 devices (the
# same read time within 0.1 ps at nominal, ss, 1.5 V) with one mismatch
# draw of their summed area.
UNSELECTED_DEVICE = (f"sky130_fd_pr__nfet_01v8_lvt w={2 * UNSELECTED} l=0.15 nf={UNSELECTED} "
                     f"ad={0.29 * UNSELECTED:.4g} as={0.58 * UNSELECTED:.4g} "
                     f"pd={2.29 * UNSELECTED:.4g} ps={4.58 * UNSELECTED:.4g}")

# Write-one search, as in the write-one bench
SEARCH_STEPS = 10
SEARCH_TOP   = 1.5
SEARCH_FLOOR = 0.3

# VDDV droop while a row is written. The write timing rows hold it to
# 45 mV at snfp and 1.5 V, and the header's drop grows with the square of
# the supply, which covers every corner's write timing run (73 mV at ff
# and 1.95 V against 76 mV here).
DROOP_V        = 0.045
DROOP_SUPPLY_V = 1.5

STAGES = ("clk_rwl", "rwl_rbl", "rbl_rdata")
CASES  = ("read0", "read1")

LABELS = {
    "write1": "write-one margin within the write pulse",
    "hold":   "hold noise margin in power-down",
    "read0":  "read of a zero within the cycle",
    "read1":  "read of a one within the cycle",
}
MARGINS = ("write1", "hold")

SPICEINIT = """\
set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

# The array's nets whose extracted capacitance the blocks carry
WIRES = {"c_rwl": "RWL15", "c_rbl0": "RBL0", "c_rbl1": "RBL1", "c_wwl": "WWL15", "c_wbl": "WBL0"}


# ------------------------------------------------------------------------------
# Environment
# ------------------------------------------------------------------------------

def environment():
    needed = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_CORNER",
              "SIGNOFF_TEMP", "SIGNOFF_PROCESS")
    missing = [name for name in needed if not os.environ.get(name)]
    if missing:
        raise MeasurementError(f"not set: {', '.join(missing)}")
    settings = {name[len("SIGNOFF_"):].lower(): os.environ[name] for name in needed}
    settings["dir"] = pathlib.Path(settings["dir"])
    settings["vdd"] = parse_number(settings["vdd"])
    settings["temp"] = parse_number(settings["temp"])
    for name in ("header", "netlist"):
        if not pathlib.Path(settings[name]).is_file():
            raise MeasurementError(f"no {name} file {settings[name]}")
    return settings


def extracted_wiring(netlist):
    """Total capacitance on each of the array's nets in WIRES, in farads."""
    totals = {net.lower(): 0.0 for net in WIRES.values()}
    inside = False
    with open(netlist) as handle:
        for line in handle:
            fields = line.split()
            if not fields:
                continue
            keyword = fields[0].lower()
            if keyword == ".subckt":
                inside = len(fields) > 1 and fields[1].lower() == "ammportfile_array"
            elif keyword == ".ends":
                inside = False
            elif inside and keyword.startswith("c") and len(fields) >= 4:
                value = parse_number(fields[3])
                for node in (fields[1].lower(), fields[2].lower()):
                    if node in totals:
                        totals[node] += value
    empty = [net for net, value in totals.items() if value <= 0]
    if empty:
        raise MeasurementError(f"{netlist}: no extracted capacitance on {', '.join(empty)}")
    return {name: totals[net.lower()] for name, net in WIRES.items()}


def mismatch_header(header, seed):
    """The corner's header with the kit's mismatch switched on and a fixed seed."""
    text = pathlib.Path(header).read_text()
    switched, count = re.subn(r"(?im)^\.param\s+mc_mm_switch\s*=\s*0\s*$", ".param MC_MM_SWITCH=1", text)
    if count != 1:
        raise MeasurementError(f"{header}: expected one MC_MM_SWITCH line, found {count}")
    switched, count = re.subn(r"(?im)^\.option\s+seed\s*=.*$", f".option seed={seed}", switched)
    if count != 1:
        raise MeasurementError(f"{header}: expected one seed option, found {count}")
    return switched


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def fill(template, **values):
    text = (DECKS / template).read_text()
    for name, value in values.items():
        marker = f"@{name.upper()}@"
        if marker not in text:
            raise MeasurementError(f"{template}: no marker {marker}")
        text = text.replace(marker, str(value))
    left = re.findall(r"@[A-Z_0-9]+@", text)
    if left:
        raise MeasurementError(f"{template}: markers left unfilled: {', '.join(sorted(set(left)))}")
    return text


def with_models(deck, header, netlist):
    """Put the header and the cells after the deck's title line, and make
    the deck's own includes absolute. The schematic array is left out,
    because the cells hold the extracted one."""
    lines = []
    for line in deck.splitlines():
        match = re.match(r"^\.include\s+(\S+)\s*$", line, re.IGNORECASE)
        if match:
            if match[1] == "spice/ammportfile_array.spice":
                continue
            line = f".include {ROOT / match[1]}"
        lines.append(line)
    title, body = lines[0], "\n".join(lines[1:])
    return f"{title}\n.include {header}\n.include {netlist}\n{body}\n"


def simulate(folder, name, deck):
    """Run one deck in the bench's folder and return its log."""
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = folder / f"{name}.log"
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=handle,
                              stderr=subprocess.STDOUT, env={**os.environ, "ROOT": str(ROOT)})
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    print(f"{name}: cpu {cpu:.1f} s", file=sys.stderr)
    text = log.read_text(errors="replace")
    if done.returncode != 0:
        raise MeasurementError(f"{name}: ngspice exited with {done.returncode}, see {log}")
    for line in text.splitlines():
        if re.match(r"^\s*error\b", line, re.IGNORECASE):
            raise MeasurementError(f"{name}: {line.strip()}")
    return text


def settings_file(path, names):
    values = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            if not line.strip():
                continue
            name, equals, value = line.partition("=")
            if not equals or name.strip() not in names:
                raise MeasurementError(f"{path}:{number}: expected one of {', '.join(names)} = value")
            values[name.strip()] = parse_number(value)
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasurementError(f"{path}: no value for {', '.join(missing)}")
    return values


def samples_file(path, count):
    """Sample values from lines 'sample K = VALUE', all K from 0 to count - 1."""
    values = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            if not line.strip():
                continue
            match = re.match(r"^sample (\d+) = (\S+)\s*$", line)
            if match is None:
                raise MeasurementError(f"{path}:{number}: not a sample line: {line.strip()!r}")
            index = int(match[1])
            if index in values:
                raise MeasurementError(f"{path}:{number}: sample {index} again")
            values[index] = parse_number(match[2])
    if sorted(values) != list(range(count)):
        raise MeasurementError(f"{path}: expected samples 0 to {count - 1}, found {len(values)}")
    return [values[index] for index in range(count)]


# ------------------------------------------------------------------------------
# Read path blocks
# ------------------------------------------------------------------------------

def unselected_cells():
    """Rows 0 to 13 and the two dummy rows of the two timed columns."""
    lines, states = [], []
    for row in [*range(14), "dtop", "dbottom"]:
        for column, q in ((0, "0"), (1, "{supply}")):
            name = f"x{row}c{column}"
            lines.append(f"X{row}c{column} 0 0 rbl_col{column} 0 vdd vddv 0 ammportfile_bitcell")
            states.append((name, q))
    return lines, states


def blocks_deck(supply, wiring):
    lines, states = unselected_cells()
    states += [("x15c0", "{supply}"), ("x14c0", "0"), ("x15c1", "0"), ("x14c1", "{supply}")]
    conditions = []
    for name, q in states:
        qb = "0" if q != "0" else "{supply}"
        conditions.append(f".ic v({name}.q)={q} v({name}.qb)={qb}")
    return fill("blocks.sp", supply=supply, c_rwl=f"{wiring['c_rwl']:.4g}",
                c_rbl0=f"{wiring['c_rbl0']:.4g}", c_rbl1=f"{wiring['c_rbl1']:.4g}",
                c_wwl=f"{wiring['c_wwl']:.4g}", unselected="\n".join(lines), ic="\n".join(conditions))


def stage_delays(vectors, edge, supply, trip):
    """{case: {stage: seconds}} of the read timed at the edge."""
    waves = access.per_case(vectors, "read path")
    result = {}
    for case in CASES:
        times = access.measure(vectors["time"], vectors["clk"], waves[case], edge, access.DIRECTIONS[case],
                               supply, trip, access.WINDOW)
        result[case] = {"clk_rwl":   times["rwl"] - times["clk"],
                        "rwl_rbl":   times["rbl"] - times["rwl"],
                        "rbl_rdata": times["rdata"] - times["rbl"]}
    return result


def write_pulse(vectors, supply):
    """Width of the written row's WWL at half of VDDV, for the 15 ns edge."""
    level = supply / 2
    rise = delay.crossing(vectors["time"], vectors["wwl"], level, "rise", 15e-9, 25e-9)
    fall = delay.crossing(vectors["time"], vectors["wwl"], level, "fall", rise, 27e-9)
    return fall - rise


def run_blocks(settings, wiring):
    folder = settings["dir"]
    delays = {case: {stage: [] for stage in STAGES} for case in CASES}
    pulses = []
    for index, supply in enumerate(SUPPLIES):
        name = f"blocks_{index}"
        deck = with_models(blocks_deck(supply, wiring), settings["header"], settings["netlist"])
        simulate(folder, name, deck)
        table = folder / f"{name}.txt"
        (folder / "blocks.txt").rename(table)
        events = settings_file(folder / "blocks_events.txt", ("trip", "vddv"))
        vectors = wrdata.read(table)
        for case, stages in stage_delays(vectors, 15e-9, supply, events["trip"]).items():
            for stage, value in stages.items():
                delays[case][stage].append(value)
        pulses.append(write_pulse(vectors, events["vddv"]))
    return delays, pulses


# ------------------------------------------------------------------------------
# Sampled decks, run in batches
# ------------------------------------------------------------------------------

def batches():
    """(batch, count) of each batch of the SAMPLES samples."""
    return [(first // BATCH, min(BATCH, SAMPLES - first)) for first in range(0, SAMPLES, BATCH)]


def seed(name, supply_index, batch):
    if batch >= 10:
        raise MeasurementError("more than ten batches would reuse the next supply's seeds")
    return SEEDS[name] + 10 * supply_index + batch


def run_sampled(settings, name, supply_index, batch, deck):
    """Run one batch's deck with its own seed, and return its run name."""
    folder = settings["dir"]
    run = f"{name}_{supply_index}_{batch}"
    header = folder / f"header_{run}.spice"
    header.write_text(mismatch_header(settings["header"], seed(name, supply_index, batch)))
    simulate(folder, run, with_models(deck, header, settings["netlist"]))
    return run


# ------------------------------------------------------------------------------
# Read time under mismatch
# ------------------------------------------------------------------------------

def readtime_deck(supply, wiring, count):
    """RWL-to-RDATA of count rows, each reading a one and a zero. Each RWL
    has two row drivers, as in the read decoder."""
    level = supply - droop(supply)
    instances, saved = [], []
    for k in range(count):
        instances += [
            f"Xdrv{k} pa vddv 0 rwl{k} vdd vddv 0 ammportfile_wldrv",
            f"Xdrv{k}b pa vddv 0 rwl{k} vdd vddv 0 ammportfile_wldrv",
            f"Crwl{k} rwl{k} 0 {{c_rwl}}",
            f"Xgates{k} 0 rwl{k} 0 0 sky130_fd_pr__nfet_01v8_lvt w=28 l=0.15 ad=4.06 as=4.06 pd=32.29 ps=32.29",
            f"Xone{k} 0 0 rblone{k} rwl{k} vdd vddv 0 ammportfile_bitcell",
            f"Xzero{k} 0 0 rblzero{k} rwl{k} vdd vddv 0 ammportfile_bitcell",
            f"Xoffone{k} rblone{k} 0 0 0 {UNSELECTED_DEVICE}",
            f"Xoffzero{k} rblzero{k} 0 vddv 0 {UNSELECTED_DEVICE}",
            f"Crblone{k} rblone{k} 0 {{c_rbl0}}",
            f"Crblzero{k} rblzero{k} 0 {{c_rbl1}}",
            f"Xrxone{k} rblone{k} 0 rdone{k} vdd vddv 0 ammportfile_rx",
            f"Xrxzero{k} rblzero{k} 0 rdzero{k} vdd vddv 0 ammportfile_rx",
            f"Cloadone{k} rdone{k} 0 {RDATA_LOAD}",
            f"Cloadzero{k} rdzero{k} 0 {RDATA_LOAD}",
            f".ic v(xone{k}.q)={supply} v(xone{k}.qb)=0 v(xzero{k}.q)=0 v(xzero{k}.qb)={supply}",
            f".ic v(rblone{k})=0 v(rblzero{k})={level:.4g}",
        ]
        saved += [f"v(rwl{k})", f"v(rdone{k})", f"v(rdzero{k})"]
    return fill("readtime.sp", supply=supply, droop=f"{droop(supply):.4g}", c_rwl=f"{wiring['c_rwl']:.4g}",
                c_rbl0=f"{wiring['c_rbl0']:.4g}", c_rbl1=f"{wiring['c_rbl1']:.4g}",
                edge=f"{READ_EDGE * 1e9:.4g}n", instances="\n".join(instances), save=" ".join(saved),
                stop=f"{(READ_EDGE + model.CYCLE) * 1e9:.4g}n")


def read_times(vectors, supply, count):
    """{case: [seconds]} from RWL at half supply to RDATA at half supply."""
    half = supply / 2
    stop = READ_EDGE + model.CYCLE
    times = {case: [] for case in CASES}
    for k in range(count):
        for node in (f"v(rwl{k})", f"v(rdone{k})", f"v(rdzero{k})"):
            if node not in vectors:
                raise MeasurementError(f"read time table has no {node}")
        start = delay.crossing(vectors["time"], vectors[f"v(rwl{k})"], half, "rise", READ_EDGE, stop)
        for case, node, edge in (("read0", f"v(rdzero{k})", "fall"), ("read1", f"v(rdone{k})", "rise")):
            try:
                times[case].append(delay.crossing(vectors["time"], vectors[node], half, edge, start, stop) - start)
            except MeasurementError as error:
                raise MeasurementError(f"{case} sample {k} at {supply} V: {error}") from None
    return times


def run_readtime(settings, wiring):
    """Read time samples, {case: [[seconds] at each supply]}."""
    folder = settings["dir"]
    samples = {case: [] for case in CASES}
    for index, supply in enumerate(SUPPLIES):
        found = {case: [] for case in CASES}
        for batch, count in batches():
            run = run_sampled(settings, "readtime", index, batch, readtime_deck(supply, wiring, count))
            table = folder / f"{run}.txt"
            (folder / "readtime.txt").rename(table)
            for case, values in read_times(wrdata.read(table), supply, count).items():
                found[case] += values
        for case in CASES:
            samples[case].append(found[case])
    return samples


# ------------------------------------------------------------------------------
# Whole path, the access bench on the extracted array
# ------------------------------------------------------------------------------

def supply_header(header, supply):
    """The corner's header with its supply parameter set to another value."""
    text = pathlib.Path(header).read_text()
    changed, count = re.subn(r"(?im)^\.param\s+vdd\s*=.*$", f".param vdd={supply}", text)
    if count != 1:
        raise MeasurementError(f"{header}: expected one vdd parameter, found {count}")
    return changed


def comparison(corner, temp):
    """(whole-path supplies, scope) of a run, scope "access" away from the
    corner's own temperature and "full" at it."""
    if corner not in COMPARE:
        raise MeasurementError(f"no whole-path supply set for corner {corner}")
    if not np.isfinite(temp):
        raise MeasurementError(f"corner {corner}: temperature {temp} is not a number")
    away = COMPARE_AWAY.get((corner, round(temp)))
    supplies, scope = (away, "access") if away else (COMPARE[corner], "full")
    fitted = [supply for supply in supplies if any(abs(supply - point) < 1e-6 for point in SUPPLIES)]
    if fitted:
        raise MeasurementError(f"corner {corner} at {temp:g} C: whole-path supply {fitted[0]} V is a fitted supply")
    return supplies, scope


def curve_supplies():
    """Supplies of the written access curve, from the lowest whole-path
    supply of any run to the highest fitted one."""
    compared = [supply for supplies in (*COMPARE.values(), *COMPARE_AWAY.values()) for supply in supplies]
    low = min(*compared, *SUPPLIES)
    return np.round(np.arange(low, max(SUPPLIES) + 1e-9, CURVE_STEP_V), 4)


def run_whole_path(settings, supply):
    folder = settings["dir"]
    name = f"whole_path_{supply:.3f}".replace(".", "v")
    header = folder / f"header_{name}.spice"
    header.write_text(supply_header(settings["header"], supply))
    simulate(folder, name, with_models(ACCESS.read_text(), header, settings["netlist"]))
    events = access.read_events(folder / access.EVENTS)
    table = folder / f"{name}.txt"
    (folder / access.FILE).rename(table)
    (folder / access.EVENTS).rename(folder / f"{name}_events.txt")
    # A read timed beside a failed write times the wrong cycle
    if "write_errors" not in events:
        raise MeasurementError(f"{name}: the access events hold no count of write errors")
    if events["write_errors"] != 0:
        raise MeasurementError(f"{name}: the write beside the read missed {events['write_errors']:g} bits")
    vectors = wrdata.read(table)
    waves = access.per_case(vectors, access.FILE)
    result = {}
    for case in CASES:
        if case not in events or "trip" not in events:
            raise MeasurementError(f"{name}: the access events hold no {case} edge or trip")
        times = access.measure(vectors["time"], vectors["clk"], waves[case], events[case],
                               access.DIRECTIONS[case], supply, events["trip"], access.WINDOW)
        result[case] = times["rdata"] - times["clk"]
    return result


# ------------------------------------------------------------------------------
# Margin samples
# ------------------------------------------------------------------------------

def droop(supply):
    return DROOP_V * (supply / DROOP_SUPPLY_V) ** 2


def write1_deck(supply, pulse, wiring, count):
    instances, search = [], []
    for k in range(count):
        instances += [
            f"Xdrv{k} db en wbl{k} vdd vddv 0 ammportfile_wdrv",
            f"Ewwl{k} wwl{k} 0 wwl 0 1",
            f"Xcell{k} wbl{k} wwl{k} 0 0 vdd vddv 0 ammportfile_bitcell",
            f"Xrows{k} wbl{k} 0 0 0 sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 ad=0.35 as=0.7125 pd=2.78 ps=5.57 m=34 mult=34",
            f"Cwbl{k} wbl{k} 0 {{cwire}}",
            f".ic v(xcell{k}.q)=0 v(xcell{k}.qb)={{supply}} v(wbl{k})=0",
        ]
    top, floor, half = SEARCH_TOP * supply, SEARCH_FLOOR * supply, supply / 2
    search += [f"set high{k} = {top}" for k in range(count)]
    search += [f"set low{k} = {floor}" for k in range(count)]
    search.append(f"repeat {SEARCH_STEPS}")
    for k in range(count):
        search += [f"  let middle = ($low{k} + $high{k}) / 2",
                   f"  set middle{k} = $&middle",
                   f"  alter ewwl{k} gain = $middle{k}"]
    search.append("  tran 20p $&stop 0 100p uic")
    for k in range(count):
        search += [f"  let written = v(xcell{k}.q)[length(v(xcell{k}.q)) - 1]",
                   f"  if written > {half}",
                   f"    set high{k} = $middle{k}",
                   "  else",
                   f"    set low{k} = $middle{k}",
                   "  end"]
    search += ["  destroy all", "end"]
    level = supply - droop(supply)
    search.append('echo "" > write1_samples.txt')
    for k in range(count):
        search += [f"let margin = {level} - $high{k}",
                   f'echo "sample {k} = $&margin" >> write1_samples.txt']
    return fill("write1.sp", supply=supply, pulse=f"{pulse:.4g}", droop=f"{droop(supply):.4g}",
                c_wbl=f"{wiring['c_wbl']:.4g}", instances="\n".join(instances), search="\n".join(search))


def hold_deck(supply, count):
    instances = []
    for k in range(count):
        instances += [f"X{k} wbl 0 0 0 vdd 0 0 ammportfile_bitcell",
                      f"Rq{k} force_q x{k}.q 1e12",
                      f"Rqb{k} force_qb x{k}.qb 1e12"]
    sweeps = ["set wr_singlescale", "set wr_vecnames"]
    for case, wbl in (("wbl0", 0), ("wbl1", supply)):
        sweeps.append(f"alter vwbl dc = {wbl}")
        for forced, other, source in (("q", "qb", "vq"), ("qb", "q", "vqb")):
            sweeps += [f"alter r{forced}{k} resistance = 1m" for k in range(count)]
            sweeps.append(f"dc {source} 0 {supply} 5m")
            names = " ".join(f"v(x{k}.{other})" for k in range(count))
            sweeps.append(f"wrdata hold_{other}_of_{forced}_{case}.txt {names}")
            sweeps += [f"alter r{forced}{k} resistance = 1e12" for k in range(count)]
    return fill("hold.sp", supply=supply, instances="\n".join(instances), sweeps="\n".join(sweeps))


def hold_margins(folder, count):
    margins = []
    for k in range(count):
        worst = np.inf
        for case in ("wbl0", "wbl1"):
            by_q = wrdata.read(folder / f"hold_qb_of_q_{case}.txt")
            by_qb = wrdata.read(folder / f"hold_q_of_qb_{case}.txt")
            worst = min(worst, *butterfly.lobes(by_q["v-sweep"], by_q[f"v(x{k}.qb)"],
                                                by_qb["v-sweep"], by_qb[f"v(x{k}.q)"]))
        margins.append(worst)
    return margins


def run_margins(settings, wiring, pulses):
    """Margin samples, {margin: [[volts] at each supply]}."""
    folder = settings["dir"]
    samples = {name: [] for name in MARGINS}
    for index, supply in enumerate(SUPPLIES):
        found = {name: [] for name in MARGINS}
        for batch, count in batches():
            run = run_sampled(settings, "write1", index, batch, write1_deck(supply, pulses[index], wiring, count))
            found["write1"] += samples_file(folder / "write1_samples.txt", count)
            (folder / "write1_samples.txt").rename(folder / f"{run}_samples.txt")

            run_sampled(settings, "hold", index, batch, hold_deck(supply, count))
            found["hold"] += hold_margins(folder, count)
        for name in MARGINS:
            samples[name].append(found[name])
    return samples


# ------------------------------------------------------------------------------
# Fits and figures
# ------------------------------------------------------------------------------

def supply_name(supply):
    return f"{supply:.3f}".replace(".", "v").rstrip("0")


def access_points(fits, whole):
    """Model against the whole path at each compared supply, and the worst."""
    points = []
    for supply, cases in whole.items():
        model_ns = float(model.access_time(fits, supply)) * 1e9
        transistor_ns = max(cases.values()) * 1e9
        if not np.isfinite(model_ns):
            raise model.ModelError(f"the model gives no access time at {supply} V")
        points.append({"supply_v": supply, "model_ns": model_ns, "transistor_ns": transistor_ns,
                       "error_pct": model.error_pct(model_ns, transistor_ns)})
    if not points:
        raise MeasurementError("no whole-path point")
    return points, max(points, key=lambda point: point["error_pct"])


def access_curve(fits):
    supplies = curve_supplies()
    times = [float(model.access_time(fits, supply)) * 1e9 for supply in supplies]
    if not np.all(np.isfinite(times)):
        raise model.ModelError(f"the model's access is not finite from {supplies[0]} V to {supplies[-1]} V")
    return supplies.tolist(), times


def main():
    started = time.time()
    settings = environment()
    folder = settings["dir"]
    (folder / ".spiceinit").write_text(SPICEINIT)
    wiring = extracted_wiring(settings["netlist"])
    compared, scope = comparison(settings["corner"], settings["temp"])

    delays, pulses = run_blocks(settings, wiring)
    whole = {supply: run_whole_path(settings, supply) for supply in compared}
    if scope == "full":
        samples = run_margins(settings, wiring, pulses)
        reads = run_readtime(settings, wiring)

    # Access at each unfitted supply
    fits = {case: [model.fit_alpha_power(SUPPLIES, delays[case][stage]) for stage in STAGES] for case in CASES}
    points, worst = access_points(fits, whole)
    curve_v, curve_ns = access_curve(fits)

    print(f"corner {settings['corner']}, {settings['vdd']} V, {settings['temp']} C, {scope}", file=sys.stderr)
    for case in CASES:
        for stage, (k, vt, alpha) in zip(STAGES, fits[case]):
            residual = model.fit_error_pct(SUPPLIES, delays[case][stage], (k, vt, alpha))
            print(f"{case} {stage}: k {k * 1e9:.4g} ns, Vt {vt:.3f} V, alpha {alpha:.3f}, "
                  f"fit error {residual:.2f} %", file=sys.stderr)
    for point in points:
        print(f"whole path at {point['supply_v']} V: model {point['model_ns']:.3f} ns, "
              f"transistors {point['transistor_ns']:.3f} ns, error {point['error_pct']:.2f} %", file=sys.stderr)

    record = {
        "corner": settings["corner"], "process": settings["process"], "vdd": settings["vdd"],
        "temp": settings["temp"], "scope": scope, "supplies": list(SUPPLIES), "wiring_f": wiring,
        "write_pulse_ns": [pulse * 1e9 for pulse in pulses],
        "stages": [{"name": stage, "case": case, "delay_ns": [value * 1e9 for value in delays[case][stage]],
                    "k_ns": k * 1e9, "vt_v": vt, "alpha": alpha,
                    "fit_error_pct": model.fit_error_pct(SUPPLIES, delays[case][stage], (k, vt, alpha))}
                   for case in CASES for stage, (k, vt, alpha) in zip(STAGES, fits[case])],
        "access": {"curve_v": curve_v, "curve_ns": curve_ns,
                   "points": points, "worst": worst, "error_pct": worst["error_pct"]},
    }
    figures = [
        ("access_error_pct",   worst["error_pct"]),
        ("model_access_ns",    worst["model_ns"]),
        ("whole_access_ns",    worst["transistor_ns"]),
        ("access_error_supply_v", worst["supply_v"]),
    ]
    for point in points:
        figures.append((f"access_error_{supply_name(point['supply_v'])}_pct", point["error_pct"]))

    # Bit failure, at the corner's own temperature only
    if scope == "full":
        terms = {name: model.margin_fit(SUPPLIES, samples[name]) for name in MARGINS}
        for case in CASES:
            terms[case] = model.read_fit(SUPPLIES, reads[case], fits[case][STAGES.index("clk_rwl")])
        vmin, bound = model.vmin(terms)
        limiting = max(terms, key=lambda name: float(model.margin_failure(terms[name], vmin)))
        for name, fit in terms.items():
            print(f"{name}: mean {fit['mean_fit'][0]:.4f} V/V x {fit['mean_fit'][1]:+.4f} V, "
                  f"sigma {fit['sigma_fit'][0]:.4f} V/V x {fit['sigma_fit'][1]:+.4f} V", file=sys.stderr)
        print(f"vmin_1ppm_v is {bound + ' ' if bound else ''}{vmin:.4f} V, set by {limiting}", file=sys.stderr)

        # The failure curve runs on below the sampled supplies to show the
        # extrapolation that Vmin may need
        failure_grid = np.round(np.arange(1.3, 2.0 + 1e-9, 0.01), 4)
        record.update({
            "samples": SAMPLES,
            "margins": [{"name": name, "label": LABELS[name], "supplies": list(SUPPLIES),
                         "samples_v": samples[name], **terms[name]} for name in MARGINS],
            "reads": [{"name": case, "label": LABELS[case], "supplies": list(SUPPLIES),
                       "samples_ns": [[value * 1e9 for value in values] for values in reads[case]],
                       "mean_ns": [value * 1e9 for value in terms[case]["mean_s"]],
                       "sigma_ns": [value * 1e9 for value in terms[case]["sigma_s"]],
                       "k_ns": terms[case]["time_fit"][0] * 1e9, "vt_v": terms[case]["time_fit"][1],
                       "alpha": terms[case]["time_fit"][2],
                       "shift_mean_v": terms[case]["shift_mean_v"], "shift_sigma_v": terms[case]["shift_sigma_v"],
                       "mean_fit": terms[case]["mean_fit"], "sigma_fit": terms[case]["sigma_fit"],
                       "clock_to_rdata_ns_at_vmin": float(model.read_time(terms[case], vmin)) * 1e9}
                      for case in CASES],
            "failure": {"curve_v": failure_grid.tolist(),
                        "log10_p_bit": [float(np.log10(max(model.bit_failure(terms, supply), 1e-300)))
                                        for supply in failure_grid],
                        "log10_p": {name: [float(np.log10(max(model.margin_failure(terms[name], supply), 1e-300)))
                                           for supply in failure_grid] for name in terms}},
            "vmin_1ppm_v": vmin, "vmin_bound": bound, "vmin_limited_by": limiting,
        })
        figures += [
            ("vmin_1ppm_v",        vmin),
            ("read1_ns_at_vmin",   float(model.read_time(terms["read1"], vmin)) * 1e9),
            ("write_pulse_ns",     pulses[0] * 1e9),
        ]
    (folder / "model.json").write_text(json.dumps(record, indent=1))

    print_figures(figures)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"run usage: cpu {usage.ru_utime + usage.ru_stime:.1f} s, peak {usage.ru_maxrss / 1024:.0f} MiB",
          file=sys.stderr)
    print(f"wall {time.time() - started:.0f} s", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, model.ModelError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)

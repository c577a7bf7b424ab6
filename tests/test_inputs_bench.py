# ==============================================================================
# test_inputs_bench.py  input bench against the macro's input stage
# ==============================================================================

import pathlib
import re

ROOT = pathlib.Path(__file__).resolve().parent.parent

# Instance names of the macro and of the bench for each input stage
STAGES = {
    "we": ("Xwedly", "Xwedly"),
    "waddr": ("Xwaddrdly0", "Xwaddrdly"),
    "wdata": ("Xwdatadly0", "Xwdatadly"),
    "raddr": ("Xraddrdly0", "Xraddrdly0"),
    "we_flop": ("Xwe", "Xwe"),
    "waddr_flop": ("Xwaddr0", "Xwaddr"),
    "wdata_flop": ("Xwdata0", "Xwdata"),
    "write_clock_first": ("Xwdly", "Xwdly"),
    "write_clock": ("Xwclk", "Xwclk"),
    "read_clock": ("Xrclk", "Xrclk"),
}


def instances(path):
    cells = {}
    for line in path.read_text().splitlines():
        fields = line.split()
        if fields and re.match(r"X\w+$", fields[0]):
            cells[fields[0]] = fields[-1]
    return cells


def test_bench_has_the_cells_of_the_macro():
    macro = instances(ROOT / "spice" / "ammportfile.spice")
    bench = instances(ROOT / "benches" / "inputs.sp")
    for stage, (macro_name, bench_name) in STAGES.items():
        assert bench[bench_name] == macro[macro_name], stage


def test_every_input_of_a_kind_has_the_same_delay():
    macro = instances(ROOT / "spice" / "ammportfile.spice")
    for prefix, count in (("Xwaddrdly", 4), ("Xwdatadly", 16), ("Xraddrdly", 4)):
        cells = {macro[f"{prefix}{bit}"] for bit in range(count)}
        assert len(cells) == 1, prefix

# ==============================================================================
# test_power_split.py  split top against the macro top it copies
# ==============================================================================

import pathlib
import re

ROOT = pathlib.Path(__file__).resolve().parent.parent

# Block supplies of the split copy, taken back to the macro's two rails
BLOCK_SUPPLY = re.compile(r"^(VDDV?)_[A-Z]+$")


def subckt(path, name):
    """(ports, instance lines as token lists) of one subcircuit."""
    ports, lines, inside = None, [], False
    for line in path.read_text().splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0].lower() == ".subckt":
            inside = fields[1] == name
            if inside:
                ports = fields[2:]
        elif fields[0].lower() == ".ends":
            inside = False
        elif inside:
            lines.append(fields)
    assert ports is not None, f"{path}: no subcircuit {name}"
    return ports, lines


def flattened_top():
    """The macro top with its columns block opened into the top."""
    _, top = subckt(ROOT / "spice" / "ammportfile.spice", "ammportfile")
    ports, columns = subckt(ROOT / "spice" / "ammportfile_columns.spice", "ammportfile_columns")
    lines = []
    for fields in top:
        if fields[-1] != "ammportfile_columns":
            lines.append(" ".join(fields))
            continue
        nets = dict(zip(ports, fields[1:-1]))
        lines += [" ".join([column[0]] + [nets.get(net, net) for net in column[1:-1]] + [column[-1]])
                  for column in columns]
    return lines


def test_split_top_is_the_macro_top_with_block_supplies():
    ports, split = subckt(ROOT / "benches" / "power_split_top.spice", "ammportfile")
    top_ports, _ = subckt(ROOT / "spice" / "ammportfile.spice", "ammportfile")
    assert ports == top_ports

    sources = [fields for fields in split if fields[0].lower().startswith("v")]
    assert all(BLOCK_SUPPLY.match(fields[2]) and fields[3] == "0" for fields in sources)
    devices = [" ".join(BLOCK_SUPPLY.sub(r"\1", net) for net in fields)
               for fields in split if not fields[0].lower().startswith("v")]
    assert sorted(devices) == sorted(flattened_top())

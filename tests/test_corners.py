# ==============================================================================
# test_corners.py  device current order of the kit's corner sections
# ==============================================================================

import math
import os
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor

SECTIONS = ("tt", "ss", "ff", "fs", "sf")

# Expected (NMOS, PMOS) current against tt. Section fs is corner snfp and sf is fnsp.
EXPECTED = {
    "ss": ("below", "below"),
    "ff": ("above", "above"),
    "fs": ("below", "above"),
    "sf": ("above", "below"),
}
MARGIN = 0.05

DECK = """\
corner polarity {section}
.lib {library} {section}
.temp -40

vdn dn 0 1.5
vgn gn 0 1.5
xn dn gn 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

vdp dp 0 -1.5
vgp gp 0 -1.5
xp dp gp 0 0 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15

.control
set num_threads=1
op
let i_nmos = -i(vdn)
let i_pmos = i(vdp)
print i_nmos i_pmos
.endc
.end
"""

FIGURE = re.compile(r"^(i_nmos|i_pmos)\s*=\s*(\S+)\s*$", re.MULTILINE)


def simulate(ngspice, library, directory, section):
    deck = directory / f"{section}.sp"
    deck.write_text(DECK.format(section=section, library=library))
    result = subprocess.run([ngspice, "-b", deck.name], cwd=directory,
                            capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, f"{section}: ngspice exit {result.returncode}\n{result.stderr}"

    currents = dict((name, float(value)) for name, value in FIGURE.findall(result.stdout))
    assert set(currents) == {"i_nmos", "i_pmos"}, f"{section}: no currents in\n{result.stdout}"
    for name, value in currents.items():
        assert math.isfinite(value) and value > 0, f"{section}: {name} = {value}"
    return currents["i_nmos"], currents["i_pmos"]


def test_corner_polarity(tmp_path):
    pdk_root = os.environ.get("PDK_ROOT")
    assert pdk_root, "PDK_ROOT is not set"
    library = os.path.join(pdk_root, "sky130A", "libs.tech", "combined", "sky130.lib.spice")
    assert os.path.isfile(library), f"no {library}"
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"

    # Two at once, since each run spends about 5 s reading the kit's library
    with ThreadPoolExecutor(max_workers=2) as pool:
        runs = {section: pool.submit(simulate, ngspice, library, tmp_path, section) for section in SECTIONS}
        currents = {section: run.result() for section, run in runs.items()}

    print()
    print(f"{'section':<8} {'NMOS (uA)':>10} {'PMOS (uA)':>10}")
    for section, (nmos, pmos) in currents.items():
        print(f"{section:<8} {nmos * 1e6:>10.1f} {pmos * 1e6:>10.1f}")

    failures = []
    for section, expected in EXPECTED.items():
        for device, current, typical, direction in zip(("NMOS", "PMOS"), currents[section],
                                                       currents["tt"], expected):
            ratio = current / typical
            held = ratio < 1 - MARGIN if direction == "below" else ratio > 1 + MARGIN
            if not held:
                failures.append(f"{section} {device} is {ratio:.3f} of tt, expected {direction}")
    assert not failures, "; ".join(failures)

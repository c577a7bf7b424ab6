#!/usr/bin/env python3
# ==============================================================================
# seq_flow.py  sequencer through ORFS, slack and route figures
# ==============================================================================

import json
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "seq" / "config.mk"
STA_SCRIPT = ROOT / "flow" / "seq" / "sta.tcl"
WORK = ROOT / "build" / "seq_flow"
BASE = pathlib.Path("sky130hd") / "ammportfile_seq" / "base"

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------


def fail(message, log=None):
    print(f"seq_flow: {message}", file=sys.stderr)
    if log is not None and log.exists():
        print("".join(log.read_text(errors="replace").splitlines(True)[-40:]), file=sys.stderr)
    sys.exit(1)


def run(command, log, env=None):
    with open(log, "w") as handle:
        result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, env=env)
    return result.returncode


def make(flow_home, target, log):
    command = ["make", "-C", str(flow_home), f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={WORK}", f"NUM_CORES={os.environ.get('NUM_CORES', '3')}", target]
    return run(command, log)


# ------------------------------------------------------------------------------
# Flow
# ------------------------------------------------------------------------------


def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not pathlib.Path(flow_home, "Makefile").exists():
        fail("FLOW_HOME does not hold the ORFS Makefile")
    for tool in ("make", "openroad", "yosys"):
        if shutil.which(tool) is None:
            fail(f"{tool} not found")

    # A stale run could hand back old figures, so every run starts clean.
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)

    flow_log = WORK / "flow.log"
    if make(flow_home, "finish", flow_log) != 0:
        fail("the flow failed", flow_log)
    if make(flow_home, "vars", WORK / "vars.log") != 0:
        fail("the flow variables could not be written", WORK / "vars.log")

    results = WORK / "results" / BASE
    for name in ("6_final.odb", "6_final.spef"):
        if not (results / name).exists():
            fail(f"{name} is missing")

    # Timing
    sta_log = WORK / "sta.log"
    report = WORK / "sta.rpt"
    report.unlink(missing_ok=True)
    env = dict(os.environ,
               SEQ_VARS=str(WORK / "objects" / BASE / "vars.tcl"),
               SEQ_REPORT=str(report))
    if run(["openroad", "-exit", "-no_init", "-no_splash", str(STA_SCRIPT)], sta_log, env) != 0:
        fail("static timing failed", sta_log)

    slack = {}
    for line in sta_log.read_text().splitlines():
        found = re.fullmatch(r"slack (\S+) (setup|hold) (\S+)", line.strip())
        if found:
            value = float(found.group(3)) * 1e9
            # OpenSTA reports an unconstrained check as a huge slack.
            if not math.isfinite(value) or abs(value) > 1e3:
                fail(f"no {found.group(2)} path at the {found.group(1)} corner", sta_log)
            slack[(found.group(1), found.group(2))] = value
    corners = sorted({corner for corner, _ in slack})
    if corners != ["fast", "slow"] or len(slack) != 4:
        fail("the slack of both corners could not be read", sta_log)

    # Routing
    metrics = WORK / "logs" / BASE / "5_2_route.json"
    try:
        violations = json.loads(metrics.read_text())["detailedroute__route__drc_errors"]
    except (OSError, ValueError, KeyError):
        fail(f"no violation count in {metrics}")
    if not isinstance(violations, int) or violations < 0:
        fail(f"violation count {violations!r} is not a count")

    for corner in corners:
        print(f"{corner} corner: setup {slack[(corner, 'setup')]:.3f} ns, "
              f"hold {slack[(corner, 'hold')]:.3f} ns")
    setup = min(slack[(corner, "setup")] for corner in corners)
    hold = min(slack[(corner, "hold")] for corner in corners)
    print(f"setup_slack_ns = {setup:.3f}")
    print(f"hold_slack_ns = {hold:.3f}")
    print(f"route_violations = {violations}")


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
# ==============================================================================
# seq_bench.py  sequencer logic benches under Icarus Verilog
# ==============================================================================

import argparse
import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "ammportfile_seq.sv"
TESTS = ROOT / "tests" / "seq"

BENCHES = {
    "bench": (["seq_model.sv", "seq_tb.sv"], "failures"),
    "reset": (["seq_reset_tb.sv"], "unknowns"),
}

FIGURE = re.compile(r"^(\w+) = (-?\d+)")


def fail(message, log=None):
    print(f"seq_bench: {message}", file=sys.stderr)
    if log is not None and log.exists():
        print("".join(log.read_text(errors="replace").splitlines(True)[-40:]), file=sys.stderr)
    sys.exit(1)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("bench", nargs="?", default="bench", choices=sorted(BENCHES))
    args = parser.parse_args()
    sources, figure = BENCHES[args.bench]

    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            fail(f"{tool} not found")

    work = pathlib.Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "seq_bench" / args.bench)
    work.mkdir(parents=True, exist_ok=True)
    image = work / f"seq_{args.bench}.vvp"
    compile_log = work / f"seq_{args.bench}_compile.log"
    run_log = work / f"seq_{args.bench}.log"
    image.unlink(missing_ok=True)

    # Build
    command = ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(image), str(RTL)]
    command += [str(TESTS / name) for name in sources]
    with open(compile_log, "w") as handle:
        status = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT).returncode
    if status != 0 or not image.exists():
        fail("compile failed", compile_log)

    # Run
    with open(run_log, "w") as handle:
        status = subprocess.run(["vvp", "-n", str(image)], stdout=handle,
                                stderr=subprocess.STDOUT, cwd=work).returncode
    text = run_log.read_text(errors="replace")
    if status != 0:
        fail(f"vvp exited with status {status}", run_log)
    if "$finish called" not in text:
        fail("the simulation did not reach its end", run_log)

    figures = {}
    for line in text.splitlines():
        found = FIGURE.match(line)
        if found:
            figures[found.group(1)] = int(found.group(2))
        elif " ns " in line:
            print(line)
    if figure not in figures:
        fail(f"no {figure} figure in the log", run_log)

    summary = ", ".join(f"{count} {name}" for name, count in figures.items() if name != figure)
    print(f"seq_{args.bench}: {summary}")
    print(f"{figure} = {figures[figure]}")


if __name__ == "__main__":
    main()

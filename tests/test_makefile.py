# ==============================================================================
# test_makefile.py  default goal of a plain make
# ==============================================================================

import os
import pathlib
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent


def dry_run(*arguments):
    """make -n as a user would type it. Under make test the variables of
    the outer make would turn on its directory messages, so they are left
    out."""
    environment = {name: value for name, value in os.environ.items()
                   if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")}
    done = subprocess.run(["make", "-n", *arguments], cwd=ROOT, capture_output=True, text=True, check=True,
                          env=environment)
    return done.stdout


def test_default_goal_is_all():
    database = dry_run("-p")
    goals = [line for line in database.splitlines() if line.startswith(".DEFAULT_GOAL")]
    assert goals == [".DEFAULT_GOAL := all"]


def test_plain_make_builds_then_runs_the_march_at_typical():
    commands = dry_run().splitlines()
    march = "signoff sim signoff/ammportfile.toml march --corner tt"
    assert commands[-1].strip() == march
    assert any("pip install" in line and "requirements.txt" in line for line in commands)

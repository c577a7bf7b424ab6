# ==============================================================================
# test_makefile.py  default goal of a plain make
# ==============================================================================

import pathlib
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent


def dry_run(*arguments):
    done = subprocess.run(["make", "-n", *arguments], cwd=ROOT, capture_output=True, text=True, check=True)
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

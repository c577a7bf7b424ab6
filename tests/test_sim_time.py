# ==============================================================================
# test_sim_time.py  tests of the simulation time table
# ==============================================================================

import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import sim_time  # noqa: E402

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------


def deck_run(folder, line):
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text("* run\n.end\n")
    (folder / "run.log").write_text(f"Circuit: * run\n{line}\nNote: Simulation executed from .control section\n")


def usage(cpu, peak):
    return f"run usage: cpu {cpu} s, peak {peak} MiB"


def signoff_tree(tmp_path, peaks=(2600.0, 2650.5)):
    root = tmp_path / "ammportfile"
    deck_run(root / "spec" / "march" / "tt", usage(500.25, peaks[0]))
    deck_run(root / "spec" / "march" / "ss", usage(700.5, peaks[1]))
    deck_run(root / "spec" / "hold" / "tt_sample_1", usage(0.75, 101.0))
    deck_run(root / "faults" / "receiver_skew" / "spec" / "access" / "ss_temp_-40", usage(120.0, 2590.0))
    command = root / "spec" / "seq_bench" / "tt"
    command.mkdir(parents=True)
    (command / "header.spice").write_text("* tt\n")
    return root

# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------


@pytest.mark.parametrize("peaks", [(2600.0, 2650.5), (2650.5, 2600.0)])
def test_known_table(tmp_path, peaks):
    table, commands = sim_time.runs(signoff_tree(tmp_path, peaks))
    assert sim_time.rows(table) == [
        ("hold", "", 1, 0.75, 101.0),
        ("march", "", 2, 1200.75, 2650.5),
        ("access", "receiver_skew", 1, 120.0, 2590.0),
    ]
    assert commands == [("", "seq_bench")]
    text = sim_time.render(table, commands)
    assert "| total | | 4 | 1322 | 2650 |" in text
    assert "| seq_bench |  | command | not measured | not measured |" in text


def test_usage_line_after_progress(tmp_path):
    log = tmp_path / "run.log"
    log.write_text(" Reference value :  2.9e-04" + usage(12.5, 113.4) + "\n")
    assert sim_time.usage_of(log) == (12.5, 113.4)


def test_main_prints_table(tmp_path, capsys):
    assert sim_time.main([str(signoff_tree(tmp_path))]) == 0
    assert "| march |  | 2 | 1201 | 2650 |" in capsys.readouterr().out


@pytest.mark.parametrize("line, message", [
    ("", "0 usage lines"),
    (usage(1.0, 2.0) + "\n" + usage(1.0, 2.0), "2 usage lines"),
    ("run usage: cpu 12,5 s, peak 100 MiB", "garbled"),
    ("run usage: unknown (no ngspice among the parents)", "garbled"),
    ("run usage: cpu 12.5 s, peak 100 MB", "garbled"),
])
def test_refuses_bad_log(tmp_path, line, message):
    root = signoff_tree(tmp_path)
    (root / "spec" / "march" / "ss" / "run.log").write_text(line + "\n")
    with pytest.raises(sim_time.UsageError, match=message):
        sim_time.runs(root)
    assert sim_time.main([str(root)]) == 1


def test_refuses_missing_log(tmp_path):
    root = signoff_tree(tmp_path)
    (root / "faults" / "receiver_skew" / "spec" / "access" / "ss_temp_-40" / "run.log").unlink()
    with pytest.raises(sim_time.UsageError, match="no log"):
        sim_time.runs(root)


def test_refuses_empty_or_missing_folder(tmp_path):
    with pytest.raises(sim_time.UsageError, match="no deck runs"):
        sim_time.runs(tmp_path)
    with pytest.raises(sim_time.UsageError, match="no such folder"):
        sim_time.runs(tmp_path / "nothing")

# ------------------------------------------------------------------------------
# Usage line from a live ngspice
# ------------------------------------------------------------------------------


def test_usage_from_ngspice(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text(f"""* usage
V1 a 0 pulse(0 1 0 1n 1n 5n 10n)
R1 a b 1k
C1 b 0 1p
.control
tran 0.1n 20u
shell {sys.executable} {ROOT / 'scripts' / 'run_usage.py'}
.endc
.end
""")
    done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path, timeout=120)
    (tmp_path / "run.log").write_text(done.stdout)
    cpu, peak = sim_time.usage_of(tmp_path / "run.log")
    assert 0.0 < cpu < 60.0
    assert 5.0 < peak < 500.0


def test_usage_outside_ngspice():
    done = subprocess.run([sys.executable, str(ROOT / "scripts" / "run_usage.py")], capture_output=True, text=True)
    assert done.returncode != 0
    assert "no ngspice" in done.stdout


# ------------------------------------------------------------------------------
# Command benches that run ngspice themselves
# ------------------------------------------------------------------------------

def test_command_with_usage_line_is_counted(tmp_path):
    root = signoff_tree(tmp_path)
    model = root / "spec" / "model" / "snfp"
    model.mkdir(parents=True)
    (model / "header.spice").write_text("* fs\n")
    (model / "command.log").write_text("access_error_pct = 3.1\n" + usage(260.5, 1480.0) + "\n")
    table, commands = sim_time.runs(root)
    assert ("model", "", 1, 260.5, 1480.0) in sim_time.rows(table)
    assert commands == [("", "seq_bench")]


def test_command_with_garbled_usage_line_fails(tmp_path):
    root = signoff_tree(tmp_path)
    model = root / "spec" / "model" / "snfp"
    model.mkdir(parents=True)
    (model / "header.spice").write_text("* fs\n")
    (model / "command.log").write_text("run usage: cpu lots\n")
    with pytest.raises(sim_time.UsageError):
        sim_time.runs(root)

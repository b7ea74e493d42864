# UDP models in Icarus against the reference model

import pathlib
import re
import shutil
import subprocess
import sys

import pytest

from erhyst import catalog

ROOT = pathlib.Path(__file__).resolve().parents[1]
VERILOG = ROOT / "views" / "verilog" / "erhyst.v"
FLIPPED = ROOT / "tests" / "cases" / "udp" / "th23w2_row_flipped.patch"
GARBLED = ROOT / "tests" / "cases" / "phases_garbled"
NOKIT = ROOT / "tests" / "cases" / "phases_nokit"


def walk(tmp_path, *arguments):
    command = [sys.executable, str(ROOT / "tests" / "udp" / "run.py"), "--out", str(tmp_path / "run"), *map(str, arguments)]
    print("running", " ".join(command[1:]), flush=True)
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=600)
    print(done.stdout + done.stderr)
    return done


def patched_copy(tmp_path, patch):
    copy = tmp_path / "copy"
    (copy / "views" / "verilog").mkdir(parents=True)
    shutil.copy(VERILOG, copy / "views" / "verilog" / "erhyst.v")
    done = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=copy, capture_output=True, text=True)
    assert done.returncode == 0, f"{patch} does not apply: {done.stdout}{done.stderr}"
    return copy / "views" / "verilog" / "erhyst.v"


def test_every_cell_follows_model(tmp_path):
    done = walk(tmp_path)
    assert done.returncode == 0
    assert "udp: PASS (40 cells)" in done.stdout
    for name in catalog.CELLS:
        assert re.search(rf"{name}: \d+ phase steps, 2000 random steps", done.stdout), name


def test_planted_row_is_caught(tmp_path):
    assert "deliberate test bug" in FLIPPED.read_text().splitlines()[0].lower()
    done = walk(tmp_path, "--verilog", patched_copy(tmp_path, FLIPPED))
    assert done.returncode == 1
    assert "udp: FAIL" in done.stdout
    assert "erhyst_th23w2_separate_1 " in done.stdout and "UDP gives Z=0, model says Z=1" in done.stdout


def test_garbled_phase_line_stops_the_walk(tmp_path):
    done = walk(tmp_path, "--phases", GARBLED, "--cells", "erhyst_th22_separate_1")
    assert done.returncode != 0
    assert f"{GARBLED / 'th22.txt'}:8: expected 3 values" in done.stdout


def test_unknown_gate_stops_the_walk(tmp_path):
    done = walk(tmp_path, "--phases", NOKIT, "--cells", "erhyst_th22_separate_1")
    assert done.returncode != 0
    assert f"{NOKIT / 'th22.txt'}:2: unknown gate nokit" in done.stdout


def test_missing_phase_file_stops_the_walk(tmp_path):
    done = walk(tmp_path, "--phases", tmp_path, "--cells", "erhyst_th22_separate_1")
    assert done.returncode != 0
    assert "phase file not found" in done.stdout


def test_missing_verilog_fails(tmp_path):
    done = walk(tmp_path, "--verilog", tmp_path / "erhyst.v")
    assert done.returncode == 2
    assert "Verilog file not found" in done.stdout


def test_garbled_verilog_fails(tmp_path):
    broken = tmp_path / "erhyst.v"
    broken.write_text(VERILOG.read_text().replace("endprimitive", "endprimitve", 1))
    done = walk(tmp_path, "--verilog", broken)
    assert done.returncode != 0
    assert "udp: PASS" not in done.stdout


def test_unknown_cell_fails(tmp_path):
    done = walk(tmp_path, "--cells", "erhyst_nokit_separate_1")
    assert done.returncode == 2
    assert "udp: error: unknown cell erhyst_nokit_separate_1" in done.stdout

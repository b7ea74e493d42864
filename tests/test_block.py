# Adder stage walk in Icarus: routed and source netlists, planted carry swap

import pathlib
import re
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
ROUTED = ROOT / "build" / "block" / "6_final.v"
SOURCE = ROOT / "blocks" / "adder_stage" / "adder_stage.v"
CARRY_SWAP = ROOT / "tests" / "cases" / "block" / "carry_swap.patch"
INSTANCE = re.compile(r"^\s*((?:sg13g2|erhyst)_\w+)\s+(\S+)\s*\(", re.MULTILINE)


def walk(tmp_path, netlist):
    command = [sys.executable, str(ROOT / "tests" / "block" / "run.py"), "--out", str(tmp_path / "run"),
               "--netlist", str(netlist)]
    print("running", " ".join(command[1:]), flush=True)
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=600)
    print("\n".join(line for line in (done.stdout + done.stderr).splitlines() if "sorry: ifnone" not in line))
    return done


def patched_copy(tmp_path, patch):
    copy = tmp_path / "copy"
    (copy / SOURCE.parent.relative_to(ROOT)).mkdir(parents=True)
    shutil.copy(SOURCE, copy / SOURCE.relative_to(ROOT))
    done = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=copy, capture_output=True, text=True)
    assert done.returncode == 0, f"{patch} does not apply: {done.stdout}{done.stderr}"
    return copy / SOURCE.relative_to(ROOT)


def test_routed_netlist_adds_every_word(tmp_path):
    if not ROUTED.is_file():
        pytest.fail(f"{ROUTED} not found: run make block first")
    done = walk(tmp_path, ROUTED)
    assert done.returncode == 0
    assert "words done: 512 of 512, 0 wrong" in done.stdout
    assert "block: PASS" in done.stdout


def cells_by_instance(path):
    return {name: master for master, name in INSTANCE.findall(path.read_text())}


def test_routed_netlist_keeps_every_instance_and_its_cell():
    if not ROUTED.is_file():
        pytest.fail(f"{ROUTED} not found: run make block first")
    source, routed = cells_by_instance(SOURCE), cells_by_instance(ROUTED)
    print(f"block: {len(source)} instances in the source netlist, {len(routed)} in the routed one")
    assert len(source) == 120
    assert routed == source


def test_source_netlist_adds_every_word(tmp_path):
    done = walk(tmp_path, SOURCE)
    assert done.returncode == 0
    assert "all 512 words right" in done.stdout


def test_swapped_carry_rails_are_caught(tmp_path):
    assert "deliberate test bug" in CARRY_SWAP.read_text().splitlines()[0].lower()
    done = walk(tmp_path, patched_copy(tmp_path, CARRY_SWAP))
    assert done.returncode == 1
    assert "block: FAIL" in done.stdout
    assert "reference" in done.stdout


def test_missing_netlist_fails(tmp_path):
    done = walk(tmp_path, tmp_path / "6_final.v")
    assert done.returncode == 2
    assert "Verilog file not found" in done.stdout


def test_garbled_netlist_fails(tmp_path):
    garbled = tmp_path / "garbled.v"
    garbled.write_text(SOURCE.read_text().replace("endmodule", "endmodul", 1))
    done = walk(tmp_path, garbled)
    assert done.returncode == 2
    assert "Icarus could not build" in done.stdout


def test_netlist_with_a_dropped_instance_fails(tmp_path):
    text = SOURCE.read_text().splitlines()
    dropped = tmp_path / "dropped.v"
    dropped.write_text("\n".join(line for line in text if " fa2_s1 " not in line) + "\n")
    done = walk(tmp_path, dropped)
    assert done.returncode == 1
    assert "block: FAIL" in done.stdout

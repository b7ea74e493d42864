# TH22 set and reset bench: netlist checks, ngspice failures and one real run

import os
import pathlib
import re
import stat
import subprocess
import sys

import pytest

from erhyst.bench import set_reset

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "bench"
NETLIST = ROOT / "tests" / "cases" / "characterise" / "erhyst_th22_separate_1.spice"
CELL = "erhyst_th22_separate_1"
FIGURES = re.compile(rf"^{CELL}: set (\S+) ps, reset (\S+) ps, energy (\S+) fJ$", re.MULTILINE)


def run_cli(*arguments, home=None):
    command = [sys.executable, "-m", "erhyst.bench.set_reset", *map(str, arguments)]
    environment = {**os.environ, "HOME": str(home)} if home else None
    print("running", " ".join(command[3:]))
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, env=environment, timeout=300)
    print(done.stdout + done.stderr)
    return done


def fake_ngspice(tmp_path, monkeypatch, output, code=0):
    """An ngspice on PATH that prints output and exits with code."""
    folder = tmp_path / "bin"
    folder.mkdir(exist_ok=True)
    printed = tmp_path / "printed.txt"
    printed.write_text(output)
    script = folder / "ngspice"
    script.write_text(f"#!/bin/sh\ncat '{printed}'\nexit {code}\n")
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")


def bench_fails(tmp_path, message):
    folder = tmp_path / "run"
    with pytest.raises(set_reset.BenchError) as caught:
        set_reset.run(NETLIST, CELL, folder)
    text = str(caught.value)
    print(text)
    assert message in text
    assert CELL in text and str(folder / "run.log") in text


def complete(**changed):
    """The complete fake output with the values of some measurements changed."""
    text = (CASES / "complete.txt").read_text()
    for name, value in changed.items():
        text, count = re.subn(rf"^({name}\s+=\s+)\S+", rf"\g<1>{value}", text, flags=re.MULTILINE)
        assert count == 1, name
    return text


# netlists

def test_missing_netlist_fails(tmp_path):
    done = run_cli(tmp_path / "missing.spice", "--out", tmp_path / "out")
    assert done.returncode == 2
    assert f"{tmp_path / 'missing.spice'}: netlist not found" in done.stderr
    assert not (tmp_path / "out").exists()


@pytest.mark.parametrize(
    "subcircuit,message",
    [
        (".subckt erhyst_th23_separate_1 A B C Z VDD VSS", "erhyst_th23_separate_1 is not a TH22 cell"),
        (".subckt th22 A B Z VDD VSS", "th22 is not a TH22 cell"),
        (".subckt erhyst_th22_separate_1 B A Z VDD VSS", "has ports B A Z VDD VSS"),
    ],
    ids=["other gate", "not in catalog", "port order"],
)
def test_netlist_not_of_th22_fails(tmp_path, subcircuit, message):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(f"* planted netlist\n{subcircuit}\n.ends\n")
    with pytest.raises(set_reset.BenchError, match=message):
        set_reset.th22_cell(netlist)


def test_two_subcircuits_fail(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(NETLIST.read_text() * 2)
    with pytest.raises(set_reset.BenchError, match="one subcircuit is expected, found 2"):
        set_reset.th22_cell(netlist)


def test_schematic_netlist_is_th22():
    assert set_reset.th22_cell(NETLIST) == CELL


# ngspice failures

def test_complete_output_gives_figures(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, complete())
    figures = set_reset.run(NETLIST, CELL, tmp_path / "run")
    print(figures.text())
    assert figures.set_ps == pytest.approx(151.4084)
    assert figures.reset_ps == pytest.approx(171.1043)
    assert figures.energy_fj == pytest.approx(39.0266)


def test_failed_run_fails(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "Error: fatal\n", code=1)
    bench_fails(tmp_path, "ngspice failed with exit code 1")


def test_garbled_output_fails(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, (CASES / "garbled.txt").read_text())
    bench_fails(tmp_path, "measurement set_delay cannot be parsed ('1.514O84e-10'")


def test_missing_measurement_fails(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, (CASES / "missing_reset.txt").read_text())
    bench_fails(tmp_path, "ngspice printed no measurement reset_delay")


def test_cut_short_run_fails(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, complete().replace("run_complete = 1\n", ""))
    bench_fails(tmp_path, "ngspice stopped before the end of the run")


def test_run_past_time_out_fails(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "")
    (tmp_path / "bin" / "ngspice").write_text("#!/bin/sh\nexec sleep 5\n")
    monkeypatch.setattr(set_reset, "TIMEOUT_S", 1)
    bench_fails(tmp_path, "ngspice ran past 1 s")


# limits of the parser
# Z must sit within 2 % of VDD (24 mV at 1.2 V) of its rail before each edge, each delay between 0 and 2 ns,
# and the energy above 0.

@pytest.mark.parametrize(
    "name,inside,past,message",
    [
        ("z_b_high", "1.1761", "1.1759", "Z is 1.176 V at A low, B high"),
        ("z_a_high", "0.0239", "0.0241", "Z is 0.024 V at A high, B low"),
        ("set_delay", "1.999e-09", "2.001e-09", "set_delay is 2.001e-09 s"),
        ("reset_delay", "1e-15", "-1e-15", "reset_delay is -1e-15 s"),
        ("energy", "1e-18", "-1e-18", "the supply delivered -1e-18 J"),
    ],
)
def test_value_just_past_limit_fails(tmp_path, monkeypatch, name, inside, past, message):
    fake_ngspice(tmp_path, monkeypatch, complete(**{name: inside}))
    set_reset.run(NETLIST, CELL, tmp_path / "inside")
    fake_ngspice(tmp_path, monkeypatch, complete(**{name: past}))
    bench_fails(tmp_path, message)


# one real run

def test_real_run_with_empty_home(tmp_path):
    home = tmp_path / "home"
    home.mkdir()
    out = tmp_path / "out"
    done = run_cli(NETLIST, "--out", out, home=home)
    assert done.returncode == 0

    assert not any(home.iterdir())
    spinit = (out / CELL / ".spiceinit").read_text()
    assert "set num_threads=1" in spinit
    (line,) = FIGURES.findall(done.stdout)
    set_ps, reset_ps, energy_fj = map(float, line)
    assert 20 < set_ps < 1000 and 20 < reset_ps < 1000
    assert 1 < energy_fj < 200

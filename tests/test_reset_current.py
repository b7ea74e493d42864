# TH22n supply current bench: stimulus, parsing and netlist checks

import pathlib

import pytest

from erhyst.bench import reset_current
from erhyst.bench.reset_current import BLOCKS, BenchError

ROOT = pathlib.Path(__file__).resolve().parents[1]
CELL = "erhyst_th22n_separate_1"
HEADER = ".subckt erhyst_th22n_separate_1 A B RST Z VDD VSS\nX0 Z ZB VSS VSS sg13_lv_nmos w=0.74u l=0.13u\n.ends\n"


def output(currents=None, levels=None, skip=(), units=None):
    """Fake ngspice output: 0.1 nA and Z at 0 V in every block, 20 pA per unit device, unless changed."""
    currents = currents or {}
    levels = levels or {}
    units = units or {}
    lines = [f"{name:<20}=  {-units.get(name, 2e-11):.6e}" for name in reset_current.UNITS if name not in skip]
    for block in BLOCKS:
        index = block.index
        values = {f"i{index}": -currents.get(index, 1e-10), f"z{index}": levels.get(f"z{index}", 0.001)}
        if block.z_before:
            values[f"set{index}"] = levels.get(f"set{index}", 1.199)
        lines += [f"{name:<20}=  {value:.6e}" for name, value in values.items() if name not in skip]
    lines.append("run_complete = 1")
    return "\n".join(lines) + "\n"


def parse(text):
    return reset_current.parse(text, CELL, "run.log")


# stimulus

def test_every_block_ends_with_rst_high():
    levels = reset_current.waves()
    rst = levels["RST"]
    assert rst[0] == (0, 1)
    for block in BLOCKS:
        end = block.start_ns + reset_current.AVERAGE_FROM_NS
        for pin, value in (("RST", 1), ("A", block.vector[0]), ("B", block.vector[1])):
            before = [level for time, level in levels[pin] if time <= end]
            assert before[-1] == value, (block.label, pin)


def test_set_blocks_reach_data_before_the_reset():
    levels = reset_current.waves()
    for block in BLOCKS:
        if not block.z_before:
            continue
        start = block.start_ns
        for pin in ("A", "B"):
            at = [level for time, level in levels[pin] if time <= start + 7]
            assert at[-1] == 1
        released = [level for time, level in levels["RST"] if start < time <= start + 7]
        assert released[-1] == 0


def test_deck_has_every_block():
    text = reset_current.deck_text(ROOT / "cells" / "th22n_separate.cdl", CELL, ["A", "B", "RST", "Z", "VDD", "VSS"])
    assert "xdut a b rst z vdd vss erhyst_th22n_separate_1" in text
    for block in BLOCKS:
        assert f".meas tran i{block.index} avg i(vvdd)" in text
    assert "@" not in text


def test_deck_without_a_field_fails(tmp_path):
    template = tmp_path / "deck.spice"
    template.write_text(reset_current.DECK.read_text().replace("@measures@", ""))
    with pytest.raises(BenchError, match="the deck has no @measures@"):
        reset_current.deck_text("x.spice", CELL, reset_current.PORTS, template)


# parsing

def test_figures_of_a_clean_run():
    figures = parse(output())
    assert len(figures.currents) == 8
    assert figures.lines()[-2] == f"{CELL}: largest 0.100 nA at A=0 B=0, Z was 0"
    assert figures.lines()[-1] == (f"{CELL}: per um of width at VDD: NMOS off 20.00 pA, PMOS off 20.00 pA, "
                                   "PMOS gate 20.00 pA, NMOS gate 20.00 pA")


@pytest.mark.parametrize("first, second", [(2e-10, 3e-10), (3e-10, 2e-10)])
def test_largest_in_both_orders(first, second):
    figures = parse(output({2: first, 6: second}))
    worst = figures.largest()
    assert figures.currents[worst] == max(first, second)
    assert worst.index == (2 if first > second else 6)


@pytest.mark.parametrize("current, fails", [(1e-15, False), (0.0, True), (-1e-12, True)])
def test_current_must_flow_from_vdd(current, fails):
    if fails:
        with pytest.raises(BenchError, match="instead of delivering it"):
            parse(output({3: current}))
    else:
        assert parse(output({3: current})).currents[BLOCKS[3]] == current


@pytest.mark.parametrize("level, fails", [(0.023, False), (0.025, True)])
def test_z_must_be_reset(level, fails):
    text = output(levels={"z5": level})
    if fails:
        with pytest.raises(BenchError, match="with RST high at A=0 B=1, Z was 1"):
            parse(text)
    else:
        parse(text)


@pytest.mark.parametrize("level, fails", [(1.177, False), (1.175, True)])
def test_z_must_be_set_before_the_reset(level, fails):
    text = output(levels={"set7": level})
    if fails:
        with pytest.raises(BenchError, match="after DATA in block 7"):
            parse(text)
    else:
        parse(text)


@pytest.mark.parametrize("text, message", [
    (output(skip=("i4",)), "no measurement i4"),
    (output(skip=("set6",)), "no measurement set6"),
    (output(skip=("unit_pmos_gate",)), "no measurement unit_pmos_gate"),
    (output(units={"unit_nmos_off": 0.0}), "unit_nmos_off takes in"),
    (output().replace("run_complete = 1\n", ""), "stopped before the end"),
    (output().replace("-1.000000e-10", "failed", 1), "measurement i0 cannot be parsed"),
])
def test_broken_output_fails(text, message):
    with pytest.raises(BenchError, match=message):
        parse(text)


# netlists

@pytest.mark.parametrize("text, message", [
    (None, "netlist not found"),
    (HEADER.replace("erhyst_th22n_separate_1", "nokit"), "subcircuit nokit is not a TH22n cell"),
    (HEADER.replace("erhyst_th22n_separate_1", "erhyst_th22_separate_1"), "is not a TH22n cell"),
    (HEADER.replace(" RST", ""), "the bench needs A B RST Z VDD VSS"),
    (HEADER + HEADER.replace("separate", "composite"), "found 2"),
])
def test_netlist_checks(tmp_path, text, message):
    path = tmp_path / "cell.spice"
    if text is not None:
        path.write_text(text)
    with pytest.raises(BenchError, match=message):
        reset_current.th22n_cell(path)


def test_ports_in_any_order(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(HEADER.replace("A B RST Z VDD VSS", "VDD VSS Z RST B A"))
    assert reset_current.th22n_cell(path) == (CELL, ["VDD", "VSS", "Z", "RST", "B", "A"])


# one real run

def test_run_on_the_schematic(tmp_path):
    figures = reset_current.run(ROOT / "tests" / "cases" / "characterise" / f"{CELL}.spice", tmp_path)
    print("\n".join(figures.lines()))
    assert len(figures.currents) == 8
    assert 1e-11 < figures.currents[figures.largest()] < 1e-8
    assert (tmp_path / f"{CELL}_reset_current" / "run.log").is_file()

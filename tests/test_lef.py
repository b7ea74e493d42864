# LEF abstract writer tests

import os
import pathlib
import random
import subprocess
import sys

import klayout.db as db
import pytest

from erhyst.views import lef

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "lef"
KIT_CELL = "sg13g2_inv_1"

# Kit pins: the inverter output is Y, so it is added as an output here
KIT_PINS = {
    "A": lef.PINS["A"],
    "Y": ("OUTPUT", "SIGNAL", None),
    "VDD": lef.PINS["VDD"],
    "VSS": lef.PINS["VSS"],
}


def kit_file(*parts):
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set, so the kit library cannot be read"
    path = pathlib.Path(root, "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", *parts)
    assert path.is_file(), f"{path}: kit file not found"
    return path


def macro_block(text, name):
    lines = text.splitlines()
    start = lines.index(f"MACRO {name}")
    end = lines.index(f"END {name}", start)
    return lines[start:end + 1]


def parse_macro(lines):
    size = None
    pins = {}
    pin = None
    for line in lines:
        words = line.split()
        if words[:1] == ["SIZE"]:
            size = (float(words[1]), float(words[3]))
        elif words[:1] == ["PIN"]:
            pin = words[1]
            pins[pin] = []
        elif words[:1] == ["END"] and pin and words[1:2] == [pin]:
            pin = None
        elif words[:1] == ["RECT"] and pin:
            pins[pin].append(tuple(float(value) for value in words[1:5]))
    return size, pins


def run_cli(*args):
    command = [sys.executable, "-m", "erhyst.views.lef", *map(str, args)]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=120)


# Synthetic cells

def new_layout(dbu=0.001):
    layout = db.Layout()
    layout.dbu = dbu
    return layout


def layer(layout, pair):
    return layout.layer(*pair)


def label(cell, layout, name, x, y):
    cell.shapes(layer(layout, lef.METAL1_LABEL)).insert(db.Text(name, db.Trans(db.Point(x, y))))


def pin(cell, layout, shape):
    cell.shapes(layer(layout, lef.METAL1)).insert(shape)
    cell.shapes(layer(layout, lef.METAL1_PIN)).insert(shape)


def base_cell(layout, name, width=1920, height=3780):
    cell = layout.create_cell(name)
    cell.shapes(layer(layout, lef.BOUNDARY)).insert(db.Box(0, 0, width, height))
    pin(cell, layout, db.Box(0, height - 220, width, height + 220))
    pin(cell, layout, db.Box(0, -220, width, 220))
    label(cell, layout, "VSS", width // 2, 0)
    label(cell, layout, "VDD", width // 2, height)
    return cell


def demo_cell(layout, name="erhyst_demo_1"):
    cell = base_cell(layout, name)

    # Place the output in a child cell to exercise flattening
    child = layout.create_cell("zpin")
    pin(child, layout, db.Box(0, 0, 230, 2500))
    label(child, layout, "Z", 115, 1100)
    cell.insert(db.CellInstArray(child.cell_index(), db.Trans(db.Point(1500, 600))))

    # Draw the L-shaped input pin
    corners = [(200, 500), (600, 500), (600, 800), (400, 800), (400, 1800), (200, 1800)]
    pin(cell, layout, db.Polygon([db.Point(x, y) for x, y in corners]))
    label(cell, layout, "A", 300, 1500)

    # Add the rail stub and the unlabelled Metal1
    cell.shapes(layer(layout, lef.METAL1)).insert(db.Box(700, 220, 850, 1215))
    cell.shapes(layer(layout, lef.METAL1)).insert(db.Box(900, 1000, 1130, 2500))

    # Add Metal2 with a via and a contact under it
    cell.shapes(layer(layout, lef.METAL2)).insert(db.Box(800, 2600, 1400, 2800))
    cell.shapes(layer(layout, (19, 0))).insert(db.Box(900, 2610, 1090, 2790))
    cell.shapes(layer(layout, (6, 0))).insert(db.Box(950, 1100, 1110, 1260))
    return cell


def write_gds(layout, path):
    layout.write(str(path))
    return path


def demo_gds(tmp_path):
    layout = new_layout()
    demo_cell(layout)
    return write_gds(layout, tmp_path / "demo.gds")


# Kit comparison

def test_kit_inv_1_matches_kit_lef(tmp_path, capsys):
    gds = kit_file("gds", "sg13g2_stdcell.gds")
    kit_lef = kit_file("lef", "sg13g2_stdcell.lef")
    out = tmp_path / "kit.lef"

    assert lef.main(["--gds", str(gds), "--out", str(out), "--cell", KIT_CELL], pins=KIT_PINS) == 0
    stdout = capsys.readouterr().out
    assert stdout.count("\n") == 1 and KIT_CELL in stdout

    size, pins = parse_macro(macro_block(out.read_text(), KIT_CELL))
    kit_size, kit_pins = parse_macro(macro_block(kit_lef.read_text(), KIT_CELL))
    with capsys.disabled():
        print(f"\n  kit {KIT_CELL}: SIZE {size} against kit LEF {kit_size}")
        for name in ("A", "Y"):
            print(f"  kit {KIT_CELL}: pin {name} {pins[name]} against kit LEF {kit_pins[name]}")

    assert size == kit_size == (1.44, 3.78)
    assert pins["A"] == kit_pins["A"] == [(0.31, 1.52, 0.625, 1.85)]
    assert pins["Y"] == kit_pins["Y"] == [(0.855, 0.61, 1.085, 3.175)]
    assert list(pins) == ["A", "Y", "VDD", "VSS"]


def test_kit_cell_needs_its_pin_table(tmp_path):
    gds = kit_file("gds", "sg13g2_stdcell.gds")
    result = run_cli("--gds", gds, "--out", tmp_path / "kit.lef", "--cell", KIT_CELL)
    print(f"kit {KIT_CELL} with the erhyst pin table: exit {result.returncode}, {result.stderr.strip()}")
    assert result.returncode != 0
    assert KIT_CELL in result.stderr and "'Y'" in result.stderr
    assert not (tmp_path / "kit.lef").exists()


# Synthetic cell

def test_demo_cell_pins_and_obstructions(tmp_path):
    gds = demo_gds(tmp_path)
    out = tmp_path / "demo.lef"
    result = run_cli("--gds", gds, "--out", out)
    print(f"demo cell: exit {result.returncode}, {result.stdout.strip()}")
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == [f"lef: erhyst_demo_1: SIZE 1.92 BY 3.78, 4 pins -> {out}"]

    text = out.read_text()
    expected = (CASES / "erhyst_demo_1.lef").read_text().splitlines()
    print("demo cell: macro against tests/cases/lef/erhyst_demo_1.lef")
    assert macro_block(text, "erhyst_demo_1") == expected

    lines = text.splitlines()
    print("demo cell: header and END LIBRARY")
    assert lines[0] == f"# Generated by erhyst/views/lef.py from {gds}; do not edit."
    assert lines[1:4] == ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;']
    assert lines[-1] == "END LIBRARY"
    assert "zpin" not in text and "Via1" not in text and "SITE CoreSite" in text
    assert not any(line.startswith("SITE") for line in lines)


def test_demo_cell_reads_back_in_klayout(tmp_path):
    gds = demo_gds(tmp_path)
    out = tmp_path / "demo.lef"
    assert lef.main(["--gds", str(gds), "--out", str(out)]) == 0

    # Read the LEF with the klayout LEF reader and compare the areas with the GDS
    readback = db.Layout()
    readback.read(str(out))
    cell = readback.cell("erhyst_demo_1")
    assert cell is not None
    shapes = {}
    for index in readback.layer_indexes():
        shapes[readback.get_info(index).name] = db.Region(cell.shapes(index))

    source = db.Layout()
    source.read(str(gds))
    top = source.cell("erhyst_demo_1")
    metal1 = lef.region(source, top, lef.METAL1)
    metal1_pin = lef.region(source, top, lef.METAL1_PIN)
    metal2 = lef.region(source, top, lef.METAL2)

    checks = {
        "Metal1.PIN": metal1_pin,
        "Metal1.OBS": metal1 - metal1_pin,
        "Metal2.OBS": metal2,
    }
    for name, expected in checks.items():
        difference = shapes.get(name, db.Region()) ^ expected
        print(f"klayout readback {name}: {shapes.get(name, db.Region()).area()} dbu2, xor {difference.area()}")
        assert difference.is_empty()


def test_cells_sorted_and_prefix_selects(tmp_path, capsys):
    layout = new_layout()
    demo_cell(layout, "erhyst_th22_separate_1")
    base_cell(layout, "erhyst_nul_1", width=960)
    base_cell(layout, "other_1", width=960)
    gds = write_gds(layout, tmp_path / "two.gds")
    out = tmp_path / "two.lef"

    assert lef.main(["--gds", str(gds), "--out", str(out)]) == 0
    printed = capsys.readouterr().out.splitlines()
    macros = [line.split()[1] for line in out.read_text().splitlines() if line.startswith("MACRO ")]
    with capsys.disabled():
        print(f"\n  default selection: {macros}")
    assert macros == ["erhyst_nul_1", "erhyst_th22_separate_1"]
    assert [line.split()[1] for line in printed] == ["erhyst_nul_1:", "erhyst_th22_separate_1:"]

    # Select one cell outside the prefix explicitly
    assert lef.main(["--gds", str(gds), "--out", str(out), "--cell", "other_1"]) == 0
    macros = [line.split()[1] for line in out.read_text().splitlines() if line.startswith("MACRO ")]
    with capsys.disabled():
        print(f"  --cell other_1: {macros}")
    assert macros == ["other_1"]


def test_pin_order_ignores_label_order(tmp_path):
    layout = new_layout()
    cell = layout.create_cell("erhyst_order_1")
    cell.shapes(layer(layout, lef.BOUNDARY)).insert(db.Box(0, 0, 1920, 3780))

    # Insert labels in reverse table order
    names = ["VSS", "VDD", "Z", "RST", "D", "C", "B", "A"]
    for position, name in enumerate(names):
        x = 100 + 220 * position
        pin(cell, layout, db.Box(x, 1000, x + 160, 1400))
        label(cell, layout, name, x + 80, 1200)
    gds = write_gds(layout, tmp_path / "order.gds")
    out = tmp_path / "order.lef"

    assert lef.main(["--gds", str(gds), "--out", str(out)]) == 0
    order = [line.split()[1] for line in out.read_text().splitlines() if line.startswith("  PIN ")]
    print(f"pin order: {order}")
    assert order == ["A", "B", "C", "D", "RST", "Z", "VDD", "VSS"]


def test_two_runs_give_identical_bytes(tmp_path):
    gds = demo_gds(tmp_path)
    first = tmp_path / "first.lef"
    second = tmp_path / "second.lef"
    assert run_cli("--gds", gds, "--out", first).returncode == 0
    assert run_cli("--gds", gds, "--out", second).returncode == 0
    print(f"two runs: {first.stat().st_size} and {second.stat().st_size} bytes")
    assert first.read_bytes() == second.read_bytes()


def test_number_format():
    cases = {0: "0", 480: "0.48", 3780: "3.78", 215: "0.215", 4000: "4", -220: "-0.22", -5: "-0.005", 1001: "1.001"}
    for value, text in cases.items():
        print(f"number {value} dbu -> {lef.um(value)}")
        assert lef.um(value) == text


# Width and height limits

@pytest.mark.parametrize("width, height, good", [
    (1440, 3780, True),
    (1450, 3780, False),
    (1430, 3780, False),
    (1440, 3790, False),
    (1440, 3770, False),
])
def test_outline_limits(tmp_path, width, height, good):
    layout = new_layout()
    base_cell(layout, "erhyst_size_1", width=width, height=height)
    gds = write_gds(layout, tmp_path / "size.gds")
    result = run_cli("--gds", gds, "--out", tmp_path / "size.lef")
    print(f"outline {width} x {height} dbu: exit {result.returncode} {result.stderr.strip()}")
    if good:
        assert result.returncode == 0, result.stderr
        assert "SIZE 1.44 BY 3.78 ;" in (tmp_path / "size.lef").read_text()
    else:
        assert result.returncode != 0
        assert "erhyst_size_1" in result.stderr and str(gds) in result.stderr
        assert len(result.stderr.strip().splitlines()) == 1
        assert not (tmp_path / "size.lef").exists()


def test_outline_off_origin_fails(tmp_path):
    layout = new_layout()
    cell = base_cell(layout, "erhyst_shift_1", width=960)
    cell.shapes(layer(layout, lef.BOUNDARY)).clear()
    cell.shapes(layer(layout, lef.BOUNDARY)).insert(db.Box(10, 0, 970, 3780))
    gds = write_gds(layout, tmp_path / "shift.gds")
    result = run_cli("--gds", gds, "--out", tmp_path / "shift.lef")
    print(f"outline off the origin: exit {result.returncode} {result.stderr.strip()}")
    assert result.returncode != 0 and "erhyst_shift_1" in result.stderr and "origin" in result.stderr


# Label and pin shape errors

def label_case(tmp_path, edit):
    layout = new_layout()
    cell = base_cell(layout, "erhyst_pins_1", width=960)
    pin(cell, layout, db.Box(300, 1000, 500, 1400))
    edit(layout, cell)
    gds = write_gds(layout, tmp_path / "pins.gds")
    return gds, run_cli("--gds", gds, "--out", tmp_path / "pins.lef")


@pytest.mark.parametrize("x, good", [(500, True), (501, False), (300, True), (299, False)])
def test_label_on_pin_edge(tmp_path, x, good):
    gds, result = label_case(tmp_path, lambda layout, cell: label(cell, layout, "A", x, 1200))
    print(f"label A at x={x} dbu on a pin from 300 to 500: exit {result.returncode} {result.stderr.strip()}")
    if good:
        assert result.returncode == 0, result.stderr
        assert "RECT 0.3 1 0.5 1.4 ;" in (tmp_path / "pins.lef").read_text()
    else:
        assert result.returncode != 0
        assert "erhyst_pins_1" in result.stderr and "label A" in result.stderr


def two_labels(layout, cell):
    label(cell, layout, "A", 400, 1100)
    label(cell, layout, "B", 400, 1300)


def unknown_name(layout, cell):
    label(cell, layout, "Q", 400, 1200)


def unlabelled_shape(layout, cell):
    label(cell, layout, "A", 400, 1200)
    cell.shapes(layer(layout, lef.METAL1_PIN)).insert(db.Box(600, 1000, 800, 1400))


@pytest.mark.parametrize("edit, words", [
    (two_labels, "A, B"),
    (unknown_name, "'Q'"),
    (unlabelled_shape, "no label"),
])
def test_pin_shape_errors(tmp_path, edit, words):
    gds, result = label_case(tmp_path, edit)
    print(f"{edit.__name__}: exit {result.returncode} {result.stderr.strip()}")
    assert result.returncode != 0
    assert "erhyst_pins_1" in result.stderr and words in result.stderr
    assert len(result.stderr.strip().splitlines()) == 1


# Bad inputs

def test_missing_gds(tmp_path):
    gds = tmp_path / "absent.gds"
    result = run_cli("--gds", gds, "--out", tmp_path / "out.lef")
    print(f"missing GDS: exit {result.returncode} {result.stderr.strip()}")
    assert result.returncode != 0 and str(gds) in result.stderr and "not found" in result.stderr
    assert len(result.stderr.strip().splitlines()) == 1


def test_junk_gds(tmp_path):
    gds = tmp_path / "junk.gds"
    gds.write_bytes(random.Random(7).randbytes(512))
    result = run_cli("--gds", gds, "--out", tmp_path / "out.lef")
    print(f"junk GDS: exit {result.returncode} {result.stderr.strip()}")
    assert result.returncode != 0 and str(gds) in result.stderr
    assert len(result.stderr.strip().splitlines()) == 1


def test_truncated_gds(tmp_path):
    data = demo_gds(tmp_path).read_bytes()
    gds = tmp_path / "truncated.gds"
    gds.write_bytes(data[:len(data) // 2])
    result = run_cli("--gds", gds, "--out", tmp_path / "out.lef")
    print(f"truncated GDS: exit {result.returncode} {result.stderr.strip()}")
    assert result.returncode != 0 and str(gds) in result.stderr and "unreadable" in result.stderr
    assert len(result.stderr.strip().splitlines()) == 1


def test_unknown_cell(tmp_path):
    gds = demo_gds(tmp_path)
    result = run_cli("--gds", gds, "--out", tmp_path / "out.lef", "--cell", "nokit")
    print(f"--cell nokit: exit {result.returncode} {result.stderr.strip()}")
    assert result.returncode != 0 and "nokit" in result.stderr and str(gds) in result.stderr
    assert not (tmp_path / "out.lef").exists()


def test_no_erhyst_cells(tmp_path):
    layout = new_layout()
    base_cell(layout, "other_1", width=960)
    gds = write_gds(layout, tmp_path / "other.gds")
    result = run_cli("--gds", gds, "--out", tmp_path / "out.lef")
    print(f"no erhyst_ cells: exit {result.returncode} {result.stderr.strip()}")
    assert result.returncode != 0 and str(gds) in result.stderr and "erhyst_" in result.stderr


def test_wrong_database_unit(tmp_path):
    layout = new_layout(dbu=0.0005)
    base_cell(layout, "erhyst_dbu_1", width=1920, height=7560)
    gds = write_gds(layout, tmp_path / "dbu.gds")
    result = run_cli("--gds", gds, "--out", tmp_path / "out.lef")
    print(f"database unit 0.0005 um: exit {result.returncode} {result.stderr.strip()}")
    assert result.returncode != 0 and str(gds) in result.stderr and "database unit" in result.stderr

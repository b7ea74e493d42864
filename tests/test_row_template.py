# Row template measurement tests

import importlib.util
import os
import pathlib
import subprocess
import sys
import tomllib

import klayout.db as db
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "tech" / "measure_kit.py"
TEMPLATE = ROOT / "tech" / "row_template.toml"

spec = importlib.util.spec_from_file_location("measure_kit", SCRIPT)
measure_kit = importlib.util.module_from_spec(spec)
spec.loader.exec_module(measure_kit)


@pytest.fixture(scope="module")
def kit():
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set, so the kit cannot be measured"
    paths = measure_kit.kit_paths()
    for key in ("gds", "lyp"):
        assert paths[key].is_file(), f"{paths[key]}: kit file not found"
    return paths


def run_cli(*args):
    result = subprocess.run([sys.executable, str(SCRIPT), *map(str, args)],
                            capture_output=True, text=True, cwd=ROOT)
    print(f"measure_kit {' '.join(map(str, args))}: exit {result.returncode}")
    print(result.stderr.strip())
    return result


def expect_failure(result, *names):
    assert result.returncode != 0
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1, lines
    for name in names:
        assert str(name) in lines[0]


def edited_gds(kit, tmp_path, cell_name, edit):
    layout = db.Layout()
    layout.read(str(kit["gds"]))
    edit(layout, layout.cell(cell_name))
    path = tmp_path / "edited.gds"
    layout.write(str(path))
    return path


def measure_edited(kit, tmp_path, cell_name, edit):
    gds = edited_gds(kit, tmp_path, cell_name, edit)
    return measure_kit.measure(gds, kit["lef_dir"], lyp_path=kit["lyp"])


def layer(layout, number, datatype):
    return layout.layer(number, datatype)


# Committed template against the kit

def test_template_matches_kit(kit):
    measured = dict(measure_kit.flatten(measure_kit.measure(kit["gds"], kit["lef_dir"], lyp_path=kit["lyp"])))
    committed = dict(measure_kit.flatten(tomllib.loads(TEMPLATE.read_text())))
    assert sorted(measured) == sorted(committed)

    units = round(1 / measured["cell.dbu"])
    for key, value in measured.items():
        print(f"{key}: kit {value}, template {committed[key]}")
        if isinstance(value, float):
            assert round(value * units) == round(committed[key] * units), key
        else:
            assert value == committed[key], key


def test_toml_output_is_the_template(kit):
    result = run_cli("--toml")
    assert result.returncode == 0
    first = TEMPLATE.read_text().splitlines()[0]
    print(f"template first line: {first}")
    assert first.startswith("#") and "tech/measure_kit.py" in first
    assert result.stdout == TEMPLATE.read_text()


def test_table_names_sources(kit):
    result = run_cli()
    assert result.returncode == 0
    for text in ("rails.width", "Metal1 8/0", "tap.cont_pitch", "Cont 6/0", "tracks.TopMetal2.pitch"):
        print(f"table contains {text}")
        assert text in result.stdout


# Bad inputs

def test_missing_gds_fails(kit, tmp_path):
    missing = tmp_path / "absent.gds"
    expect_failure(run_cli("--gds", missing), missing)


def test_garbled_gds_fails(kit, tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02junk\xff\x13")
    expect_failure(run_cli("--gds", garbled), garbled)


def test_unknown_cell_fails(kit):
    expect_failure(run_cli("--cell", "nokit"), "nokit", kit["gds"])


def test_missing_lef_fails(kit, tmp_path):
    expect_failure(run_cli("--lef-dir", tmp_path), tmp_path / "sg13g2_tech.lef")


@pytest.mark.parametrize("content, message", [
    (b"VERSION 5.7 ;\nLAYER Metal1\n  TYPE ROUTING ;\n", "sg13g2_tech.lef:2:"),
    (b"VERSION 5.7 ;\nUNITS\n  DATABASE MICRONS 1000\nEND UNITS\n", "sg13g2_tech.lef:3:"),
    (b"\xff\xfe\x00\x01junk", "sg13g2_tech.lef"),
])
def test_garbled_lef_fails(kit, tmp_path, content, message):
    (tmp_path / "sg13g2_tech.lef").write_bytes(content)
    expect_failure(run_cli("--lef-dir", tmp_path), message)


def test_missing_layer_table_fails(kit, tmp_path):
    missing = tmp_path / "absent.lyp"
    expect_failure(run_cli("--lyp", missing), missing)


# Limits on edited copies of the kit cells

def move_pin(name, left, right):
    def edit(layout, cell):
        pins = cell.shapes(layer(layout, 8, 2))
        texts = cell.shapes(layer(layout, 8, 25))
        label = next(shape for shape in texts.each() if shape.is_text() and shape.text_string == name)
        point = label.text_pos
        pin = next(shape for shape in pins.each() if shape.bbox().contains(point))
        box = pin.bbox()
        pin.box = db.Box(left, box.bottom, right, box.top)
        label.text = db.Text(name, db.Trans((left + right) // 2, point.y))
    return edit


@pytest.mark.parametrize("left, right", [(855, 960), (960, 1085)])
def test_pin_edge_on_track_passes(kit, tmp_path, left, right):
    template = measure_edited(kit, tmp_path, "sg13g2_inv_1", move_pin("Y", left, right))
    pin = template["pins"]["cells"]["sg13g2_inv_1"]["Y"]
    print(f"Y at x {left}..{right} dbu: track {pin['track']}")
    assert pin["track"] == 0.96


@pytest.mark.parametrize("left, right", [(855, 959), (961, 1085)])
def test_pin_one_dbu_off_track_fails(kit, tmp_path, left, right):
    with pytest.raises(measure_kit.KitError, match="signal pin Y .* covers no pin track") as error:
        measure_edited(kit, tmp_path, "sg13g2_inv_1", move_pin("Y", left, right))
    print(error.value)


def test_rail_off_centre_fails(kit, tmp_path):
    def edit(layout, cell):
        cell.shapes(layer(layout, 8, 0)).insert(db.Box(0, 4000, 1440, 4001))

    with pytest.raises(measure_kit.KitError, match="not centred") as error:
        measure_edited(kit, tmp_path, "sg13g2_inv_1", edit)
    print(error.value)


def test_uneven_tap_contact_fails(kit, tmp_path):
    def edit(layout, cell):
        contacts = cell.shapes(layer(layout, 6, 0))
        for shape in [shape for shape in contacts.each() if shape.bbox() == db.Box(640, -80, 800, 80)]:
            shape.box = db.Box(641, -80, 801, 80)

    with pytest.raises(measure_kit.KitError, match="uneven") as error:
        measure_edited(kit, tmp_path, "sg13g2_inv_1", edit)
    print(error.value)


@pytest.mark.parametrize("edited, width", [("sg13g2_inv_1", 1440), ("sg13g2_nand2_1", 1920)])
def test_cells_disagreeing_fails(kit, tmp_path, edited, width):
    def edit(layout, cell):
        cell.shapes(layer(layout, 31, 0)).insert(db.Box(-240, 4170, width + 240, 4171))

    values = {"sg13g2_inv_1": "4.17", "sg13g2_nand2_1": "4.17"}
    values[edited] = "4.171"
    pattern = f"nwell.top is {values['sg13g2_inv_1']} um in sg13g2_inv_1 but {values['sg13g2_nand2_1']} um"
    with pytest.raises(measure_kit.KitError, match=pattern.replace(".", r"\.")) as error:
        measure_edited(kit, tmp_path, edited, edit)
    print(error.value)

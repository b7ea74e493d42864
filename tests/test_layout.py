# Layout generator: build every cell and refuse bad requests

import subprocess
import sys

import klayout.db as db
import pytest

from erhyst.layout import rows
from erhyst.layout.placer import Gap, Gate, Placement
from erhyst.layout.primitives import CellCanvas
from erhyst.pcells import build


def test_build_writes_every_cell(tmp_path):
    build.build(tmp_path)
    layout = db.Layout()
    layout.read(str(tmp_path / "erhyst.gds"))
    names = sorted(cell.name for cell in layout.top_cells())
    print("top cells:", names)
    assert names == sorted(build.cell_names())
    assert len(names) == 8
    for name in names:
        box = layout.cell(name).bbox_per_layer(layout.layer(189, 4))
        print(name, "outline", box)
        assert box.height() == 3780
        assert box.width() % 480 == 0


def test_unknown_cell_fails(tmp_path):
    result = subprocess.run(
        [sys.executable, "-m", "erhyst.pcells.build", "--out", str(tmp_path), "nokit"],
        capture_output=True, text=True,
    )
    print(result.stderr)
    assert result.returncode != 0
    assert "nokit" in result.stderr


def test_placer_refuses_two_gates_in_a_row():
    with pytest.raises(ValueError):
        Placement([Gap(), Gate("A"), Gate("B"), Gap()])


def test_placer_refuses_break_at_row_end():
    with pytest.raises(ValueError):
        Placement([Gap(nbreak=True), Gate("A"), Gap()])


def test_placer_refuses_output_and_network_gates_in_one_run():
    with pytest.raises(ValueError):
        Placement([Gap(), Gate("A"), Gap(), Gate("ZB", output=True), Gap()]).activ_runs("n")


def narrow_row(tall=False):
    return Placement([
        Gap(), Gate("A"), Gap(ntall=tall), Gate("B", narrow="np"), Gap(), Gate("C", narrow="n"), Gap(),
    ])


def test_narrow_gate_takes_the_strip():
    place = narrow_row()
    boxes = place.activ_boxes("n")
    for x, gate in zip(place.g, place.gates):
        under = [box for box in boxes if box[0] <= x - 65 and box[1] >= x + 65]
        heights = {(box[2], box[3]) for box in under}
        print(gate.net, gate.narrow, heights)
        if "n" in gate.narrow:
            assert heights == {rows.NMOS_NARROW}
        else:
            assert rows.NMOS_ACTIV in heights


def test_full_height_activ_keeps_clear_of_narrow_poly():
    for tall in (False, True):
        place = narrow_row(tall)
        full = [box for box in place.activ_boxes("n") if box[2:] == rows.NMOS_ACTIV]
        for x, gate in zip(place.g, place.gates):
            if "n" not in gate.narrow:
                continue
            gaps = [min(abs(box[0] - (x + 65)), abs(box[1] - (x - 65))) for box in full]
            print("tall" if tall else "flat", gate.net, "nearest full Activ", min(gaps))
            assert min(gaps) >= 70


def test_tall_gap_moves_the_contact_off_the_narrow_gate():
    flat = narrow_row(False)
    tall = narrow_row(True)
    print("flat", flat.g, flat.d, "tall", tall.g, tall.d)
    assert tall.g[1] - tall.g[0] == flat.g[1] - flat.g[0] + 30
    assert tall.g[1] - 65 - (tall.d[1] + 80) == 140
    assert flat.g[1] - 65 - (flat.d[1] + 80) == 110


def test_pmos_row_of_an_n_only_narrow_gate_stays_wide():
    place = narrow_row()
    x = place.g[2]
    heights = {box[2:] for box in place.activ_boxes("p") if box[0] <= x - 65 and box[1] >= x + 65}
    print("C in the PMOS row", heights)
    assert rows.PMOS_ACTIV in heights


def test_placer_refuses_bad_narrow_rows():
    with pytest.raises(ValueError):
        Placement([Gap(), Gate("A", narrow="x"), Gap()])
    with pytest.raises(ValueError):
        Placement([Gap(), Gate("ZB", output=True, narrow="n"), Gap()])


def open_row():
    return Placement([
        Gap(), Gate("A"), Gap(), Gate("B", rows="p"), Gap(), Gate("C", rows="p"), Gap(), Gate("A"), Gap(),
    ])


def test_gate_without_nmos_splits_the_nmos_row():
    place = open_row()
    runs = place.activ_runs("n")
    print("NMOS runs", runs, "gates", place.g)
    assert len(runs) == 2
    for x in place.g[1:3]:
        for x1, x2, _ in runs:
            assert x2 <= x - 65 - 70 or x1 >= x + 65 + 70
    assert len(place.activ_runs("p")) == 1


def test_contact_beside_an_open_gate_keeps_activ_enclosure_and_poly_clearance():
    place = open_row()
    runs = place.activ_runs("n")
    assert runs[0][1] == place.d[1] + 80 + 70
    assert place.g[1] - 65 - runs[0][1] == 70
    assert runs[1][0] == place.d[3] - 80 - 70
    assert runs[1][0] - (place.g[2] + 65) == 70


def test_no_nmos_between_two_open_gates():
    place = open_row()
    x = place.d[2]
    assert not [box for box in place.activ_boxes("n") if box[0] <= x <= box[1]]
    assert [box for box in place.activ_boxes("p") if box[0] <= x <= box[1]]


def test_placer_refuses_bad_rows():
    with pytest.raises(ValueError):
        Placement([Gap(), Gate("A", rows="x"), Gap()])
    with pytest.raises(ValueError):
        Placement([Gap(), Gate("ZB", output=True, rows="p"), Gap()])
    with pytest.raises(ValueError):
        Placement([Gap(), Gate("A", rows="p", narrow="n"), Gap()])


def test_output_stage_contacts_and_straps():
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("stage")
    canvas = CellCanvas(layout, cell, 1920)
    canvas.output_source(480)
    canvas.output_drain(1440)
    contacts = sorted((shape.bbox().center().x, shape.bbox().center().y) for shape in db.Region(cell.shapes(canvas.layers["Cont"])).each())
    assert contacts == sorted([(480, y) for y in (rows.N_OUT, rows.N_IN, rows.P_IN, rows.P_MID, rows.P_OUT)]
                              + [(1440, y) for y in (rows.N_OUT, rows.N_IN, rows.P_IN, rows.P_MID, rows.P_OUT)])
    metal = db.Region(cell.shapes(canvas.layers["Metal1"])).merged()

    # the source straps reach both rails, the drain strap neither
    height = canvas.template["height"]
    strap_ends = [box.bbox() for box in metal.interacting(db.Region(db.Box(470, rows.N_OUT, 490, rows.P_OUT))).each()]
    assert min(box.bottom for box in strap_ends) <= 0 and max(box.top for box in strap_ends) >= height
    drain = metal.interacting(db.Region(db.Box(1430, rows.N_OUT, 1450, rows.N_OUT + 1)))
    assert drain.bbox().bottom == rows.N_OUT - 80 and drain.bbox().top == rows.P_OUT + 80


def test_rail_contact_reaches_its_rail():
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("rails")
    canvas = CellCanvas(layout, cell, 960)
    canvas.rail_contact(240, "n", rows.N_OUT)
    canvas.rail_contact(720, "p", rows.P_OUT)
    assert db.Region(cell.shapes(canvas.layers["Cont"])).count() == 2
    boxes = sorted((shape.bbox() for shape in db.Region(cell.shapes(canvas.layers["Metal1"])).each()), key=lambda box: box.left)
    assert boxes[0].bottom <= 0 < boxes[0].top
    assert boxes[1].top >= canvas.template["height"] > boxes[1].bottom

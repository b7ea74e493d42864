# Layout generator: build both TH22 cells and refuse bad requests

import subprocess
import sys

import klayout.db as db
import pytest

from erhyst.layout.placer import Gap, Gate, Placement
from erhyst.pcells import build


def test_build_writes_both_cells(tmp_path):
    build.build(tmp_path)
    layout = db.Layout()
    layout.read(str(tmp_path / "erhyst.gds"))
    names = sorted(cell.name for cell in layout.top_cells())
    print("top cells:", names)
    assert names == ["erhyst_th22_composite_1", "erhyst_th22_separate_1"]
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

# Gate and cell catalog

import os
import pathlib
import re

import pytest

from erhyst import catalog

CORE = ["TH22", "TH23", "TH23w2", "TH22n", "TH33", "TH34w2", "TH44", "TH22d", "THand0", "THxor0"]
KIT_CELLS = {1: "sg13g2_inv_1", 2: "sg13g2_inv_2"}


def kit_liberty():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set, so the kit Liberty cannot be read"
    path = pathlib.Path(root, "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "lib", "sg13g2_stdcell_typ_1p20V_25C.lib")
    assert path.is_file(), f"{path}: kit Liberty not found"
    return path.read_text()


def kit_indices(text, cell):
    start = text.find(f"cell ({cell})")
    assert start >= 0, f"kit Liberty has no cell {cell}"
    end = text.find("\n  cell (", start + 1)
    body = text[start:end if end > 0 else None]
    axes = {}
    for axis in ("index_1", "index_2"):
        found = re.findall(rf'{axis} \("([^"]+)"\)', body)
        assert found, f"{cell}: no {axis} in the kit Liberty"
        axes[axis] = {float(value) for line in found for value in line.split(",")}
    return axes


def test_core_gates_and_cells():
    assert [gate.name for gate in catalog.GATES.values()] == CORE
    assert len(catalog.CELLS) == 40
    for name, cell in catalog.CELLS.items():
        assert re.fullmatch(r"erhyst_[a-z0-9]+_(separate|composite)_[12]", name)
        assert name == name.lower()
    assert catalog.cell("erhyst_th23w2_composite_1").gate.name == "TH23w2"
    print(f"catalog: {len(catalog.GATES)} gates, {len(catalog.CELLS)} cells")


def test_hold1_is_every_data_input():
    for gate in catalog.GATES.values():
        assert gate.hold1 == gate.inputs


def test_resets_and_pins():
    kinds = {gate.name: gate.reset for gate in catalog.GATES.values() if gate.reset}
    assert kinds == {"TH22n": "n", "TH22d": "d"}
    assert catalog.gate("TH22n").pins == ("A", "B", "RST")
    assert catalog.gate("TH23").pins == ("A", "B", "C")


def test_only_threshold_gates_have_weights():
    assert not catalog.gate("THand0").is_threshold
    assert not catalog.gate("THxor0").is_threshold
    for gate in catalog.GATES.values():
        if gate.is_threshold:
            assert gate.weights[0] == max(gate.weights), f"{gate.name}: the weight-2 input must be A"


# grid points of the project's own, between the kit's index values
OWN_SLEWS = {1: {1.6}, 2: {1.6}}
OWN_LOADS = {1: {0.004, 0.0122}, 2: {0.008, 0.0244}}


@pytest.mark.parametrize("drive", [1, 2])
def test_grid_comes_from_kit_indices(drive):
    axes = kit_indices(kit_liberty(), KIT_CELLS[drive])
    grid = catalog.GRIDS[drive]
    assert set(grid.slews_ns) - OWN_SLEWS[drive] <= axes["index_1"]
    assert set(grid.loads_pf) - OWN_LOADS[drive] <= axes["index_2"]
    assert not (OWN_SLEWS[drive] & axes["index_1"]) and not (OWN_LOADS[drive] & axes["index_2"])
    assert min(grid.slews_ns) == min(axes["index_1"]) and min(grid.loads_pf) == min(axes["index_2"])
    assert max(grid.slews_ns) == max(axes["index_1"]) and max(grid.loads_pf) == max(axes["index_2"])
    assert grid.nominal[0] in axes["index_1"] and grid.nominal[1] in axes["index_2"]
    for cell in catalog.CELLS.values():
        if cell.drive == drive:
            assert cell.grid == grid


def test_nominal_point_is_the_datasheet_point():
    """Inserting grid points must not move the point of the datasheet, the Verilog delays and the pins."""
    assert catalog.GRIDS[1].nominal == (0.0966, 0.0234)
    assert catalog.GRIDS[2].nominal == (0.0966, 0.0468)


def test_unknown_names_fail():
    with pytest.raises(catalog.CatalogError, match="unknown gate nokit"):
        catalog.gate("nokit")
    with pytest.raises(catalog.CatalogError, match="unknown cell"):
        catalog.cell("erhyst_nokit_separate_1")


def test_bad_entries_fail(monkeypatch):
    broken = catalog.Gate("TH22", ("A", "B"), (("A", "C"),))
    monkeypatch.setitem(catalog.GATES, "th22", broken)
    with pytest.raises(catalog.CatalogError, match="set function uses"):
        catalog._check()

    monkeypatch.setitem(catalog.GATES, "th22", catalog.Gate("TH22", ("A", "B"), (("A", "B"),), reset="x"))
    with pytest.raises(catalog.CatalogError, match="reset kind"):
        catalog._check()

    monkeypatch.setitem(catalog.GATES, "th22", catalog.Gate("TH22", ("A", "B"), (("A", "B"),)))
    monkeypatch.setitem(catalog.GRIDS, 1, catalog.Grid((0.0186, 0.0966, 0.3294, 1.263), (0.001,) * 5,
                                                       (0.0966, 0.001)))
    with pytest.raises(catalog.CatalogError, match="at least 2 rising values"):
        catalog._check()
    monkeypatch.setitem(catalog.GRIDS, 1, catalog.Grid((0.0966, 0.0186), (0.001, 0.3), (0.0966, 0.001)))
    with pytest.raises(catalog.CatalogError, match="at least 2 rising values"):
        catalog._check()
    monkeypatch.setitem(catalog.GRIDS, 1, catalog.Grid((0.0186,), (0.001, 0.3), (0.0186, 0.001)))
    with pytest.raises(catalog.CatalogError, match="at least 2 rising values"):
        catalog._check()
    monkeypatch.setitem(catalog.GRIDS, 1, catalog.Grid((0.0186, 0.3294), (0.001, 0.3), (0.0966, 0.001)))
    with pytest.raises(catalog.CatalogError, match="nominal point"):
        catalog._check()
    monkeypatch.setitem(catalog.GRIDS, 1, catalog.Grid((0.0186, 0.3294), (0.001, 0.3), (0.0186, 0.0234)))
    with pytest.raises(catalog.CatalogError, match="nominal point"):
        catalog._check()
